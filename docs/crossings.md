# The blocks' shortest benches at the crossings of the ranges

Latest run: at f6ddde5 (the op-amp's start-up path, the DAC's re-centred trim and the switches' phiF T, with
the DAC, the switches and the op-amp extracted and the bias cell and comparator as schematic), outside CI:
`signoff sim extra/crossings.toml ... --samples 0` in two parts, opamp_ac, opamp_ug, bias_start, cmp_delay and
trim_steps (about 4 minutes, 2 at a time; run at b0b3261, whose op-amp, bias, comparator and DAC are those of
f6ddde5), then switch_ron, switch_stress, integ_step and bit_cycle (about 15 minutes, 6 at a time). The runs at
15a9fb9 and 3b6e964 (schematics) are kept below. The corners are the crossings that the ranges allow and that the
locked corners leave out:

- ss_m40C_1v32: slow and cold at the high supply (gate overdrive and lifted
  gates at their highest).
- ff_85C_1v08: fast and hot at the low supply (leakage at the least headroom).
- ss_m40C_1v08_pbcs and ff_85C_1v32_pwcs: passives against transistors (slow
  MOS with fast rppd and cmim, and the reverse).

The locked slow and cold corner ss_m40C_1v08 runs in CI. Figures below are
the benches' own prints (extracted blocks as named above); a row named is the project's row for
that figure, judged here only for information.

## At f6ddde5 (extracted DAC, switches and op-amp)

| bench, figure | row, limit | ss_m40C_1v32 | ff_85C_1v08 | ss_m40C_1v08_pbcs | ff_85C_1v32_pwcs |
|---|---|---|---|---|---|
| opamp_ac gain_db | opamp_gain >= 66 (locked at ss_m40C_1v08) | 81.8 | 71.6 | 80.2 | 73.0 |
| opamp_ac pm_deg | opamp_pm >= 60 | 85.0 | 75.7 | 76.1 | 84.7 |
| opamp_ac gbw_mhz | opamp_gbw >= 15 | 20.2 | 29.0 | 24.4 | 24.9 |
| opamp_ac idd_ua | opamp_current <= 172 | 72.8 | 163.4 | 87.0 | 134.6 |
| opamp_ac tail_margin_mv | opamp_tail_margin >= 50 | 151.3 | 238.0 | 145.0 | 249.5 |
| opamp_ug pm_ug_deg | opamp_pm_unity >= 45 | 56.6 | 50.1 | 48.5 | 58.6 |
| bias_start settle_us | bias_startup <= 10 | 1.28 | 0 | 1.28 | 1.84 |
| switch_ron ron_phiM / phi2 / phi6 / phiF (ohm) | ron_* <= 400 | 125 / 158 / 158 / 216 | 216 / 307 / 269 / 187 | 289 / **435** / **450** / 353 | 133 / 160 / 148 / 134 |
| switch_ron ron_phiR (ohm) | ron_phiR <= 2,000 | 641 | 1,108 | **2,670** | 515 |
| switch_ron ron_phi3 / phi1 / phi4 (ohm) | <= 10k / 20k / 20k | 204 / 3,045 / 3,270 | 327 / 5,039 / 3,801 | 453 / 10,339 / **29,239** | 213 / 2,689 / 1,611 |
| switch_stress vgt_peak_v | gate_stress <= 1.65 | 1.598 | 1.346 | 1.359 | 1.577 |
| cmp_delay delay_ns | cmp_delay <= 50 | 27.4 | 17.3 | 27.7 | 20.0 |
| cmp_delay power_uw | cmp_power <= 5 | 1.87 | 1.13 | 1.04 | 2.05 |
| trim_steps ratio_share_c8_pct | (trim centre) | -0.093 | +0.097 | +0.098 | -0.094 |
| trim_steps | trim_step_min/max, monotonic | met: steps 0.0923 to 0.1103 %, monotonic at all four | | | |
| integ_step err_mv | integrator_settling <= 0.29 | 0.050 | 0.046 | 0.0085 | 0.049 |
| bit_cycle keep_err_uv | bit_cycle_keep <= 20 | 19.9 | **43.2** | **75.3** | **38.4** |
| bit_cycle step_err_uv | bit_cycle_step <= 20 | 11.5 | 5.7 | **38.2** | **69.9** |

