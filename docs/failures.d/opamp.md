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
- **Open: current against GBW over corners.** opamp_ac gives idd_ua 191 (tt_27C_1v20), 112.5
  (ss_m40C_1v08), 190 (ss_85C_1v08), 291 (ff_85C_1v32) against 172, with gbw_mhz 15.0 at
  ss_85C_1v08 and 15.3 at ss_m40C_1v08. Cause: a constant-gm bias keeps gm/C only to the R and C
  corners (gm ~ 1/R; R and Cc each +-10%), and the weak-inversion pair needs I ~ T; the needed
  current at slow-cold with Cc at +10% is about 2.1x of that at ff_85C_1v32 (T 1.54, R 1.22,
  supply 1.1). With Cc = 9 pF both rows can't hold at once; the integrator PM (94-98 deg) shows
  room to lower Cc or the second stage. Not yet attempted: Cc 7-8 pF, a cascoded bias (supply
  term), a bias resistor that tracks Cc (switched-capacitor).
