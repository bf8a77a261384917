# flow_sta.tcl: sign-off timing of the routed sequencer at one corner alone.
# Environment: ODB (6_final.odb), LIB (that corner's Liberty), SDC, SPEF (the
# flow's extraction of 6_final). A 5% derate: late paths 1.05, early 0.95, on
# cells and wires, data and clock. Ends with report_worst_slack -max and -min.
source [file join [file dirname [info script]] read_routed.tcl]
read_routed flow_sta {ODB LIB SDC SPEF}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
# in ns (the SDC's unit): the lines that tools/flow_report.py reads
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
