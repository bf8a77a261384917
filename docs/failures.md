# Design failures

Each design failure met while building the converter, with its cause and fix, block by block.
Figures are from schematic simulations unless a note says extracted (the section on the layout); each names its bench and corner.

## Whole ADC, benches and measurements: design failures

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
  switches' second cut (see Switches).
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
- **Missing codes 510 and 511 at ff_85C_1v32 before trim.** Symptom: adc_trim at ff_85C_1v32 (sign-off run of
  0e7400b, stopped before its end) found no input giving 510 or 511 at trim code 8: 509 at VIN = 0.5516846 V, then 512
  at 0.5518494 V, 0.28 LSB above; the search fails there, as R7 requires, and the row codes_trimmed has no figure at
  that corner. Cause: not found yet. The first suspect is the charge error of the bit cycles at 85 C (bit_cycle
  at ff_85C_1v32: kept slots -66 uV, stepped-back -47 uV, all of one sign), which narrows code 511 by about 0.9 LSB
  over the nine slots after the MSB (second review S1); but C1/C2 at code 8 (0.9985) widens it by about 0.8 LSB, so
  the two alone leave it near 1 LSB, not below 0. The other corners find 510 or 511 (w_c8 2.1 to 2.7 LSB).
  Attempt 1 (the trim's choice of codes, not the circuit): where inputs under 0.5 LSB apart give 509 and 512, codes
  510 and 511 are missing at that trim code, code 511 is narrower than 0, and the pair moves to lower codes, which
  widen it (tools/adc_trim.py, pick_codes). adc_trim at ff_85C_1v32 (`signoff sim ... --corner ff_85C_1v32`, this
  netlist): code 8 missing after six conversions, w_c4 0.091 LSB, w_c0 2.095 LSB, slope -0.501 LSB a code, trim code
  2, 1.086 LSB wide there (dnl_mid 0.086 LSB), and the four DC codes within 0.24 LSB (codes_trimmed met there; the
  CI run of fa7c3bf read the same). Code 8 is then about -1.9 LSB wide at ff_85C_1v32 against +2.1 at
  tt_27C_1v20: code 2 leaves two codes (1 LSB of width) of trim range at that corner, which mismatch could use up.
  The cause of the 4 LSB spread over corners is still not found.
- **CI read SIGNOFF OPEN as a failure.** Symptom: the CI run of af57234 ended "ci: SIGNOFF OPEN adc (not signed
  off): ... (exit 0)" and exit 1 after 4139 s, although signoff had exited 0 with every failure on the pending list.
  Cause: `.ci/run` matched the verdict line against the bare words "SIGNOFF PASS" and "SIGNOFF OPEN", and the line
  goes on after them ("SIGNOFF OPEN adc (not signed off): ..."). Fix: the patterns take the words as the line's start.
- **The sign-off cost about 280 CPU-minutes (review R14).** Symptom: a 2-core machine could not finish CI in its
  120 minutes. Cause: about 150 conversions of 120 to 180 s each (adc_trim's searches, adc_osr's sixteen frames in
  one transient), and comparator benches that stepped at 0.2 ns through their idle time. Measured on one conversion
  at tt_27C_1v20 (scratch copies of an adc_trim deck, two runs at a time on this machine): 161 s as committed, 127 s
  with `xtrtol = 7`, 104 s with that and 40 fewer MOS in the switches (a cut that failed, see Switches), 107 s with a
  10 ns step cap (not taken: the 5 ns cap is what cured the stops above; nor xtrtol, below). Attempts, each a
  whole sign-off on a clean clone (8 cores):
  1. 79f6ad3 (before): 59.7 min, about 280 CPU-minutes (review R14's count).
  2. b5e5760: 21 fewer MOS in the switches; adc_trim's second code placed by the nominal slope so that the line
     most often picks a measured code, and its four DC codes in one run of four frames (benches/adc_codes.inc,
     shared with adc_dc); osr_carry (three frames) in CI in place of adc_osr (sixteen, now `make adc_osr`);
     integ_step's second frame started by a reset in mid-conversion (42 us, was 84 us); the comparator benches'
     0.2 ns cap only in windows after each strobe (benches/cmp_steps.inc); xtrtol = 7 in adc_trim's conversions:
     32.6 min, 219.7 CPU-minutes (adc_trim 128), SIGNOFF FAIL from the stops that xtrtol brought (below).
  3. 15a9fb9: no xtrtol; adc_trim's first width read from the strobes of its first conversion where that gives
     384 to 509 (width_511_estimate: 2.702 and 2.241 LSB where a later conversion at the same trim code read
     2.669 and 2.258 LSB exactly, samples 5 and 7 of attempt 2), which also finds codes 510 and 511 missing at
     once (ff_85C_1v32: 3 conversions before the DC codes where attempt 2 took 8): 26.2 min, 201.0 CPU-minutes
     (adc_trim 110 for 47 frames), SIGNOFF OPEN.
  Best figure 201.0 CPU-minutes against 180; 26.2 min against 30 (met). adc_trim is more than half of it: 12 runs
  that each search the trim on transistors. What is left is the trim searched on the model and checked on
  transistors (one landing a run, review R14), which waits for the model.
- **The first conversion after reset took a different charge off CF (found by osr_carry).** Symptom: osr_carry's
  ratio of R18, (V3 - V2)/(V2 - V1) of VOP - VREFM at the MSB strobes of three frames at code 1023, read 1.055,
  1.118, 1.055 and 0.984 at tt_27C_1v20, ss_m40C_1v08, ss_85C_1v08 and ff_85C_1v32 for a carried fraction of 0.9997
  read from the residues: frame 1 took +299, +673, +334 and -37 uV more off CF than frame 2, its bit weights all
  0.094% larger at tt (the error halves from slot to slot). Cause: frame 1 closed phi2 for the first time since
  power-up; phi2's dummies recharge their bootstraps only while phi2 is closed, so at that first share they turned
  off from an unlifted gate (xsw.e_2 at 1.12 V against 1.37 V later, tt_27C_1v20), and the share sat about 170 uV
  high. Every whole-ADC bench reads frame 1: adc_trim's widths and share ratios, bit_cycle's slot 2. Fix: the first
  of the 20 clearing cycles closes phi2 for one half with A held at VREFN (phi1 open), then one half with neither
  (rtl/sar_seq.sv). At tt_27C_1v20 D1 - D2 is then -39.6 uV (R18's ratio 0.9929, the residues' 0.9998);
  bit_cycle's slot 2 -2.9 uV against -6.5 uV, keep / step 16.6 / 5.8 uV against 19.4 / 6.5 uV; adc_trim's C1/C2 at
  code 8 0.99698 against 0.99948 and the width of code 511 there 2.389 LSB against 2.075. osr_carry judges the
  fraction from the residues, (V3 - V2)/(R2 - R1) with Rn at the end of frame n, which assumes nothing of frame 1,
  and prints R18's ratio beside it.
- **xtrtol: faster conversions, but stops.** Seen on one conversion at tt_27C_1v20 (strobe values, last slot):
  against a run at reltol = 1e-5, trtol = 1 (the default with XSPICE devices) read 11 uV low, xtrtol = 3 22 uV and
  xtrtol = 7 34 uV: about 1.2, 2.4 and 3.8 uV a slot; the width of code 511 read 2.104, 2.085 and 2.045 LSB. With
  xtrtol = 7 the stops of the phiF trail came back: two three-frame runs of osr_carry at tt_27C_1v20 (scratch
  copies) stopped with 'Timestep too small ... cause unrecorded' at 45.9 and 93.9 us, each about 147 ns after phiF
  opened in a kept slot, where the inverter after the trail's delay RC switches (the same runs with trtol = 1
  completed); in a whole sign-off run (clean clone of b5e5760, xtrtol = 7 in adc_trim's conversions only, a stopped
  one run again with trtol = 1) 10 of adc_trim's 43 runs (39 conversions, four runs of the DC codes) stopped,
  and signoff counted each stop as an error of the run. A stop costs the part of a conversion that ran
  and a conversion at trtol = 1, so the 20% that xtrtol takes off a conversion came down to about 5%. Not kept:
  every deck runs at trtol = 1.
