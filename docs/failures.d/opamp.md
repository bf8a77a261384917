# Op-amp and bias: design failures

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
  0.0768 mV (ss_m40C_1v08) and 0.02 mV (ss_85C_1v08) with this op-amp (failures.d/top.md).
