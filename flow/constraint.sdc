#-------------------------------------------------------------------------------
# constraint.sdc    Decimator clock, ports and derate
#-------------------------------------------------------------------------------

current_design angmod_sinc2

# Clock, 1.024 MHz
set period 976.5625
create_clock -name clk -period $period [get_ports clk]

# Ports
# The bit settles at most 100 ns after the edge that made the decision, and
# rst_n is released by logic on the same clock. The word is read on valid.
set inputs [get_ports {bit_in rst_n}]
set_input_delay  -max 100 -clock clk $inputs
set_input_delay  -min 0   -clock clk $inputs
set_output_delay -max 100 -clock clk [all_outputs]
set_output_delay -min 0   -clock clk [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
