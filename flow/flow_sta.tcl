# flow_sta.tcl: sign-off timing of the routed sequencer at one corner alone.
# Environment: ODB (6_final.odb), LIB (that corner's Liberty), SDC, SPEF (the
# flow's extraction of 6_final). A 5% derate: late paths 1.05, early 0.95, on
# cells and wires, data and clock. Ends with report_worst_slack -max and -min.
foreach v {ODB LIB SDC SPEF} {
  if { ![info exists ::env($v)] || ![file exists $::env($v)] } {
    puts "flow_sta: missing $v"
    exit 1
  }
}
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
# in ns (the SDC's unit): the lines that tools/flow_report.py reads
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
