# DAC and trim: design failures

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
  carries C2's 65 fF of bottom plates. Not changed: the specification sets code 8 with ideal parts; both lie within
  the +-0.8% range, and the switches' junctions at A and C1T still add to them in the whole ADC.