- **Charge of phi2 on C1T, 6.3 fC at ff_85C_1v32.** Symptom: switch_stress printed q_2_c1t_fc = -6.29 (0.63 mV on
  C1, about 1 LSB) with no dummy on phi2. C1T carries that charge into every later bit: C1T settles near
  VREFN - 2q/C1 and bits 8 to 10 lose their weight. Cause: phi2 had no dummy because C1T is not among the nodes
  named as sensitive; the floating C1T-A pair also lends the channel charge while phi2 is closed. Fix: half-size
  dummies on both C1T and A, gate lifted from VREFM on the opposite phase; q_2_c1t_fc fell to 0.005 fC at
  ff_85C_1v32 and -0.05 fC at tt_27C_1v20 (final switch_stress runs).
- **Lifted gate 1.61 V at ss_m40C with VDD = 1.32 V.** Symptom: switch_stress at the crossing
  `--corner ss_m40C_1v08 --at vdd=1.32` printed vgt_peak_v = 1.614 (limit 1.65) with the lift ratio set at
  k = 0.78 at tt. Cause: cmim is 1.1x at the slow corners, so k rose to 0.82 there; the gate reaches
  VREFM + k*VDD against a terminal that can be at 0 V (VOP open for one h, A before the reset). Fix: smaller
  bootstrap caps (k = 0.73 at ss, 0.67 at ff) and the 400-ohm switches from 6u to 7u, phiF's PMOS from 14u to 16u
  to hold Ron; vgt_peak_v at that crossing is now 1.469 V.
- **Bench: timestep too small at node vrefm.** Symptom: switch_stress at ss_m40C_1v08 (and later tt) and
  switch_ron at ss_85C_1v08 stopped with 'Timestep too small ... trouble with node "vrefm"' at a phase edge.
  Cause: not found in full; VREFM feeds every bootstrap's bottom plate and had only the 50-ohm source. Fix: the
  references get 100 pF of decoupling through 5 ohm in both benches, and switch_stress steps at 2 ns (5 ns failed
  at tt). Both benches then completed at all four corners and at the two crossings run.
- **Bench: gate stress under-read with VOP recovering in 30 ns.** Symptom: vgt_f_v 1.31 V where VREFM + k*VDD
  against a 0 V terminal is about 1.5 V. Cause: the stand-in for the op-amp left the rail 5 ns after phiF or phiR
  closed. Fix: VOP holds the rail for 50 ns and slews in 100 ns. The measured peak is still below the bound because
  F's 10 pF pulls VOP off the rail as soon as phiF closes; the bound VREFM + k*VDD is stated beside the figure.
- **Bench: first switch_stress took over 11 minutes.** Cause: eight instances and a 0.5 ns step cap over 17.5 us.
  Fix: the six charge instances merged into three, step cap 2 ns: about 1.5 minutes.
