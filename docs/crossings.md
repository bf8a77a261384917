# The blocks' shortest benches at the crossings of the ranges

Latest run: `make crossings` at commit 15a9fb9 (the switches' third cut, 21
fewer MOS in their drivers, and the sequencer's phi2 clearing half-cycle;
schematic of every block; `signoff sim extra/crossings.toml ... --samples
0`, about 8 minutes with 7 runs at a time), outside CI. An earlier run at
3b6e964 (the switches' second cut) is kept below it. The corners are the
crossings that the ranges allow and that the locked corners leave out:

- ss_m40C_1v32: slow and cold at the high supply (gate overdrive and lifted
  gates at their highest).
- ff_85C_1v08: fast and hot at the low supply (leakage at the least headroom).
- ss_m40C_1v08_pbcs and ff_85C_1v32_pwcs: passives against transistors (slow
  MOS with fast rppd and cmim, and the reverse).

The locked slow and cold corner ss_m40C_1v08 runs in CI. Figures below are
the benches' own prints (schematic); a row named is the project's row for
that figure, judged here only for information.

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
