# ----------------------------------------------------------------------------
# sta.tcl  Derated slack of the routed sequencer at one corner
# ----------------------------------------------------------------------------

# One corner's Liberty only
set corner $::env(STA_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}

read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(SDC_FILE)
set_cmd_units -time ns
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
