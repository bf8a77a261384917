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
