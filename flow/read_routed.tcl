# read_routed.tcl: the routed sequencer for one timing or power run, sourced by
# flow_sta.tcl and flow_power.tcl. read_routed NAME VARS checks that each
# environment variable in VARS names an existing file (ODB, LIB, SDC, SPEF and
# whatever else the caller needs), stops with "NAME: missing V" otherwise, then
# reads the database, the Liberty, the constraints and the extraction, and
# propagates the clocks.
proc read_routed {name vars} {
  foreach v $vars {
    if { ![info exists ::env($v)] || ![file exists $::env($v)] } {
      puts "$name: missing $v"
      exit 1
    }
  }
  read_db $::env(ODB)
  read_liberty $::env(LIB)
  read_sdc $::env(SDC)
  read_spef $::env(SPEF)
  set_propagated_clock [all_clocks]
}
