# laith-residue

A 10-bit successive-approximation ADC hard macro for the instrumentation input
of an IHP SG13G2 microcontroller: a two-capacitor serial DAC (C1 = C2 = CF =
10 pF) with a holding op-amp in integrator configuration. In the
noise-shaped mode (MODE = 1) the residue left on CF is carried into the next
conversion, which shapes it by (1 - z^-1). 15.6 kS/s from a 2 MHz clock, one
conversion in 128 cycles; 1.08 to 1.32 V, -40 to 85 C; sg13_lv MOS and
cap_cmim capacitors; a 0.6 V span (0.25 to 0.85 V) from the bench reference
(VREFN = 0.25 V, VREFM = 0.55 V).

This release is the converter's first cut on transistors, with the op-amp, its
bias and the switches in their second cut: every analog block is a
hand-written SPICE subcircuit on the kit, the sequencer is synthesisable
SystemVerilog that runs inside ngspice through d_cosim. There is no layout,
no real-number model and no trim procedure yet; these, and every figure not
met, are listed in `signoff/pending`.

## How it works

    VIN ─φ4─┐                      ┌──────── CF ───── F ─φF─┐
    VREFM ─φM┤                     │                        │
    VREFN ─φ3┤ A ──── C2 ──── B ─φ6─ VG ──(−) op-amp ────────┴── VOP ──(+) comparator ── Q ── sequencer ── DOUT[9:0], EOC
    C1T ──φ2─┘                                VREFM ─(+)    VOP ─φR─ VG   VREFM ─(−)        │
    C1T ─φ1─ VREFM;  C1 + 4-bit trim from C1T to VREFN                                    phases φ1..φR, STROBE

C2 samples VIN against the op-amp's own virtual ground (bottom-plate
sampling at φ6). The MSB transfer moves node A from VIN to VREFM, so VOP -
VREFM = VIN - VREFM and the comparator (threshold VREFM) gives the MSB; a 0
steps A to VREFN, adding V0 = 0.3 V back. C1, charged to V0, is shared with C2
once a bit, so bits 2 to 10 weigh V0/2 to V0/512 (the serial DAC); a kept bit
leaves the charge on CF, a stepped-back bit returns A to VREFN. Between bits
C2 is reset through the op-amp in unity gain (φR) with CF's output plate held
aside (φF open), so the op-amp's offset cancels. Each slot opens φF and
closes φR once whatever the decision. In MODE = 0 CF is cleared in every
sampling slot; in MODE = 1 it keeps the residue. Slot table: rtl/sar_seq.sv
and the plan's architecture.

| block | file | what |
|---|---|---|
| switches | `analog/switches.spice` | eight transmission gates with inverter drivers; NMOS gates lifted by a bootstrap cap per switch (φ4 from node A, the others from VREFM), φ3 plain NMOS; dummies sized to the charge each node takes; φF with a trailing switch that opens about 170 ns after it |
| dac | `analog/dac.spice` | C1 (15 units), C2, CF (16 units of 625 fF), 4-bit trim of 0.1% steps bridged through a series cmim |
| opamp | `analog/opamp.spice` | two-stage Miller, cascoded NMOS input pair in weak inversion (L from the Vth(L) sweep), PMOS second stage with a sink coupled to the first stage, Cc 5 pF with rppd nulling resistor |
| bias | `analog/bias.spice` | constant-gm reference, rppd, NMOS cascodes, start-up |
| comparator | `analog/comparator.spice` | StrongARM latch with SR latch |
| top | `analog/adc_core.spice` | the five blocks wired |
| sequencer | `rtl/sar_seq.sv` | 128-cycle frame, phases on both clock edges, reset, modes |

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | |
| VIN | in | 0.25 to 0.85 V | input, sampled on C2 |
| VREFM, VREFN | in | 0.55 V, 0.25 V | bench reference |
| CLK | in | 2 MHz | |
| RST_N | in | logic | asynchronous assert, synchronous release; clears C2 and CF for 20 cycles |
| MODE | in | logic | 0 Nyquist, 1 noise-shaped; sampled at cycle 0 of each frame |
| TRIM[3:0] | in | logic | C1/C2 trim, 0.1% steps, code 8 nominal |
| DOUT[9:0], EOC | out | logic | code and a one-cycle end of conversion, at cycle 127 |

