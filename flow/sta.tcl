# ----------------------------------------------------------------------------
# sta.tcl: routed sequencer timed at one corner
# ----------------------------------------------------------------------------
read_liberty $::env(ONARX_LIB)
read_db      $::env(ONARX_ODB)
read_sdc     $::env(ONARX_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(ONARX_SPEF)

# ---------------------------------------------------------------- checks
if { [llength [all_clocks]] == 0 } {
  error "no clock in the constraints"
}
report_parasitic_annotation -report_unannotated
check_setup -verbose

# ---------------------------------------------------------------- paths
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3

# ---------------------------------------------------------------- worst
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
