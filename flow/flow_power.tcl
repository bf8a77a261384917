# flow_power.tcl: power of the routed sequencer at typical (1.20 V, 25 C
# Liberty), 2 MHz clock, with the switching activity of a VCD from Icarus.
# Environment: ODB, LIB, SDC, SPEF, VCD. Prints the Total row of report_power.
source [file join [file dirname [info script]] read_routed.tcl]
read_routed flow_power {ODB LIB SDC SPEF VCD}
read_vcd -scope act_tb/dut $::env(VCD)
report_activity_annotation
report_power -digits 6
