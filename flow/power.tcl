#-------------------------------------------------------------------------------
# power.tcl    Decimator power from simulated activity
#-------------------------------------------------------------------------------

# Inputs
foreach name {TYPICAL_LIB RESULTS_DIR SDC_FILE VCD_FILE VCD_SCOPE} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
if { ![file exists $::env(VCD_FILE)] || [file size $::env(VCD_FILE)] == 0 } {
  error "no activity in $::env(VCD_FILE)"
}

read_liberty $::env(TYPICAL_LIB)
read_db      $::env(RESULTS_DIR)/6_final.odb
read_spef    $::env(RESULTS_DIR)/6_final.spef
read_sdc     $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Activity
# Every pin takes its toggles from the gate-level run of the routed netlist.
# The run script reads the annotation counts below and rejects poor coverage.
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD_FILE)
report_activity_annotation

report_power
