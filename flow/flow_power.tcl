# flow_power.tcl: power of the routed sequencer at typical (1.20 V, 25 C
# Liberty), 2 MHz clock, with the switching activity of a VCD from Icarus.
# Environment: ODB, LIB, SDC, SPEF, VCD. Prints the Total row of report_power.
foreach v {ODB LIB SDC SPEF VCD} {
  if { ![info exists ::env($v)] || ![file exists $::env($v)] } {
    puts "flow_power: missing $v"
    exit 1
  }
}
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
read_vcd -scope act_tb/dut $::env(VCD)
report_activity_annotation
report_power -digits 6
