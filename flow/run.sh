#!/usr/bin/env bash
# flow/run.sh WORKDIR: the sequencer (rtl/sar_seq.sv) through the stock
# OpenROAD flow (config.mk) in WORKDIR, never in the source tree; then the
# routed design's timing at the slow and at the fast corner, each alone, with
# a 5% derate (flow_sta.tcl), and its power at typical with the activity of
# three frames in Icarus on the routed netlist
# (act_tb.sv, flow_power.tcl). Leaves in WORKDIR the
# flow's logs, reports and results, flow_sta_slow.rpt, flow_sta_fast.rpt and
# flow_power.rpt, which tools/flow_report.py reads. Tool output goes to files;
# the tail of a failed step goes to stderr.
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: flow/run.sh WORKDIR" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"
for tool in make yosys openroad klayout iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool is not installed" >&2; exit 1; }
done
work=$(mkdir -p "$1" && cd "$1" && pwd)
case "$work/" in
  "$root/build/"*) ;;
  "$root/"*) echo "run.sh: $work is in the source tree" >&2; exit 2 ;;
esac

fail() { echo "run.sh: $1 failed; its log's tail:" >&2; tail -30 "$2" >&2; exit 1; }

# One core (NUM_CORES=1): the flow, then KLayout's DRC of the final GDS.
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=1 \
     finish drc > "$work/flow.log" 2>&1 || fail "the flow" "$work/flow.log"

res="$work/results/ihp-sg13g2/sar_seq/base"
lib="$FLOW_HOME/platforms/ihp-sg13g2/lib"
export ODB="$res/6_final.odb" SPEF="$res/6_final.spef" SDC="$here/sar_seq.sdc"
LIB="$lib/sg13g2_stdcell_slow_1p08V_125C.lib" openroad -no_init -exit "$here/flow_sta.tcl" \
  > "$work/flow_sta_slow.rpt" 2>&1 || fail "timing at slow" "$work/flow_sta_slow.rpt"
LIB="$lib/sg13g2_stdcell_fast_1p32V_m40C.lib" openroad -no_init -exit "$here/flow_sta.tcl" \
  > "$work/flow_sta_fast.rpt" 2>&1 || fail "timing at fast" "$work/flow_sta_fast.rpt"

# The activity of a conversion: act_tb.sv over three frames in Icarus, on the
# RTL and on the routed netlist (6_final.v with the kit's cell models); the
# two must end on the same line. The netlist's VCD annotates every pin.
cells="$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v"
mkdir -p "$work/act_rtl" "$work/act_gl"
iverilog -g2012 -Wall -o "$work/act_rtl/act.vvp" "$root/rtl/sar_seq.sv" "$here/act_tb.sv" \
  > "$work/act_rtl/act.log" 2>&1 || fail "iverilog on the RTL" "$work/act_rtl/act.log"
iverilog -g2012 -o "$work/act_gl/act.vvp" "$res/6_final.v" "$cells" "$here/act_tb.sv" \
  > "$work/act_gl/act.log" 2>&1 || fail "iverilog on the netlist" "$work/act_gl/act.log"
for d in act_rtl act_gl; do
  (cd "$work/$d" && vvp -n act.vvp >> act.log 2>&1) || fail "the activity run $d" "$work/$d/act.log"
done
a=$(grep '^act_tb: ' "$work/act_rtl/act.log") b=$(grep '^act_tb: ' "$work/act_gl/act.log")
[ -n "$a" ] && [ "$a" == "$b" ] || { echo "run.sh: RTL ($a) and netlist ($b) differ" >&2; exit 1; }
LIB="$lib/sg13g2_stdcell_typ_1p20V_25C.lib" VCD="$work/act_gl/flow_act.vcd" \
  openroad -no_init -exit "$here/flow_power.tcl" > "$work/flow_power.rpt" 2>&1 \
  || fail "power" "$work/flow_power.rpt"
