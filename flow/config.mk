#-------------------------------------------------------------------------------
# config.mk    Stock sky130hd flow settings for the decimator
#-------------------------------------------------------------------------------

ANGMOD_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ANGMOD_ROOT := $(abspath $(ANGMOD_FLOW)/..)
SC_HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = angmod_sinc2
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ANGMOD_ROOT)/rtl/angmod_clock_gate.sv \
                            $(ANGMOD_ROOT)/rtl/angmod_sinc2.sv
export SDC_FILE           = $(ANGMOD_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# Slow is the lowest supply and the cold end, where sky130hd is slowest;
# fast is the highest supply, cold.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# Clock tree
# The stock tree of clkbuf_16 cells and balancing delay buffers drew about half
# of the block's power. Small buffers without latency balancing cost fewer hold
# buffers than they save.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2 \
                  -sink_clustering_size 50 -sink_clustering_max_diameter 200 \
                  -no_insertion_delay -dont_use_dummy_load
