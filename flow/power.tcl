#-------------------------------------------------------------------------------
# power.tcl    Decimator power at the typical corner
#-------------------------------------------------------------------------------

read_liberty $::env(TYPICAL_LIB)
read_db      $::env(RESULTS_DIR)/6_final.odb
read_spef    $::env(RESULTS_DIR)/6_final.spef
read_sdc     $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Activity
# Near 0 FS the loop alternates, so bit_in toggles at every clock, the most
# that it can. Reset is held released.
set_power_activity -input_ports bit_in -activity 1.0
set_power_activity -input_ports rst_n  -activity 0.0

report_power