## Results

Every figure below is from the schematic (no layout yet), from the whole
sign-off run by `.ci/run` on a clean clone of commit 79f6ad3 (`signoff run
signoff/adc.toml -j 8`, its build/signoff/adc/spec/values.csv), worst value
over the corners and mismatch samples that each row names; the noise figure
is an estimate from .noise. Rows not met are on `signoff/pending` with their
reasons; the model, logic and flow rows have no figure yet.

| row | limit | worst figure (where; values) | status |
|---|---|---|---|
| codes_typical | <= 2 | 0 LSB (tt_27C_1v20; 1 values) | met |
| codes_trimmed | <= 2 | 0.4306 LSB (tt_27C_1v20 and ss_85C_1v08; 4 values: 0 at ss_m40C_1v08, 0.2424 at ff_85C_1v32, where codes 510 and 511 are missing at trim code 8 and the trim takes codes 4 and 0, trim code 2) | met |
| dnl_midscale | <= 0.5 | 0.1482 LSB (tt_27C_1v20 sample 7; 8 values) | met |
| dnl_midscale_untrimmed | stretch | 1.4706 LSB (tt_27C_1v20 sample 1; 8 values) | stretch |
| opamp_gain |  >= 66 | 79.8617 dB (ss_m40C_1v08; 1 values) | met |
| opamp_pm |  >= 60 | 74.8096 deg (ff_85C_1v32; 4 values) | met |
| integrator_settling | <= 0.29 | 0.0768 mV (ss_m40C_1v08; 4 values) | met |
| bias_startup | <= 10 | 4.78936 us (ss_m40C_1v08; 4 values) | met |
| power_typical | <= 300 | 156.774 uW (tt_27C_1v20; 1 values) | met |
| sndr_nyquist |  >= 56 | no figure | pending |
| sndr_osr32 |  >= 72 | no figure | pending |
| model_agreement | <= 1 | no figure | pending |
| sndr_osr32_stretch | stretch | no figure | stretch |
| dnl_nyquist_stretch | stretch | no figure | stretch |
| logic_bench | <= 0 | no figure | pending |
| logic_reset | <= 0 | no figure | pending |
| flow_violations | <= 0 | no figure | pending |
| flow_slack_slow |  >= 0 | no figure | pending |
| flow_slack_fast |  >= 0 | no figure | pending |
| cmp_delay | <= 50 | 35.7812 ns (ss_85C_1v08; 4 values) | met |
| cmp_noise | <= 40 | 32.0138 uV (ff_85C_1v32; 4 values) | met |
| cmp_offset | <= 10 | 5.09033 mV (tt_27C_1v20 sample 6; 8 values) | met |
| cmp_power | <= 5 | 1.72858 uW (ff_85C_1v32; 4 values) | met |
| trim_step_min |  >= 0.08 | 0.0899604 % (ss_m40C_1v08; 4 values) | met |
| trim_step_max | <= 0.12 | 0.101784 % (ff_85C_1v32; 4 values) | met |
| trim_monotonic |  >= 1 | 1  (tt_27C_1v20; 4 values) | met |
| trim_step_min_mc |  >= 0.08 | 0.0898015 % (tt_27C_1v20 sample 6; 8 values) | met |
| trim_step_max_mc | <= 0.12 | 0.102456 % (tt_27C_1v20 sample 3; 8 values) | met |
| trim_monotonic_mc |  >= 1 | 1  (tt_27C_1v20 sample 1; 8 values) | met |
| noise_total | <= 110 | 256.997 uV, estimate from .noise, (ff_85C_1v32; 4 values) | unmet, pending |
| opamp_pm_unity |  >= 45 | 49.7844 deg (ff_85C_1v32; 4 values) | met |
| opamp_tail_margin |  >= 50 | 151.039 mV (ss_m40C_1v08; 4 values) | met |
| opamp_gbw |  >= 15 | 18.4714 MHz (ss_m40C_1v08; 4 values) | met |
| opamp_current | <= 172 | 163.753 uA (ff_85C_1v32; 4 values) | met |
| osr_residue_step | 0.25 to 0.75 | 0.75 LSB (tt_27C_1v20; 1 values): at the bound, which first-order shaping over 8 codes reaches only at its extremes | met |
| ron_phiM | <= 400 | 314.724 ohm (ss_m40C_1v08; 4 values) | met |
| ron_phi2 | <= 400 | 293.333 ohm (ss_m40C_1v08; 4 values) | met |
| ron_phi6 | <= 400 | 310.009 ohm (ss_m40C_1v08; 4 values) | met |
| ron_phiF | <= 400 | 261.422 ohm (ss_m40C_1v08; 4 values) | met |
| ron_phiR | <= 2000 | 1015.4 ohm (ss_m40C_1v08; 4 values) | met |
| ron_phi3 | <= 10000 | 452.735 ohm (ss_m40C_1v08; 4 values) | met |
| ron_phi1 | <= 20000 | 7909.92 ohm (ss_m40C_1v08; 4 values) | met |
| ron_phi4 | <= 20000 | 4380.35 ohm (ss_m40C_1v08; 4 values) | met |
| gate_stress | <= 1.65 | 1.4875 V (ss_m40C_1v08; 4 values) | met |
| bit_cycle_keep | <= 30 | 66.473 uV (ff_85C_1v32; 4 values) | unmet, pending |
| bit_cycle_step | <= 30 | 46.86 uV (ff_85C_1v32; 4 values) | unmet, pending |
| bit_cycle_keep_mc | <= 30 | 30.452 uV (tt_27C_1v20 sample 1; 4 values) | unmet, pending |
| bit_cycle_step_mc | <= 30 | 11.088 uV (tt_27C_1v20 sample 1; 4 values) | met |

