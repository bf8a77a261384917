* sar_seq_cosim: the sequencer RTL (rtl/sar_seq.sv, compiled by `make rtl`
* to build/rtl/sar_seq.vvp) in ngspice through d_cosim and Icarus, with its
* bridges. Included by the whole-ADC benches; not part of the macro.
* Inputs CLK RST_N MODE CMP are read at VDD/2; outputs are driven 0..VDD
* with 2 ns edges, into the switch block's own inverter drivers. d_cosim's
* delay is its default 1 ns: where the analog step has passed an output's
* time by more than the delay, d_cosim cuts the step back to just after it,
* and Icarus cannot step back if ngspice then lands before that time. At
* 0.3 ns a run of bit_cycle at ss_m40C_1v08 (extracted blocks) stopped that
* way at 2.5 us ("time reversal ... in Icarus Shim VPI"); at 1 ns it ran.
.subckt sar_seq_cosim CLK RST_N MODE CMP P1 P2 P3 P4 P6 PM PR PF STROBE
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 EOC VDD
.param vdd_l = {vdd}
aadc [CLK RST_N MODE CMP] [dclk drst dmode dcmp] seq_in
.model seq_in adc_bridge in_low={0.5*vdd_l} in_high={0.5*vdd_l} rise_delay=1e-10 fall_delay=1e-10
aseq [dclk drst dmode dcmp] [dp1 dp2 dp3 dp4 dp6 dpm dpr dpf dst dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 deoc] null seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_seq.vvp"] delay=1e-9
adac [dp1 dp2 dp3 dp4 dp6 dpm dpr dpf dst dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 deoc]
+ [P1 P2 P3 P4 P6 PM PR PF STROBE D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 EOC] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd_l} out_undef={0.5*vdd_l} t_rise=2e-9 t_fall=2e-9
.ends sar_seq_cosim