Failing cases kept (on `signoff/pending` under `crossings`):

- switch_ron at ss_m40C_1v08_pbcs: phi2 435 and phi6 450 ohm (400), phiR 2,670 ohm (2,000), phi4 29.2 kohm
  (20k). The bootstrap capacitors at the fast cmim corner lift less against the gates and their extracted
  wiring (at 15a9fb9, schematic, phi6 354 ohm was the worst). Larger boot capacitors would raise
  gate_stress at ss_m40C_1v32, 1.598 V now against 1.65. Not mended.
- bit_cycle misses at three crossings: kept slots at 85 C (43.2 uV at ff_85C_1v08, F's leakage while it
  floats, as at the locked 85 C corners) and both passive crossings (75.3 / 38.2 uV at ss_m40C_1v08_pbcs,
  38.4 / 69.9 uV at ff_85C_1v32_pwcs, where the dummies' charge no longer matches the main switches' with the
  passives moved against the MOS: a reading of the figures, not diagnosed).
- The two failures of 15a9fb9 below are gone at these crossings: switch_stress gave its figure at
  ss_m40C_1v08_pbcs (the bench's 1 Tohm shunts, docs/failures.md) and bit_cycle ran to its end at
  ss_m40C_1v32.

## At 15a9fb9

| bench, figure | row, limit | ss_m40C_1v32 | ff_85C_1v08 | ss_m40C_1v08_pbcs | ff_85C_1v32_pwcs |
|---|---|---|---|---|---|
| opamp_ac gain_db | opamp_gain >= 66 (locked at ss_m40C_1v08) | 81.6 | 71.5 | 79.7 | 72.9 |
| opamp_ac pm_deg | opamp_pm >= 60 | 84.1 | 74.5 | 75.0 | 83.5 |
| opamp_ac gbw_mhz | opamp_gbw >= 15 | 19.8 | 28.2 | 23.8 | 24.1 |
| opamp_ac idd_ua | opamp_current <= 172 | 71.1 | 160.3 | 85.2 | 131.8 |
| opamp_ac tail_margin_mv | opamp_tail_margin >= 50 | 150.3 | 237.3 | 144.2 | 248.2 |
| opamp_ug pm_ug_deg | opamp_pm_unity >= 45 | 55.7 | 48.8 | 47.2 | 57.5 |
| bias_start settle_us | bias_startup <= 10 | 2.0 | 0.49 | 4.1 | 1.9 |
| switch_ron (worst row) | ron_* | all met; closest phi6 354 ohm of 400 at ss_m40C_1v08_pbcs | | | |
| switch_stress vgt_peak_v | gate_stress <= 1.65 | 1.616 | 1.336 | **no figure** | 1.551 |
| cmp_delay delay_ns | cmp_delay <= 50 | 27.4 | 17.3 | 27.7 | 20.0 |
| cmp_delay power_uw | cmp_power <= 5 | 1.87 | 1.13 | 1.04 | 2.05 |
| trim_steps | trim_step_min/max, monotonic | met at all four | | | |
| integ_step err_mv | integrator_settling <= 0.29 | 0.066 | 0.079 | 0.005 | 0.079 |
| bit_cycle keep_err_uv | bit_cycle_keep <= 30 | **no figure** | **110.6** | **33.2** | **69.2** |
| bit_cycle step_err_uv | bit_cycle_step <= 30 | **no figure** | **31.1** | **34.9** | **71.4** |

Failing cases kept (on `signoff/pending` under `crossings`):

- switch_stress at ss_m40C_1v08_pbcs: "Transient op failed, timestep too
  small": no gate-stress figure at that crossing. At 3b6e964 the same bench
  stopped there at 0.615 us and completed with a 1 ns step (below); the third
  cut fails earlier, in the operating point. Not mended.
- bit_cycle at ss_m40C_1v32 stopped at 53.92 us, "Timestep too small ...
  cause unrecorded", about 170 ns after phiF opened at h14 of a stepped-back
  slot, where the inverter after the phiF trail's delay RC switches: the stop
  of docs/failures.md (whole ADC, switches) at trtol = 1 and a 5 ns step.
  Not mended.
- bit_cycle misses at the three crossings that ran, worst at fast and hot
  (kept bits 110.6 uV at ff_85C_1v08), as at 3b6e964.
- gate_stress at ss_m40C_1v32 is met with 34 mV to spare (1.616 V: phiF and
  phi1, whose MT now takes b_s, both at 1.615 V).

## At 3b6e964 (the switches' second cut)

What was run: `make crossings` (`signoff sim signoff/crossings.toml ...
--samples 0`, 4 min 50 s on 8 cores).

| bench, figure | row, limit | ss_m40C_1v32 | ff_85C_1v08 | ss_m40C_1v08_pbcs | ff_85C_1v32_pwcs |
|---|---|---|---|---|---|
| opamp_ac gain_db | opamp_gain >= 66 (locked at ss_m40C_1v08) | 81.6 | 71.5 | 79.7 | 72.9 |
| opamp_ac pm_deg | opamp_pm >= 60 | 84.1 | 74.5 | 75.0 | 83.5 |
| opamp_ac gbw_mhz | opamp_gbw >= 15 | 19.8 | 28.2 | 23.8 | 24.1 |
| opamp_ac idd_ua | opamp_current <= 172 | 71.1 | 160.3 | 85.2 | 131.8 |
| opamp_ac tail_margin_mv | opamp_tail_margin >= 50 | 150.3 | 237.3 | 144.2 | 248.2 |
| opamp_ug pm_ug_deg | opamp_pm_unity >= 45 | 55.7 | 48.8 | 47.2 | 57.5 |
| bias_start settle_us | bias_startup <= 10 | 2.0 | 0.49 | 4.1 | 1.9 |
| switch_ron (worst row) | ron_* | all met; worst phiM 384 ohm of 400 at ss_m40C_1v08_pbcs | | | |
| switch_stress vgt_peak_v | gate_stress <= 1.65 | 1.609 | 1.207 | **no figure** (1.271 with a 1 ns step, below) | 1.546 |
| cmp_delay delay_ns | cmp_delay <= 50 | 27.4 | 17.3 | 27.6 | 20.0 |
| cmp_delay power_uw | cmp_power <= 5 | 1.89 | 1.14 | 1.05 | 2.07 |
| trim_steps | trim_step_min/max, monotonic | met: steps 0.0900 to 0.1018 %, monotonic | | | |
| integ_step err_mv | integrator_settling <= 0.29 | 0.067 | 0.077 | 0.006 | 0.079 |
| bit_cycle keep_err_uv | bit_cycle_keep <= 30 | **37.1** | **106.1** | **47.9** | **67.6** |
| bit_cycle step_err_uv | bit_cycle_step <= 30 | 25.8 | **31.0** | 29.4 | **63.7** |

Failing cases kept (on `signoff/pending` under `crossings`):

- switch_stress at ss_m40C_1v08_pbcs stopped at 0.615 us, "Timestep too
  small ... trouble with node vrefm": no gate-stress figure at that crossing
  in that run. Mended afterwards by a 1 ns maximum step in the bench
  (docs/failures.md, switches); `signoff sim signoff/crossings.toml
  switch_stress --corner` at the four crossings then read 1.609
  (ss_m40C_1v32), 1.207 (ff_85C_1v08), 1.271 (ss_m40C_1v08_pbcs) and
  1.546 V (ff_85C_1v32_pwcs), and the four locked corners 1.411 (tt),
  1.488 (ss_m40C_1v08), 1.451 (ss_85C_1v08) and 1.408 V (ff_85C_1v32). The
  other benches were not run again at the crossings.
- gate_stress at ss_m40C_1v32 is met with 41 mV to spare (1.609 V, phiF's
  dummy gate against F).
- bit_cycle misses at every crossing, worst at fast and hot: kept bits 106 uV
  at ff_85C_1v08, where the junction leakage onto F and the droop of the
  lifted dummy gates (docs/failures.md, switches) act over the longest
  floating time at the lowest supply.
