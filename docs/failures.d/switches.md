# Switches: design failures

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
