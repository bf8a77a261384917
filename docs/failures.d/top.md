# Whole ADC, benches and measurements: design failures

- **Operating point of the whole ADC did not converge.** Symptom: bit_cycle at tt_27C_1v20 spent 9 minutes in
  gmin and source stepping, then "Too many iterations without convergence" (one mismatch sample converged).
  Cause: 10 pF floating nodes, bootstrap caps and latches give the solver no defined DC point. Fix: the
  whole-ADC benches start from 0 V with `uic`, the supply and the bench reference ramp in 1 us, and the
  sequencer's reset (20 clearing cycles) sets every node; the bias start-up is then part of every run.
- **VOP is not a node of the bench.** Symptom: "no such vector vop". Cause: VOP is inside adc_core. Fix: the
  benches save v(xcore.vop) and v(xcore.a); the measurements read those names.
- **One conversion took 110 s.** Cause: a 5 ns maximum step through the 64 us frame. Fix: 25 ns maximum step
  in the conversion benches (the edges set their own steps): 65 s a conversion at tt_27C_1v20 (5 ns kept in
  integ_step, whose figure is read 200 ns after an edge).
- **The trim command saw only the switches.** Symptom: the command's netlist held one cell. Cause: `cell`
  named one block. Fix: `cell` lists the five blocks.
- **$ROOT in nested includes.** Symptom: "Cannot read environmental variable ROOT" in the trim command's
  decks. Cause: signoff expands $ROOT in decks it runs, not in decks that a command writes. Fix: the command
  inlines `.include $ROOT/...` lines (adc_trim.inline, tested).
- **Midscale search read strobe values as thresholds.** Symptom: at tt_27C_1v20 the nominal input gave 510
  with a last strobe value of +1.4 LSB (a 1 meant), and the search moved the input the wrong way. Cause: the
  comparator decides against its own threshold, about +1 mV from VREFM here, while the strobe values are read
  against VREFM. The offset cancels in a difference of two strobes, not in one. Fix: the search moves the input
  by codes only and stops at 510 or 511, either of which shows T511 and T512 (codes.width_511).
- **Errors equal in every slot (second review S1) found on transistors.** Symptom: bit_cycle at tt_27C_1v20:
  +119..+154 uV for kept bits, +178..+234 uV for stepped-back bits. Cause, from the waveforms of slots 3 and 4:
  phiF's opening charge reaches CF (about 1.6 to 3 fC), and phi3's opening charge leaves A 85 uV below VREFN
  before the next share. Consequence: the first midscale search found code 511 about 2.5 LSB wide. Fix: in the
  switches' second cut (see switches).
- **Integrator settling on a falling step.** Symptom: integ_step at tt_27C_1v20: 43.4 mV left 200 ns after the
  MSB transfer at VIN = 0.25 V (0.14 mV on the rising step). Cause: VOP kicks up to 0.64 V when A jumps, then
  falls slew-limited by the class-A sink and undershoots to 0.202 V. Fix: in the op-amp's second cut (see opamp).