- **Bit-cycle charge errors on CF (second review S1), second cut.** All figures below are bit_cycle on the schematic,
  from a copy of the deck with saves of F, VG and A added (op-amp and bias as committed before this cut); "CF" is the
  change of V(F) - V(VG) over the bench's window, which leaves out the op-amp's own drift. Runs and findings:
  - *phiF trail 2u/5u, delay 200 kohm (from 1u/2.5u, 150 kohm).* tt_27C_1v20, CF a slot: kept +7..+10 uV, stepped
    +4..+14 uV, against -3..+1 and +10..+20 uV with the 1u trail; at slot 1 (F at 0.65 V) the trail's step on CF is
    +23 uV against +49 uV. Kept. Open: bit_cycle runs stop now and then with "Timestep too small" 125 to 150 ns after
    a phiF edge, where the inverter after the delay RC switches: at ss_m40C_1v08 with the 2u trail (69.9 us, and 51.9
    us with the op-amp of its second cut) and with the 1u trail (73.9 us, same op-amp), at tt_27C_1v20 at 37.9 us (18u
    XLPF). Tried: two more minimum inverters after the first one, to square the edge: ss_m40C_1v08 then completed
    (keep 10.3 uV, step 5.9 uV) but tt_27C_1v20 stopped at 37.9 us; the first inverter after the RC at L = 0.5u: a
    mismatch sample that had stopped at 25.9 us completed, ss_m40C_1v08 stopped at 39.9 us. Both taken out again.
    Never seen at ss_85C or ff_85C. Cause not found.
  - *Trail and phiR dummies over-returned.* F's side (CF, open loop once the trail is off) and VG (about 1 pF,
    floating) take less than half of the channel, so half-size NMOS dummies returned too much: +22 uV (trail) and -12
    uV (phiR) on CF a slot at tt. Fix: trail NMOS dummy 0.88u, phiR's 1.18u: tt CF -7.6..+7.1 uV a slot.
  - *A leaked through phi4's bootstrap at ff_85C_1v32.* Symptom: A fell 35 uV/us while floating after phi3 (kept slots
    +28..+32 uV). Cause: MXS4 (gate 0, X at VSS) conducts 0.68 nA out of A (.op of this block); longer L leaks more in
    this kit (0.3u: 3.9 nA, 1u: 6.1 nA). Fix: MXS4 as a stack of two 1u/0.13u; A's net leak -74 pA at ff (the rest is
    gate leakage of phi2's lifted A-side dummy), -20 pA at tt.
  - *F leaked at 85 C.* Symptom: CF rose 9 to 10 uV/us while F floated at ss_85C_1v08: kept slots +31..+37 uV. Cause:
    the p+ junctions on F (42u) leak from the N-well at VDD: 105 pA at ss_85C, 185 pA at ff_85C (.op). Fix: XLPF, a
    PMOS with its well on F and S = D = VSS. With 18u: ss_85C CF kept -9..+4 uV, stepped -9..-6 uV, but ff_85C kept
    -84..-90 uV; with 4u (kept): ss_85C CF kept +22..+30 uV, ff_85C CF kept -34..-41 uV (slot 1: -57).
  - *Lifted dummy gates droop at ff_85C_1v32 (not fixed).* The lifted node of phiF's dummy falls from 1.43 V to 1.29 V
    within about 3 us (block alone, F on 10 pF): 1.6 nA leaves through the cascode pull-down (MGC, drain at 1.43 V)
    and 0.9 nA through the recharge PMOS MC. F's drift differs by about 24 uV/us (0.24 nA) between the first 2.5 us
    after phiF opens and the time after, as the droop through the dummy's gate (about 8.5 fF) would give: kept slots
    at ff_85C read -34..-41 uV on CF while stepped slots (F open 8 h, phiF closed through the share) read +8..+34 uV.
    Tried: MC as a stack of two (end level 1.28 V, no change), the pull-down as a stack of two 2u (1.30 V), pull-downs
    of 0.3u (slower droop, same 1.31 V end level, same drift of F in the first 3 us). Open.
  - *C1T gains 194 pA at ff_85C_1v32 (.op), 168 pA of it through the gate of phi2's lifted C1T-side dummy*: about 0.1
    mV a slot on C1 while it floats. bit_cycle does not see it (its windows cancel the share level); the bit weights
    do. Open.
  Rows bit_cycle_keep and bit_cycle_step after three attempts (figures keep / step, uV, VOP as the post step reads
  it): (1) 2u trail, MXS4 stack, dummy trims: tt 46.5 / 34.5, ss_85C 143.3 / 79.8, ff_85C 23 / 40.2; (2) with an 18u
  XLPF: ss_85C 105.0 / 64.0, ff_85C 89.7 / 12.2, tt stopped (timestep); (3) the 1u trail (its NMOS dummy 0.44u),
  phiR's dummy 1.18u, the MXS4 stack and an 8u XLPF: ss_85C 174.8 / 80.9, ff_85C 65.2 / 34.8. Kept cut, 4u XLPF: tt
  45.8 / 34.3, ss_m40C 17.8 / 7.6 (met), ss_85C 134.9 / 76.3, ff_85C 37.7 / 34.0. At tt and ss_85C slots 1 to 3 carry
  most of it with CF under 30 uV: V(VG) itself moves 54 uV (tt) to 110 uV (ss_85C) over slot 1, settling with about 9
  us in the op-amp's G7 node (read in the waveforms of the tt run), which the switches can't remove. ff_85C's figures
  are the droop above.
  The same cut in the project's bench (signoff sim, op-amp and bias of their second cut): tt_27C_1v20 keep 23.9 uV,
  step 4.8 uV (both met); ss_85C_1v08 48.3 / 8.7 uV (step met); ff_85C_1v32 58.8 / 66.6 uV; ss_m40C_1v08 stopped at
  51.9 us (timestep, above), so no figure. Mismatch samples at tt_27C_1v20 (fixed seeds): keep 30.8 / 27.4 / 24.7 uV
  and step 5.4 / 4.0 / 3.2 uV for samples 1, 3 and 4; sample 2 stopped at 25.9 us (timestep, 130 ns after phiF opened
  in slot 2). Best figures of the missed rows: keep 48.3 uV (ss_85C), 58.8 uV (ff_85C); step 66.6 uV (ff_85C).
- **Gate stress margin at the crossing after the trail grew.** switch_stress at `--corner ss_m40C_1v08 --at vdd=1.32`
  reads vgt_peak_v = 1.607 V (limit 1.65) with the 2u trail and its 200 ns delay: the gate of phiF's dummy against F
  in the instance whose VOP the bench pulls to 0.02 V while the op-amp is open (x1). The same bench with the 1u trail
  (150 ns) read 1.478 V (a copy of the run with the committed switches). Met, with 43 mV to spare; the four corners
  read 1.407 (tt), 1.486 (ss_m40C), 1.447 (ss_85C) and 1.408 V (ff_85C).
- **switch_stress stopped at ff_85C_1v32 after phi3 was widened.** Symptom: in the sign-off run of 0a661d4 the bench
  stopped at 5.5 us, "Timestep too small ... trouble with node vrefm", so gate_stress has no figure at that corner
  (1.41 to 1.49 V at the three others); the same stop at the ss_m40C_1v08_pbcs crossing (docs/crossings.md). Before
  phi3 went from 1u to 4u the bench ran at ff_85C_1v32 (1.408 V). Cause not found in full: where the run stops moves
  with the step, as for the first stop at vrefm above (ss_m40C_1v08_pbcs: 5.36 us with a 5 ns maximum step, 0.615 us
  with 2 ns), so the run is marginal rather than one edge being wrong. Tried: a 5 ns maximum step completed
  ff_85C_1v32 (1.409 V) but not the crossing. Fix: a 1 ns maximum step; then the four locked corners read 1.411
  (tt), 1.488 (ss_m40C_1v08), 1.451 (ss_85C_1v08) and 1.408 V (ff_85C_1v32), and all four crossings complete
  (docs/crossings.md; ss_m40C_1v08_pbcs 1.271 V). A corner takes about 6 to 7 minutes, not 2 to 3.

