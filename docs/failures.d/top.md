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
  integ_step, whose figure is read 200 ns after an edge). Later 10 ns (below).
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
  MSB transfer at VIN = 0.25 V (0.14 mV on the rising step). Cause: VOP kicked up to 0.64 V when A jumped, then fell
  slew-limited by the class-A sink and undershot to 0.202 V. Not seen again once the sink's gate was coupled to the
  first stage (XCB/XRB in analog/opamp.spice): 0.0295 mV at tt_27C_1v20 on that netlist.
- **Integrator settling at the slow corners: phi3.** Symptom: integ_step 3.72 mV at ss_m40C_1v08 and 1.93 mV at
  ss_85C_1v08 (op-amp of the second cut; transfers settled to 0.08 mV or less). Cause: the MSB step-back moves A by
  0.3 V through phi3, whose 1u NMOS (2.4 kohm at ss_m40C_1v08, inside the block's 10 kohm budget) gave A itself a
  time constant of about 39 ns into C2; A was still 2.4 mV off 200 ns after the edge. Fix: phi3 at 4u with a 2u
  dummy, C1T's junction balance raised to match: 0.0768 mV (ss_m40C_1v08) and 0.02 mV (ss_85C_1v08).
- **Conversions stopped with "Timestep too small ... cause unrecorded".** Symptom: in whole-ADC runs with a 25 ns
  maximum step, one run in a few stopped, mostly 125 to 190 ns after a phiF edge (where the inverter after the
  phiF trail's delay RC switches), twice 10 to 20 ns after a strobe; adc_osr at tt_27C_1v20 stopped at 343.5 us, and
  a scratch whole run stopped 5 of 12 adc_trim runs. Cause: numerical, not found in full. Tried on copies of the
  stopped runs: a 10 ns maximum step completed two of them, but a later ss_m40C_1v08 bit_cycle stopped at 29.9 us
  with it (170 ns after phiF opened); rshunt = 1e12 stopped earlier; trapezoidal integration stopped at 33.9 us;
  chgtol = 1e-13 at 10 ns stopped at 63.9 us; a 5 ns maximum step completed it (1 min 52 s against about 1 min 40 s
  at 10 ns: the edges, not the cap, set most steps), as it did adc_osr at tt_27C_1v20. Fix: 5 ns maximum step in
  every conversion bench (adc_dc, adc_osr, bit_cycle, the conversions of adc_trim), as integ_step had.
- **A stopped run was read as whole.** Symptom: a bit_cycle copy that stopped at 69.9 us printed a full set of
  figures. Cause: ngspice still runs wrdata after a transient that stopped, writing the part it simulated. Fix: every
  post step gives read_wrdata the stop time of its deck's tran, and a shorter record fails (tests: a cut record,
  and each post's stop time against its deck).