Time (finding R8): one transistor conversion (a 77 us transient: 12.25 us of
reset and start-up, then one 64 us frame) took 3 min 1 s (181 s) on one
thread on an otherwise idle machine (an adc_trim conversion deck at
tt_27C_1v20 with `rusage`: 38 542 time points, 120 558 iterations, 162.7 s
of it loading the matrix, which a perf profile puts mostly in the PSP
model's evaluation), and about 3 min (182 s) in the
sign-off with all 8 cores busy (adc_trim at tt_27C_1v20: 7 conversions in
1271 s). adc_trim took 67 conversions over its 12 runs (83 in the run of
0a661d4), since each search after the first starts from T512 as the first
placed it; 13 of them at ff_85C_1v32, which now trims at codes 4 and 0.

The whole CI (`.ci/run` on a clean clone of 79f6ad3, 8 cores, nothing else
running) passed, SIGNOFF OPEN, in 59 min 44 s (59 min 42 s of it the
sign-off), with the same figures as the table above. Every run but adc_osr
ended 38 min 1 s into the sign-off; adc_osr started at 21 min 30 s and ran
38 min 9 s. An earlier pass on fa7c3bf took 94 min 18 s, slowed by a stray
process outside the project that filled the machine's memory. The CI is over
the 45 minutes aimed at: adc_osr's sixteen conversions run as one transient,
and signoff starts it only after the locked rows' runs (open as ci_time on
`signoff/pending`).

## Commands

    make            # the main job: builds the sequencer, runs one whole-ADC
                    # conversion bench (adc_dc) at typical and prints its codes
    .ci/run         # the tests: installs what they use, runs the measurement
                    # tests and the whole sign-off (signoff run signoff/adc.toml)

`make BENCH` runs one bench at typical (`CORNER=ss_m40C_1v08 make opamp_ac`
for another corner), `make test` the measurement tests, `make crossings` each
block's shortest bench at the crossings of the ranges (slow and cold; fast and
hot at 1.08 V).

The project needs the sign-off command `signoff` (installed on the machine,
not part of this repository), with ngspice (with d_cosim and Icarus's ivlng),
Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run`
judges every row of the specification (`signoff/adc.limits.toml`, locked) and
the project's own rows (`signoff/adc.toml` and `signoff/parts/`); its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on `signoff/pending`.

## Documents

- `docs/review.md`: each finding of the design reviews, its test or run, its result.
- `docs/failures.md`: each design failure met, its cause and fix.
- `docs/crossings.md`: the blocks' shortest benches at the crossings of the ranges.
- `docs/noise.md`: the noise table, event by event (estimates from .noise).
- `docs/conversion.md`: one conversion on transistors, read from its waveforms against the slot table.