- **Bootstrap p node cut from every switch: charge balance lost.** To cut the conversion's MOS (R14), MT's gate
  (the bootstrap PMOS from Y to the lifted gate) was taken from the driver's b_s in every lifted switch but phi4,
  and each dummy's from d_s, dropping the three-MOS p node (MPL, MPS, MPH) and the unused d_s inverters: 40 MOS.
  A conversion ran 18% faster (104 s against 127 s), but bit_cycle at tt_27C_1v20 read keep 47.3 uV and step
  29.6 uV against 23.2 and 4.5 uV as committed, and switch_stress 1.544 V at tt (phiF's MT against b_s at 0 V).
  Cause: the dummies then closed one inverter later than their switches opened (d_s falls after b_s rises), and
  their charge balance had been set with the old timing; the new MT gate also sees the lifted level against 0 V.
  Tried (bit_cycle at tt_27C_1v20, scratch copies): MT from b_s in the seven switches with their dummies' p node
  kept, 25 MOS: 36.3 / 14.8 uV; MPL and EPL dropped everywhere (p held by MPS alone while on), 13 MOS: 18.8 / 6.5
  uV; that and MT from b_s in phiM and phi1 only (no dummies), 21 MOS: 19.4 / 6.5 uV. Fix: the last (analog/
  switches.spice, 172 MOS in the block, 227 in the converter); bit_cycle keep / step at ss_m40C_1v08 16.6 / 15.6,
  ss_85C_1v08 45.1 / 2.4, ff_85C_1v32 67.6 / 42.8 uV, against 20.4 / 7.6, 47.5 / 6.1, 66.5 / 46.9 before.

## Noise (R12): attempts at the two parts

noise_table now prints the two parts of R12: `n_cf_uv`, the charge put on CF (sampling, CF reset, C1, transfers,
shares, step-backs, nine C2 resets), and `n_decision_uv` (the op-amp at the strobe and the comparator), rows
noise_cf (at most 150 uV) and noise_decision (at most 30 uV). The comparator's part is simulated in the same bench
(a second, isolated comparator in its integrating phase, as cmp_noise takes it), where 40 uV, the limit of row
cmp_noise, was typed in before. Every figure is an estimate from .noise, schematic, `signoff sim ... noise_table`
(run folders build/nz/, build/nscratch/ax/, not committed); each attempt is a scratch copy of one block or deck.

| run | n_cf_uv tt / ff_85C_1v32 | n_decision_uv tt / ff | its parts |
|---|---|---|---|
| as built (this netlist) | 195.1 / 239.7 | 78.4 / 89.4 | C2 reset 47.6 / 59.2 each (nine a conversion); op-amp at the strobe 73.2 / 83.5; comparator 28.0 / 31.9 |
| 1: low-pass ahead of the comparator, 2.25 kohm rppd and 40 pF cmim (1.25 us of share before the strobe is 14 tau) | 174.4 / 207.4 | 39.1 / 44.5 | strobe 27.3 / 31.0 (with the filter's own kT/C, 11 uV at 85 C); C2 reset 43.5 / 52.2: the RC on VOP loads the op-amp's output and narrows its noise band |
| 2: comparator integration capacitors 3 -> 6 pF | - | comparator 24.5 at ff_85C_1v32 (Tint 25.6 ns) | cmp_delay 61.8 ns at ss_m40C_1v08 against its 50 ns limit: out |
| 3: Cc 5 -> 7.5 pF | 178.9 / 216.4 | 71.5 / 80.6 | C2 reset 43.0 / 52.4; opamp_ac gbw 16.6 MHz at ss_m40C_1v08 (row 15 MHz; 18.5 with 5 pF) |
| 4: attempts 1 and 3 together | 160.5 / 189.4 | 38.6 / 43.9 | C2 reset 39.4 / 46.8 |

Analysis. n_cf is the sum of 21.3 events, of which the nine bit slots' C2 reset and share or step-back carry
the op-amp's noise: each C2 reset is about kT/Cc times the op-amp's excess factor (about 2.7: the PMOS mirror
and the cascodes beside the pair), 43 to 59 uV, where kT/C of 10 pF is 20 to 22 uV. Reaching 150 uV at
ff_85C_1v32 needs each slot's events near 40 uV rms together, about half their power: Cc about twice (10 pF)
with the pair's gm twice to keep GBW, which the 172 uA op-amp budget (power_typical) does not hold, or fewer
events that carry op-amp noise (the architecture's count). n_decision: the comparator alone is 28 to 32 uV, and
at 6 pF its capacitors broke cmp_delay (4 pF, about 27 uV at ff_85C_1v32 by the 1/C law, was not run); the op-amp's part falls to 27 to 31 uV behind a 40 pF low-pass,
whose own kT/C (11 uV) and the op-amp's density leave it there. Both rows stay unmet and listed, with the
best figures of attempt 4 as the path: the low-pass (1) is the largest single step and costs no power; it is not
in the macro yet because every whole-ADC row would have to be rerun with it.

## Layout: design failures

Figures from `signoff extract` (Magic, capacitance only) and from scratch runs of the benches on the extracted
netlists (`signoff sim`, tt_27C_1v20 unless named).

- **Whole-converter run twice as slow on the extracted op-amp.** Magic writes every finger as a device: the
  op-amp's 13 MOS became 217, and bit_cycle took 313 s against about 150 s. Fix: the benches simulate the
  extraction with its parallel fingers merged (tools/merge_fingers.py, `make netlists`: 217 fingers as 14 MOS,
  widths, finger counts and junction areas summed; signoff's `extracted` key, which checks the netlist against
  the schematic): 162 s.
- **opamp_ac could not run on the extracted op-amp.** It read the tail's Vdsat from `@n.xop.xm5...`, and the
  extraction renames and splits M5. Fix: a replica finger of M5 in the bench (gate on VBN, drain held at the
  tail's voltage by a probe); tail_margin_mv unchanged on the schematic (151.0 mV at ss_m40C_1v08).
- **Op-amp: Metal1 0.20 um beside wide lines.** tools/layout_rules.py found two places, at the cascode
  dummies' notches, where 0.2 um of space ran 1.12 um beside lines wider than 0.3 um; the kit's deck passed
  them. Fix: the notches redrawn (wide_space_errors 0).
- **Switches: lifted gates slowed by their wiring.** In the first drawing each lifted gate (g_*, e_*) ran
  through three channels and took 13 to 28 fF, and the b_*/d_* drive spines ran side by side (18 fF between
  them): phi2's Ron rose to 1,995 ohm and phi4's to 225 kohm at ss_m40C_1v08. Fix: each lifted gate on one
  track in its own channel, the drive spines apart: 351 and 12.6 kohm (phiR 1,890 ohm against 2,000).
- **DAC: trim steps off with the drawn trim array.** Merged Ct plates gave steps of 0.083 to 0.112% (t0 carried
  1.4 fF a unit, t3 0.5); a VREFN fence 0.21 um from the plates 0.069 to 0.078%. Fix: each Ct on its own plate,
  the fence 1.66 um away and a Metal4 plate on x under each switched unit: 0.091 to 0.108% at the three
  corners (8 mismatch samples a corner: 0.0909 to 0.1097%).
- **DAC first drawing: the moving nodes coupled into the charge-sensitive ones.** C1T-B 40 fF, C1T-VG 31 fF,
  A-F 18 fF (94 fF before VREFN's bus was put between A's and F's): with the extracted DAC and op-amp, bit_cycle
  read 510 uV kept and 1,148 uV stepped back, against 16.2 and 7.5 uV with the DAC as schematic (op-amp
  extracted). Cause: C1T swings up to 150 mV at each share and recharge, A as much in each C2 reset while F
  floats, and each fF there is about 15 uV on CF. Fix, the second drawing: C1's plates swapped (VREFN on the
  top plates, C1T on the bottom plates under them: in the interleaved array the top plates of a row face each
  other 3.6 um apart, with no room for a shield), a VSS line on Metal5 and on TopMetal1 in every column gap,
  the bottom-plate channels carrying only A, VSS, C1T and VREFN (VSS between A and C1T), F's bus in the middle
  of the top-plate channels, 9.7 um from every Metal5 plate, and B, VG, F leaving on one side, A, C1T, VREFN on
  the other. C1T-B 0.70 fF, C1T-VG 0.61, C1T-F 0.61, A-F 0.84, A-VG 0.69 fF; bit_cycle with this DAC 208.0 /
  187.5 uV against 191.8 / 198.0 uV with the DAC as schematic (switches extracted in both: the rest is theirs,
  below). A tried version with F in Metal3 under a VSS Metal4 cover still coupled about 5 fF each to A and C1T
  (Magic's fringe reaches past the cover). Cost: C1T carries about 42 fF more (its bottom plates), so C1 over
  A's load at trim code 8 (trim_steps' ratio_share_c8_pct) went from +0.63% to +0.90% at tt and +1.00% at
  ff_85C_1v32, where the trim reaches -0.85% below code 8 (re-centred since: DAC and trim, "Trim centre off on
  the drawn DAC").
- **Switches: charge balance lost in the drawing.** With the switches extracted (DAC as schematic), bit_cycle
  read 191.8 uV kept and 198.0 uV stepped back: the dummies were sized to the schematic's split of each
  channel's charge, which the wiring capacitance on every node moves, and a few driver nodes couple into F,
  VG and B (F-n_t 1.25 fF, F-b_f 0.70, F-d_f 0.67 fF). Cause, from the slot-by-slot errors and a scratch copy
  of the bench that saved F and VG: F floats from the trail's opening until phiR opens at h21, and meanwhile
  phiR's closing swings VOP from the residue to VG, so the F-VOP capacitance of the drawing (18.6 fF) moves CF
  by -C(F-VOP)/CF of the residue in every slot: -2.0e-3, -192 uV at slot 1 for +99.9 mV. The dummies were not
  the cause: with F-VOP deleted from the extraction the run read 2.7 / 12.0 uV. Tried, in the drawing (scratch
  runs, DAC as schematic, op-amp extracted, tt_27C_1v20): F, VG and B each on a shielded track between VSS
  lines, 11.8 fF, 118.1 / 125.6 uV; the phiF and trail devices turned so that VOP's side faces a tie or another
  VOP side, never F, 6.3 fF, 68.1 / 76.0 uV; the trail and its dummy moved to the row's bottom and VOP's track
  lowest in the bus, F's highest, 5.2 fF, 54.0 / 60.9 uV (70.0 / 91.7 uV at ff_85C_1v32). About 3 fF of what is
  left lies in the phiF and trail devices' own source and drain strips: unmet then; mended by a circuit change
  (next note).
- **Switches: phiF made a T (F-VOP, review P2).** Cause as above. Fix (f6ddde5): the main and the trail from F to
  a middle node FM, and a series switch FM-VOP, driven by a NOR of PF and the trail's d_t, that closes with the
  main and opens after the trail (30 ps before and 1.1 ns after, extracted, tt); FM then holds its level on
  300 fF until phiF closes after phiR has opened. A shunt from FM to VREFM was not built: it would move FM from
  the residue to VREFM while F floats, VOP's own move (charge argument, not simulated). The extraction has no
  F-VOP capacitance now (F-FM 7.9 fF, FM-VOP 10.4 fF). Attempts (bit_cycle, keep / step uV; extracted switches
  unless named schematic):
  1. main doubled (N 14u / P 32u) with the series switch, schematic, tt: 29.1 / 39.0, then 35.7 / 45.1; single
     wide fingers modelled at 617 ohm phiF Ron at ss_m40C_1v08 against 217.6 with the fingers as drawn (one 32u
     PMOS finger 685 ohm, four fingers 165 ohm), so the split devices carry their drawn finger counts;
  2. no dummies on FM, tt: 18.96 / 1.83, FM stepping +21.7 mV at the series switch's opening and happening to
     offset the trail's -22 uV on F;
  3. half dummies on FM, tt: 45.7 / 26.8;
  4. trail dummy 1.02u, tt 31.6 / 12.5; 1.12u: tt 21.5 / 2.4, ff_85C_1v32 45.6 / 29.8, ss_85C_1v08 54.7 / 10.0
     (74u of p+ on F leaking at 85 C);
  5. main PMOS back to 16u, its dummy 8u, XLPF 4u: tt 15.9 / 2.4, ff 69.2 / 38.7, ss_85C 33.7 / 5.1 (the 7u lifted
     NMOS dummy's gate tunnels into F: 206 pA at 0.55 V, ff_85C);
  6. main NMOS dummy 3.5u with a 6.8u boot capacitor: ff 28.7 / 18.9, tt 15.5 / 3.5, ss_85C 35.7 / 6.7; not kept,
     its higher lift would raise that dummy's gate stress, 1.607 V already at the ss_m40C_1v32 crossing;
  7. kept: the 3.5u dummy with its 5.3u capacitor: tt 16.6 / 1.6, ss_85C 34.3 / 6.0, ff 47.8 / 16.1; 4 mismatch
     samples at tt keep 14.2 to 24.0, step 1.9 to 7.2. phiF Ron 334 ohm at ss_m40C_1v08 (353 before); gate stress
     at most 1.534 V (ff_85C_1v32).
  Left, listed: kept slots at 85 C (junction leakage and the lifted dummies' gate tunnelling charge F while it
  floats; a larger XLPF helps ss_85C and hurts ff_85C's slot 1) and the DAC's A-F 0.84 fF (A's 0.3 V step at
  phi3, about -25 uV in slot 1).


- **Op-amp: the cascode bias starts from a zero-current state (found on the extracted op-amp at ss_m40C_1v08).**
  Symptom: with the op-amp extracted, bit_cycle at ss_m40C_1v08 converted 612 for 682 (kept error 121.7 mV),
  VOP drifting from 0.55 to 0.73 V over the 17 us of reset and sampling instead of sitting at VG; with the
  op-amp as schematic (the other two blocks extracted) the same run read 55.3 / 63.2 uV, and with Magic's
  netlist unmerged 54.1 / 64.8 uV. Cause, from a unity-gain start-up of the op-amp and its bias alone (supply
  ramped in 1 us, 10 pF on VG, phiR's 1.9 kohm; scratch deck, not committed): VCN, the cascodes' gate, stayed
  at 0.12 to 0.21 V for 8 us and more (0.68 V once started), TAIL at 0 V and D2 at 0.83 to 0.99 V, so M3, and
  with it M8, carried almost nothing: M8 takes its gate from D2 and feeds VCN, and VCN turns on the cascodes
  that feed D2, a loop with a state of no current that only leakage leaves. VOP reached 0.550 V after 10 us
  with Magic's netlist and 19 us with the merged one (the same DC point to 0.01 mV at 19 us): the start-up
  rests on leakage, and small changes move it. Fix (0c3fe9e): M8's gate from VBN, through M10 (two fingers of
  the tail's 4u/2u) and the diode M11, so that M8 conducts once the bias cell has started, whatever the pair
  does; the same current as before (2/78 of the tail, about 1.8 uA at tt). The same start-up deck on the merged
  extraction of the redrawn op-amp: VOP at 0.550 V by 3 us at ss_m40C_1v08, ss_m40C_1v32, tt_27C_1v20,
  ss_85C_1v08 and ff_85C_1v32 (VCN 0.69 V at ss_m40C_1v08). Runs of the whole converter at ss_m40C_1v08
  (`signoff sim`, DAC, switches and op-amp extracted): integ_step 0.043 mV, osr_carry 0.9993, bit_cycle 54.1 /
  64.8 uV (the F-VOP coupling, above); opamp_ac there GBW 18.9 MHz, PM 83.8 deg.
- **Whole-converter run stopped by a time reversal in the co-simulation.** Symptom: with the op-amp mended, the
  first bit_cycle run at ss_m40C_1v08 stopped at 2.5 us: "XSPICE time is behind vtime", "time reversal ... in
  Icarus Shim VPI". Cause, from ngspice's d_cosim source (repository imr/ngspice, d_cosim/cfunc.mod): when the
  analog step has passed a sequencer output's time by more than the model's delay, d_cosim cuts the step back
  to a third of the delay after it; if ngspice then lands before that time (a rejected step), Icarus, which
  cannot step back, stops. The delay was 0.3 ns. Fix: the default 1 ns (benches/sar_seq_cosim.inc), which
  leaves more steps uncut and cuts back further past the output: the same run then ran to its end. It
  shifts every phase by 0.7 ns more, against h = 250 ns. Not a proof that it cannot recur: a run that stops
  this way gives no figure and fails its row.
- **switch_stress gave no operating point at ss_m40C_1v08 with the extracted switches.** Symptom: gmin and
  source stepping and the transient op ended in NaN on every node (CI run of ab3e421). Fix: `.option
  rshunt=1e12` in the bench (1 Tohm from every node to ground, about 1 pA, under 0.02 fC over the run against
  the 0.1 to 0.5 fC that it reads). Then gate_stress 1.395 V there (1.473 at tt_27C_1v20, 1.533 at
  ff_85C_1v32; `signoff sim`, extracted switches). The cause (likely the nodes that only capacitors and off
  switches hold) was not traced further.

## DAC and trim: design failures

- **Trim units of C1's unit size cannot be bridged linearly.** Symptom (hand calculation before the netlist): with
  switched units Ct = Cu = 625 fF behind a series Cb, a step of 10 fF needs (Cb/(Cb+Cx))^2 = 1/62.5, and steps within
  0.08% .. 0.12% need Cb + Cx >= about 127 Ct, about 80 pF. Cause: Ceff = Cb*Cx/(Cb+Cx) bends by 2*15*Ct/(Cb+Cx)
  over the range. Fix: Cb = 5 Cu and Cfix = 1 Cu + 2 Ct keep C1's unit; the 15 switched units are Ct = Cu/40 (Cb + Cx
  = 250 Ct), which also makes the trim add exactly 1 Cu at code 8 with ideal parts.
- **Unit size missed the cmim edge term.** Symptom: C2 = 10.03 pF instead of 10.00 pF (tt_27C_1v20). Cause: the edge
  capacitance 40 aF/um was taken on 2 sides of the square instead of the perimeter (4 sides). Fix: Cu 20.36 um
  (621.8 + 3.3 fF), Ct 3.175 um (15.12 + 0.51 fF); C2 = 10.001 pF.
- **Code 8 is not C1 = C2 with the estimated loads.** Seen: ratio_c8 = +0.37% (C1 over the A-B capacitor) and
  -0.28% (C1 over all of A's load), all four corners. Cause: C1T carries 31 fF of Cb bottom plates and route; A
  carries C2's 65 fF of bottom plates. Not changed then: the specification sets code 8 with ideal parts; both lay
  within the +-0.8% range, and the switches' junctions at A and C1T still add to them in the whole ADC. Overtaken
  by the drawn DAC (next note): code 8 is now set on the extracted loads.
- **Trim centre off on the drawn DAC.** Symptom: with C1's bottom plates on C1T (second drawing), trim_steps on
  the extracted DAC read C1 over all of A's load at code 8 (ratio_share_c8_pct) +0.90% at tt_27C_1v20, +0.82% at
  ss_m40C_1v08 and ss_85C_1v08, +1.00% at ff_85C_1v32, where the codes below 8 reach only -0.8%; in the CI run of
  ab3e421 adc_trim trimmed to codes 0 and 1 at tt and ss_85C, and at ff_85C_1v32 codes 510 and 511 were missing
  even at code 0. Cause: code 8 was set on ideal parts (Cfix = 1 Cu + 2 Ct, Ct = Cu/40); the drawn loads
  (C1T-VSS 261 fF, C1T-VREFN 36 fF, x 73 fF) all add to C1. Attempts (extracted DAC): Cfix's unit on VREFN as one
  cmim of 18.1 um with every Ct at 3.065 um read +0.03 / -0.06 / -0.06 / +0.13% (tt / ss_m40C / ss_85C / ff);
  swapping Cb's plates was estimated by hand at about -0.15% and not drawn. Fix (e79b644): that cmim at 18.0 um
  (488.9 fF, centred in its Cu slot) and every Ct at 3.065 um (14.58 fF, centred in its old footprint), which
  keeps the step near 10 fF: -0.01 / -0.09 / -0.09 / +0.10%, 8 mismatch samples -0.03..+0.03% at tt and
  +0.07..+0.13% at ff, steps 0.092 to 0.111%, monotonic (trim_steps, `signoff sim`). The schematic alone now
  reads -0.96%. The whole converter wants C1 lower still at ff_85C_1v32: adc_trim there (`signoff sim`,
  extracted blocks) found codes 510 and 511 missing at trim code 8 and picked code 2 (best 2.41; code 511 1.21
  LSB wide at code 2, 0.70 at code 3).

## Op-amp and bias: design failures

- **Mirror ratio off by 2x (bias, first cut).** Symptom: a 84u tail copied 361 uA from a 4u/9 uA
  diode instead of 190 uA. Cause: the kit's NMOS threshold depends on finger width (vth 0.219 V at
  4u, 0.143 V at 84u in one finger, tt). Fix: every mirrored NMOS is drawn in 4u fingers (ng), the
  same as the bias diode.
- **First-stage gain of 30 (op-amp, first cut).** Symptom: DC gain 59.3 dB at tt_27C_1v20
  (opamp_ac). Cause: the kit's NMOS has gds/Id about 0.5 /V at any L (0.49 at 2u, 0.36 at 6u, tt;
  PMOS 0.05 /V), so the input pair's own gds set the first stage's output resistance. Fix: NMOS
  cascodes on the input pair, biased from a diode on the tail node (Vds of the pair tracks the
  tail); gain 72-76 dB at tt and ss_m40C_1v08.
- **VG pulled 0.28 V off VREFM in the bench (opamp_ac).** Symptom: VOP at 0.83 V, VG at 0.56 V with
  a 10 Gohm DC path. Cause: gate leakage of the 2 x 240 um2 input pair, about 30 pA at tt, across
  10 Gohm. Fix: 100 Mohm DC path (3 mV). In the converter VG floats while it holds: 30 pA over
  64 us on 20 pF is about 0.1 mV a conversion, to be counted with the DAC's leakage.
- **GBW low at slow and cold (op-amp, second cut).** Symptom: 9.6 MHz at ss_m40C_1v08 against
  13.4 MHz at tt. Cause: the bias diode ran in moderate inversion (2.25 uA/sq), the input pair in
  weak (0.75 uA/sq), so the pair's gm did not follow 1/R; tail current fell to 57% of tt at cold.
  Fix: bias diode at the pair's density (12u/2u at ~4 uA), tail 112 fingers; GBW 15.3 MHz there.
- **Fewer sink fingers lowered GBW.** Symptom: 28 sink fingers gave 11.5 MHz at ss_m40C_1v08.
  Cause: with the nulling resistor the op-amp's unity-gain crossing sits near p2 = gm6/CL.
  Fix: 40 sink fingers.
- **Start-up is needed (bias).** Without MS3 (a scratch copy of the cell, bias_start deck,
  ss_m40C_1v08, 100 us run) the bias current stays at 1.8 nA: the reference stays off. With MS3 it
  reaches 95% in 3.9 us after the ramp. At tt_27C_1v20 the cell without MS3 did start (1.8 us),
  from leakage and the coupling of the op-amp's tail; the start-up is what holds at the cold corner.
- **Current against GBW over corners (second cut).** Symptom: opamp_ac on the first cut (schematic)
  gives idd_ua 191 (tt_27C_1v20), 112.5 (ss_m40C_1v08), 190 (ss_85C_1v08), 291 (ff_85C_1v32) against
  172, with gbw_mhz 28.9, 21.8, 20.2, 34.9. Cause: a constant-gm bias keeps gm/C only to the R and C
  corners (gm ~ 1/R; R and Cc each +-10%), and the weak-inversion pair needs I ~ T: the current at
  ff_85C_1v32 is 2.4-2.6x that at ss_m40C_1v08. Two terms on top: the uncascoded beta-multiplier's
  current followed VDD through MN2's Vds (the kit's NMOS gds/Id ~ 0.5 /V; idd_ua 270 at 1.08 V, 291
  at 1.32 V, ff_85C), and the pair (W/L 60, gm/Id 15 at ss_85C_1v08) and M6 (W/L 60, gm/Id 10 there)
  ran in moderate inversion, below the gm per uA that weak inversion gives. An intermediate sizing
  inside 172 uA (pair 160u/1u, 60-finger tail, 24-finger sink, Cc 6 pF, uncascoded bias; idd_ua 169
  at ff_85C_1v32) gave gbw_mhz 13.2 at ss_m40C_1v08. Fix: NMOS cascodes in the bias (supply term 2%:
  idd_ua 159.3 to 162.7 at ff_85C), pair 240u/1u and M6 240u/1u in weak inversion, Cc 5 pF, tail 78
  and sink 31 fingers, Rz 9.5 squares. opamp_ac (schematic): idd_ua 111.5 / 68.4 / 116.6 / 163.8,
  gbw_mhz 24.3 / 18.5 / 19.7 / 29.8, gain_db 76.8 / 79.9 / 73.7 / 72.6, pm_deg 79.6 / 82.9 / 81.8 /
  74.8, tail_margin_mv 196 / 151 / 176 / 237 (tt_27C_1v20, ss_m40C_1v08, ss_85C_1v08, ff_85C_1v32);
  opamp_ug pm_ug_deg 52.8 / 54.3 / 54.2 / 49.8; bias_start settle_us 0.32 / 4.79 / 0.45 / 1.82. Cc
  at 5 pF raises the op-amp's sampled noise, 2kT/(beta*Cc), to ~66 uV at 85 C by hand (49 uV at the
  9 pF of the noise budget); the noise table carries the .noise figure.
- **Start-up left on at 1.32 V and -40 C (bias, second cut).** Symptom: opamp_ac at ss_m40C_1v08
  run at 1.32 V (a crossing of the ranges) gave idd_ua 98.7 against 68.3 at 1.08 V. Cause: MS2's gate
  on VBN (0.30-0.32 V there) sank less than MS1 pulls up at 1.32 V: ST sat at 0.35 V and MS3 drew
  0.43 uA from NP, raising the reference's current by 47%. Fix: MS2's gate on VCB (the cascode
  diode, 0.41-0.71 V once running): ST within 2 mV of VSS, MS3 <= 11 nA at the four corners; idd_ua
  70.7 at ss_m40C and 1.32 V; bias_start settle_us 2.27 there and <= 6.10 at the four corners.
- **A larger nulling resistor slowed the integrator.** Symptom: with Rz 14 squares (3.7 kohm) in an
  intermediate sizing (60-finger tail, Cc 6 pF), integ_step at ss_m40C_1v08 left 1.45 mV on the rising
  transfer and 7.35 mV on the step-back, while opamp_ac showed gbw_mhz 22.9 and pm_deg 101. Cause: Rz
  well above 1/gm6 puts a left-half-plane zero under the loop's crossover, a pole-zero doublet
  whose slow term the 200 ns window sees; the unity-gain figure rises with it and says nothing of
  settling. Fix: Rz 9.5 squares (~2.5 kohm): pm_ug_deg 50.9 at ff_85C_1v32 with a 160u/1u pair
  (8 squares: 45.8), and integ_step's rising transfer 0.10 mV at ss_m40C_1v08 (0.08 mV as built).
- **Integrator settling on the step-back at the slow corners (integrator_settling).**
  Symptom: integ_step err_mv (schematic) 3.72 at ss_m40C_1v08 and 1.93 at ss_85C_1v08, both on the
  MSB step-back (phi3 moves node A from VREFM to VREFN); the transfers leave <= 0.08 mV, and
  tt_27C_1v20 and ff_85C_1v32 give 0.014 and 0.062 mV. Cause, from the waveforms of A, VG and VOP
  (integ_step deck with those nodes saved): node A itself settles with tau ~ 39 ns (~3.9 kohm of
  phi3 Ron on C2 = 10 pF) and is still 2.4 mV (ss_m40C_1v08) and 1.3 mV (ss_85C_1v08) from VREFN
  200 ns after the edge; VOP follows A through C2/CF and cannot be closer than A. For 0.29 mV in
  200 ns A needs tau <= 29 ns with an ideal op-amp, ~25 ns with this loop (phi3 <= ~2.5 kohm),
  against the 10 kohm of its budget (switches). Attempts in the op-amp:
  1. First cut (112-finger tail, Cc 6 pF, Rz 8 squares): 3.67 mV at ss_m40C_1v08, 2.28 mV at
     ss_85C_1v08.
  2. Second cut with Rz 14 squares, 60-finger tail: 7.35 mV at ss_m40C_1v08 (doublet, above).
  3. Second cut with a 160u/1u pair (Rz 9.5 squares, 78-finger tail, Cc 5 pF): 3.99 mV at
     ss_m40C_1v08, 2.13 mV at ss_85C_1v08.
  4. Second cut as built, pair 240u/1u (the first cut's gate area): 3.72 mV at ss_m40C_1v08,
     1.93 mV at ss_85C_1v08.
  Best figure of the row (its worst corner): 3.67 mV, first cut, ss_m40C_1v08; as built 3.72 mV
  there, inside 172 uA where the first cut drew 291 uA at ff_85C_1v32. A's own share is 2.4 mV; the
  row stays unmet until phi3 settles A within ~25 ns. Fixed in the switches: phi3 at 4u gives
  0.0768 mV (ss_m40C_1v08) and 0.02 mV (ss_85C_1v08) with this op-amp (whole ADC, above).

## Comparator: design failures

- **Noise margin at fast and hot.** Symptom: with 2 pF on each integrating node, cmp_noise estimated 37.6 uV rms at
  ff_85C_1v32 against 40 uV (28.6 uV at tt_27C_1v20). Cause: the tail passes more current at 1.32 V and 85 C, so
  Tint fell to 10.0 ns and gm/Id with it; noise^2 = 4kT*gamma/((gm/Id)*C*dV) leaves only C to raise. Fix: 3.0 pF each;
  32.0 uV at ff_85C_1v32, delay at ss_m40C_1v08 from 22.8 to 32.7 ns, power at ff_85C_1v32 from 1.21 to 1.71 uW.
- **Noise bench: Tint measured on the losing output.** Symptom: the measure of xn falling 0.3 V below VDD found
  nothing. Cause: at +1 mV only xp falls that far; xn regenerates back to VDD. Fix: Tint from xp alone (the first
  output to fall), which the bench's +1 mV sets.
- **Noise bench: ngspice vectors and plots.** Symptom: `meas noise` refused ("limited to tran, dc, sp, or ac") and
  Tint vanished after `setplot noise1`. Cause: .meas does not read noise plots; vectors belong to their plot. Fix:
  the 10 MHz density is picked in a loop; Tint is carried across plots in a `set` variable.
- **Delay bench: step size.** Symptom: with a 0.1 ns step a corner took 2 min 43 s (522 549 points for 52 us);
  with a 1 ns step, 17 s, but single delays read up to 2.3 ns short (tt_27C_1v20: 19.55 against 21.86 ns; worst of
  six 21.47 against 21.86 ns). Cause: the step caps the time step through the idle 6 us between strobes, and a 1 ns
  cap is too coarse for the regeneration. Fix: 0.2 ns, 80 s a corner; worst of six 21.80 ns against 21.86 ns.
- **Offset search stopped near the threshold.** Symptom: cmp_offset samples 2 and 6 at tt_27C_1v20 and two at
  ff_85C_1v32 ended in "Timestep too small ... trouble with node clk" about 20 ns after the strobe, at trials within
  50 uV of the sample's threshold (sample 6: -5.03 mV after a +300 mV decision). Cause: a near-metastable decision
  with a 1 ns step; a 20 fF route load on CLK and 10 fF on the internal clock did not cure it. Fix: a time step of at
  most 0.2 ns in each trial (the same trial also completed with a 0.1 ns step, or with trapezoidal integration).
- **Comparator benches stepped at 0.2 ns through their idle time.** cmp_offset took 96 s a run (twelve runs in the
  sign-off) and cmp_delay 66 s at tt_27C_1v20. Fix: a bench source whose PWL corners cap the step at 0.2 ns for 60
  ns after each deciding strobe (benches/cmp_steps.inc, generated), and 1 ns elsewhere: cmp_offset 50 s with the
  same figures at tt_27C_1v20, cmp_delay 18 s, delay_ns 21.88 against 21.80, power_uw 1.434 against 1.446. A 2 ns
  cap outside the windows stopped cmp_delay at its third strobe ('Timestep too small', 13.8 us), with or without
  the windows.

## Sequencer through the flow: design failures

Runs of flow/run.sh in build/ and `signoff sim signoff/adc.toml flow` (routed layout, the flow's own
extraction).

- **Routing took 7 minutes.** With the platform's own routing tracks. Tracks at 0.48 / 0.42 um on Metal1 to 5
  and a layer adjustment of 0.3 (flow/config.mk) brought it to 2 min 50 s.
- **Clock root buffer over its fanout limit.** At a clock-tree buffer distance of 100 um the root buffer drove
  16 pins against the Liberty's limit of 8. At 30, 50 and 70 um no pin is over it, and the sequencer takes
  19.8, 15.7 and 13.8 uW at typical; 70 um is kept.
- **Density and coverage violations on the routed block (open).** The kit's KLayout deck finds 15 density
  violations without fill and 12 with the flow's metal fill (Activ and GatPoly global density, Metal1 to 5
  global density, Metal1 to 4 coverage of 800 um windows, on a 181 um block). The kit's filler script added
  no shapes in batch mode (-zz) and did not finish in 10 minutes with -z. One recorded attempt; on
  signoff/pending (flow_violations).

## Model: design failures

- **The model's parameter file was silently ignored.** Symptom: tests/test_model_sv.py set a parameter and
  the model's codes did not move. Cause: Icarus compares strings in a `case` statement wrongly (a VVP ERROR
  line, exit status 0), so no parameter name matched and every one was skipped. Fix: an if-chain over the
  names in model/sar_adc.sv, and tools/model_bench.py fails on any ERROR or FATAL in vvp's output.

