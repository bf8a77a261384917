# sar_seq: timing constraints for the stock flow and for flow_sta.tcl.
# The 2 MHz bench clock (architecture.md, "Sequence"): 500 ns, phases on both edges.
set clk_period 500.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]
set_clock_transition 2.0 [get_clocks CLK]

# Inputs driven by a minimum buffer; outputs load the phase drivers of the
# analog blocks (about 20 fF of gate and wire each).
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# CMP: the comparator fires on STROBE, which rises at a falling edge of CLK
# (h5); the decision is registered at the next rising edge (h6). Latest
# arrival: 60 ns after the falling edge (the comparator's 50 ns delay limit,
# cmp_delay, and 10 ns for STROBE's own path). Earliest change: at the rising
# edge itself, where STROBE falls and the comparator resets.
set_input_delay -clock CLK -clock_fall -max 60.0 [get_ports CMP]
set_input_delay -clock CLK -min 0.0 [get_ports CMP] -add_delay

# MODE is set by the user, sampled once a frame: 20% of the period either way.
set_input_delay -clock CLK -max [expr 0.2 * $clk_period] [get_ports MODE]
set_input_delay -clock CLK -min 0.0 [get_ports MODE]

# RST_N asserts asynchronously and is released through the two-register
# synchroniser in sar_seq.sv: no timing path from the pin.
set_false_path -from [get_ports RST_N]

# Phases, DOUT and EOC: a phase launched at a falling edge must settle within
# 50 ns (the next rising edge less 200 ns), one launched at a rising edge
# within 300 ns; both well inside one h (250 ns) of non-overlap.
set_output_delay -clock CLK -max 200.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
