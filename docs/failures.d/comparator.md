# Comparator: design failures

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
