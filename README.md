# laith-residue

A 10-bit successive-approximation ADC hard macro for the instrumentation input
of an IHP SG13G2 microcontroller: a two-capacitor serial DAC (C1 = C2 = CF =
10 pF) with a holding op-amp in integrator configuration. In the
noise-shaped mode (MODE = 1) the residue left on CF is carried into the next
conversion, which shapes it by (1 - z^-1). 15.6 kS/s from a 2 MHz clock, one
conversion in 128 cycles; 1.08 to 1.32 V, -40 to 85 C; sg13_lv MOS and
cap_cmim capacitors; a 0.6 V span (0.25 to 0.85 V) from the bench reference
(VREFN = 0.25 V, VREFM = 0.55 V).

This release has the converter on transistors with its core drawn: every
analog block is a hand-written SPICE subcircuit on the kit, and the DAC, the
switches and the op-amp are laid out by short KLayout scripts (`layout/`),
clean in the kit's DRC and in LVS, and extracted; the whole-converter benches
simulate those three blocks as extracted, the bias and the comparator as
schematics. The sequencer is synthesisable SystemVerilog that runs inside
ngspice through d_cosim; it also drives a real-number model of the analog
side (`model/`), whose parameters come from block runs at each corner, it has
a self-checking bench around that model, and it goes through the stock
OpenROAD flow. The trim is still searched on transistors (the model's search
is printed beside it but not yet checked on transistors). What is not built,
and every figure not met, is listed in `signoff/pending`.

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
sampling slot; in MODE = 1 it keeps the residue. After reset, 20 clearing
cycles close φR, φF, φ6, φ3 and φ1; the first of them closes φ2 instead of φ1
for one half-cycle, so that φ2's dummies have their bootstraps charged before
the first share. Slot table: rtl/sar_seq.sv and the plan's architecture.

| block | file | what |
|---|---|---|
| switches | `analog/switches.spice` | eight transmission gates with inverter drivers (172 MOS); NMOS gates lifted by a bootstrap cap per switch (φ4 from node A, the others from VREFM), φ3 plain NMOS; dummies sized to the charge each node takes; φF with a trailing switch that opens about 170 ns after it |
| dac | `analog/dac.spice` | C1 (15 units), C2, CF (16 units of 625 fF), 4-bit trim of 0.1% steps bridged through a series cmim |
| opamp | `analog/opamp.spice` | two-stage Miller, cascoded NMOS input pair in weak inversion (L from the Vth(L) sweep), PMOS second stage with a sink coupled to the first stage, Cc 5 pF with rppd nulling resistor |
| bias | `analog/bias.spice` | constant-gm reference, rppd, NMOS cascodes, start-up |
| comparator | `analog/comparator.spice` | StrongARM latch with SR latch |
| top | `analog/adc_core.spice` | the five blocks wired |
| layouts | `layout/dac.py`, `layout/switches.py`, `layout/opamp.py` | the drawn blocks (README, Layout) |
| sequencer | `rtl/sar_seq.sv` | 128-cycle frame, phases on both clock edges, reset, modes |

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | |
| VIN | in | 0.25 to 0.85 V | input, sampled on C2 |
| VREFM, VREFN | in | 0.55 V, 0.25 V | bench reference |
| CLK | in | 2 MHz | |
| RST_N | in | logic | asynchronous assert, synchronous release; clears C2 and CF for 20 cycles (the first also closes φ2) |
| MODE | in | logic | 0 Nyquist, 1 noise-shaped; sampled at cycle 0 of each frame |
| TRIM[3:0] | in | logic | C1/C2 trim, 0.1% steps, code 8 nominal |
| DOUT[9:0], EOC | out | logic | code and a one-cycle end of conversion, at cycle 127 |

## Results

Every figure below is from the whole sign-off run by `.ci/run` on a clean
clone of commit 7b96402 (`signoff run signoff/adc.toml -j 8`, its
build/signoff/adc/spec/values.csv and run logs): the DAC, the switches and
the op-amp **extracted** from their layouts (capacitance only), the bias and
the comparator as schematics; worst value over the corners and mismatch
samples that each row names; the noise figures are estimates from .noise;
the SNDR and DNL rows come from the **model** (bench model, its parameters
from that run's block benches); the logic and flow rows from the RTL and the
routed sequencer. The circuits are those of edbd39e, whose clean run gave
the same transistor figures. Rows not met are on `signoff/pending` with their
reasons. Against the clean run of ab3e421, the core has the op-amp's
start-up path (the conversions at ss_m40C_1v08 now start), the DAC's trim
re-centred on its drawn loads, and phiF made a T switch through a held node,
which removes the F-VOP coupling of the switches' drawing (docs/failures.md,
layout; review P2, P3, P5).

| row | limit | worst figure (where; values) | status |
|---|---|---|---|
| codes_typical | <= 2 | 0.2424 LSB (tt_27C_1v20; 1 values) | met |
| codes_trimmed | <= 2 | 0.4306 LSB (tt_27C_1v20; 4 values) | met |
| dnl_midscale | <= 0.5 | 0.2482 LSB (tt_27C_1v20 sample 6; 8 values) | met |
| dnl_midscale_untrimmed | stretch | 0.9411 LSB (tt_27C_1v20 sample 7; 8 values) | stretch |
| opamp_gain | >= 66 | 80.432 dB (ss_m40C_1v08; 1 values) | met |
| opamp_pm | >= 60 | 76.2911 deg, as integrator, MSB transfer, switches as 400 ohm (ff_85C_1v32; 4 values) | met |
| integrator_settling | <= 0.29 | 0.0312 mV (ss_m40C_1v08; 4 values) | met |
| bias_startup | <= 10 | 1.84394 us (ss_m40C_1v08; 4 values) | met |
| power_typical | <= 300 | 160.079 uW (tt_27C_1v20; 1 values) | met |
| sndr_nyquist | >= 56 | 53.847 dB, model (ff_85C_1v32; 4 values: 54.9 tt, 56.1 ss_m40C, 55.2 ss_85C) | unmet, pending |
| sndr_osr32 | >= 72 | 70.958 dB, model (ff_85C_1v32; 4 values: 72.7 tt, 75.2 ss_m40C, 73.1 ss_85C) | unmet, pending |
| model_agreement | <= 1 | no figure | pending |
| sndr_osr32_stretch | >= 78 (stretch) | 70.958 dB, model (ff_85C_1v32; 4 values) | stretch |
| dnl_nyquist_stretch | <= 0.3 (stretch) | 0.0626 LSB, model, static (ss_m40C_1v08; 4 values) | stretch |
| logic_bench | <= 0 | 0  (tt_27C_1v20; 1 values) | met |
| logic_reset | <= 0 | 0  (tt_27C_1v20; 1 values) | met |
| flow_violations | <= 0 | 12  (tt_27C_1v20; 1 values) | unmet, pending |
| flow_slack_slow | >= 0 | 0.5849 ns (tt_27C_1v20; 1 values) | met |
| flow_slack_fast | >= 0 | 0.1741 ns (tt_27C_1v20; 1 values) | met |
| osr_carry | >= 0.98 | 0.99919  (ff_85C_1v32; 4 values) | met |
| ron_phiM | <= 400 | 244.579 ohm (ss_m40C_1v08; 4 values) | met |
| ron_phi2 | <= 400 | 338.778 ohm (ss_m40C_1v08; 4 values) | met |
| ron_phi6 | <= 400 | 345.878 ohm (ss_m40C_1v08; 4 values) | met |
| ron_phiF | <= 400 | 334.247 ohm (ss_m40C_1v08; 4 values) | met |
| ron_phiR | <= 2000 | 1815.07 ohm (ss_m40C_1v08; 4 values) | met |
| ron_phi3 | <= 10000 | 452.735 ohm (ss_m40C_1v08; 4 values) | met |
| ron_phi1 | <= 20000 | 7858.54 ohm (ss_m40C_1v08; 4 values) | met |
| ron_phi4 | <= 20000 | 12279.6 ohm (ss_m40C_1v08; 4 values) | met |
| gate_stress | <= 1.65 | 1.53348 V (ff_85C_1v32; 4 values) | met |
| trim_step_min | >= 0.08 | 0.0924004 % (ff_85C_1v32; 4 values) | met |
| trim_step_max | <= 0.12 | 0.110135 % (ff_85C_1v32; 4 values) | met |
| trim_monotonic | >= 1 | 1  (ff_85C_1v32; 4 values) | met |
| trim_step_min_mc | >= 0.08 | 0.0922142 % (tt_27C_1v20 sample 5; 8 values) | met |
| trim_step_max_mc | <= 0.12 | 0.110566 % (tt_27C_1v20 sample 8; 8 values) | met |
| trim_monotonic_mc | >= 1 | 1  (tt_27C_1v20 sample 1; 8 values) | met |
| opamp_pm_unity | >= 45 | 51.2524 deg, into C2, phiR as 2 kohm (ff_85C_1v32; 4 values) | met |
| opamp_tail_margin | >= 50 | 151.762 mV (ss_m40C_1v08; 4 values) | met |
| opamp_gbw | >= 15 | 18.9087 MHz (ss_m40C_1v08; 4 values) | met |
| opamp_current | <= 172 | 167.228 uA (ff_85C_1v32; 4 values) | met |
| cmp_delay | <= 50 | 35.8723 ns (ss_85C_1v08; 4 values) | met |
| cmp_noise | <= 40 | 32.0138 uV (ff_85C_1v32; 4 values) | met |
| cmp_offset | <= 10 | 5.09033 mV (tt_27C_1v20 sample 6; 8 values) | met |
| cmp_offset_src | <= 10 | 1.54907 mV (ff_85C_1v32; 4 values) | met |
| cmp_power | <= 5 | 1.71306 uW (ff_85C_1v32; 4 values) | met |
| noise_total | <= 110 | 251.443 uV, estimate from .noise (ff_85C_1v32; 4 values) | unmet, pending |
| noise_cf | <= 150 | 235.03 uV, estimate from .noise (ff_85C_1v32; 4 values) | unmet, pending |
| noise_decision | <= 30 | 90.9373 uV, estimate from .noise (ss_85C_1v08; 4 values) | unmet, pending |
| sequencer_power | <= 20 | 13.76 uW (tt_27C_1v20; 1 values) | met |
| bit_cycle_keep | <= 20 | 48.038 uV (ff_85C_1v32; 4 values: 17.5 tt, 8.7 ss_m40C, 34.3 ss_85C) | unmet, pending |
| bit_cycle_step | <= 20 | 16.721 uV (ff_85C_1v32; 4 values) | met |
| bit_cycle_keep_mc | <= 20 | 23.79 uV (tt_27C_1v20 sample 4; 4 values) | unmet, pending |
| bit_cycle_step_mc | <= 20 | 7.474 uV (tt_27C_1v20 sample 4; 4 values) | met |

In the share configuration (phi2), with the switches' own resistance, the
margin at ff_85C_1v32 is below 60 degrees (failing). With phiR's own
resistance the unity-gain margin at ff_85C_1v32 is below 45 degrees (failing).

Offset and gain of the four DC codes after the fit (review R15, same run;
offset in LSB, gain error in %): adc_dc at trim code 8, tt_27C_1v20: -2.19,
+0.13; adc_trim at its trim code: tt_27C_1v20 (code 9) -2.23, +0.09;
ss_m40C_1v08 (code 11) -1.23, +0.09; ss_85C_1v08 (code 11) -0.23, +0.09;
ff_85C_1v32 (code 4) -4.19, +0.13. The trim code is found at the supply and
temperature of use, and the midscale DNL row holds at the code found at each
corner. A code found at 27 C and 1.2 V and held at 85 C leaves the midscale
DNL above 0.5 LSB (failing). Trim codes picked in the eight
mismatch samples at tt_27C_1v20: 9 in five, 10 in three. Code 511's width
before trim (dnl_mid_untrimmed_lsb, at code 8): 0.40 to 0.94 LSB over the
samples, 0.71 at tt_27C_1v20, 1.38 and 1.58 at the slow corners, 2.03 at
ff_85C_1v32.

The sixteen-frame run of MODE = 1 (`make adc_osr` at 9165fc1, tt_27C_1v20,
schematic, outside CI; 45 min 52 s beside a CI run) converted eight times at
500.25 LSB above VREFN and eight times at 500.75 LSB: codes 499 501 500 500
501 500 501 500 | 501 501 500 501 501 501 501 501, means 500.250 and 500.875,
a step of 0.625 LSB for the 0.5 LSB step of the input (project row 0.25 to
0.75, met; 0.75 on the netlist of 79f6ad3). Nyquist mode can only give 0 or
1 there: the residue carried on CF is what resolves the half LSB.

## Model, sequencer bench and flow

- **Model.** `model/sar_adc.sv` describes the analog side as charge
  equations on C1, C2 and CF, edge by edge through the sequencer's phases:
  sampling on C2's bottom plate, the MSB transfer, the share of C1 with A's
  load at the ratio that the trim code sets, the step-back, the C2 reset in
  unity gain, the op-amp's finite gain and a first-order settle to each
  strobe, the comparator's threshold, the residue carried on CF in MODE = 1.
  rtl/sar_seq.sv drives it unchanged (`model/adc_model_top.sv`). At each
  corner the bench `model` (tools/model_bench.py) runs trim_steps, opamp_ac,
  cmp_offset_src and noise_table on the blocks as the sign-off has them
  (DAC, switches and op-amp extracted), fits and prints the parameters,
  searches the trim code on the model (codes 511 and 512), and prints the
  SNDR at Nyquist rate (-3 dBFS, 4096 coherent conversions), the SNDR in
  MODE = 1 in a 244 Hz band at OSR 32, and the static DNL over all codes.
  Noise enters as fixed-seed draws of noise_table's two parts, estimates from
  .noise. Not in the model yet: the charge per slot (zero, printed), the
  op-amp's offset, switch charge injection. At tt_27C_1v20 its four DC codes
  (noise off, trim code 8) are 63, 319, 702, 959 against the transistors'
  62, 318, 702, 959 (adc_dc), a check by hand; adc_trim does not print the
  comparison (agree_lsb) yet.
- **Sequencer bench.** `make logic` (bench `logic`, rows logic_bench and
  logic_reset) runs tests/logic/sar_seq_tb.sv in Icarus around the model at
  its ideal values. It checks every phase at every half-cycle of reset,
  clearing and each frame against its own copy of the slot table, the pairs
  of phases that must not overlap (at least half a cycle apart), EOC and
  DOUT, the codes in both modes, overload at both ends, mode changes in
  mid-frame and in cycle 127, recovery from 48 overloaded frames in MODE = 1
  and a reset in mid-conversion. It prints `failures` and `unknown_outputs`
  (any X or Z on an output after reset). The planted fault logic_overlap
  (phiR closing over phi2's last half-cycle) must fail logic_bench.
- **Flow.** `make flow` takes rtl/sar_seq.sv through the stock
  OpenROAD-flow-scripts flow on ihp-sg13g2 (flow/run.sh, in the bench's run
  folder): read with read_slang, the slow and fast Liberty repaired in one
  run, the 2 MHz clock in flow/sar_seq.sdc. The routed design is timed at
  the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, each alone,
  with a 5% derate; its power at the typical Liberty (1.20 V, 25 C) with the
  activity of three frames simulated in Icarus on the routed netlist. The
  181 x 181 um block routes with no routing or antenna violation; the kit's
  density and coverage rules are not met (flow_violations, open).

## Layout

The DAC, the switches and the op-amp are drawn by short KLayout scripts that
place the kit's PCells one at a time and draw the wires by hand
(`layout/CELL.py`, run by `make gds` with `$PYTHON_EXE`; GDS in build/gds/,
never committed). Each has a configuration of kind analog
(`signoff/layout_CELL.toml`) that runs the kit's DRC, LVS against the
schematic and Magic's extraction, a bound on its area, and the project's
measurement of two of the kit's rules as the specification reads them
(`tools/layout_rules.py`: every point of N+ in the p-well within 20 um of a
substrate tie, LU.b; the spacing beside wide lines on Metal1 to 5 and
TopMetal2). The whole-converter configuration (`signoff/adc.toml`)
simulates the three blocks as extracted (capacitance only, no wire
resistance): the DAC as Magic writes it, the switches and the op-amp with
their parallel fingers merged (`make netlists`, `tools/merge_fingers.py`;
the op-amp's 217 fingers as 14 MOS, which halves a conversion's run time).

| block | picture | size | arrangement |
|---|---|---|---|
| dac | `docs/layout_dac.png` | 406.5 x 297.3 um | C1, C2 and CF (16 units of 625 fF each, C1 15 and its trim bridge) interleaved in one common-centroid array of 8 x 6 units inside a ring of 34 dummies; Cb and Cfix in a column beside C1's units at their pitch (Cfix's capacitor 18.0 um square in its unit's slot, which centres the trim on the drawn loads); the 17 small trim units (3.065 um) in two rows beside it, each on its own plate with a Metal4 plate on x under it; C1's top plates on VREFN (C1T on the bottom plates); VSS shields on Metal5 and TopMetal1 in every column gap; B, VG, F leave on one side, A, C1T, VREFN on the other |
| switches | `docs/layout_switches.png` | 18,843 um2 | one slice per switch in the order of the signal bus (phi4, phiM, phi3, phi2, phi1, phi6, phiR, phiF's series switch FM-VOP, phiF, the phiF trail, its RC delay); main devices and dummies on the bus, each lifted gate on one track of its own channel, each bootstrap capacitor over its own slice beside its switch, drivers on the far side; F, VG and B each on a track between VSS shields; phiF is a T, so F faces only the held node FM (F-VOP none in the extraction, F-FM 7.9 fF) |
| opamp | `docs/layout_opamp.png` | 191.3 x 67.5 um | input pair in one diffusion of 50 fingers, ABBA in two-finger units with a dummy at each end; cascodes and the PMOS mirror interdigitated likewise; tail and sink in rows; the cascode bias's M10 and M11 at the left edge; Cc and Rz beside the second stage, the coupling capacitor and its bent rhigh by the sink |

The pictures are generated by `tools/layout_png.py` (`make pngs`).

In the clean run of edbd39e each of the three configurations ended SIGNOFF
PASS: the kit's DRC clean, LVS matched (netgen: "Circuits match uniquely",
26 devices in the DAC, 23 in the op-amp, 226 in the switches, as netgen
counts them), the planted layout fault (a unit of C1 drawn on C2's nodes)
caught by LVS; LU.b as specified, the farthest N+ from a tie 4.71 um (DAC),
10.84 um (switches), 6.55 um (op-amp), against 20; no wide-line spacing
error. Extracted wiring: 1,484 fF (DAC), 1,479 fF (switches), 619 fF
(op-amp). The capacitance that Magic put on the signal nodes over the three
blocks in the drawing of ab3e421 (every capacitor on the node, couplings
included; `signoff extract`; not measured again since): A 303 fF, C1T 335 fF,
VG 330 fF (56 of them in the op-amp), F 316 fF, where the schematics'
estimates were 65 to 95 fF. What moved from schematic to extracted is in
docs/failures.md (layout): the op-amp's rows by under 2 deg and 2%, the
switches' Ron up to 12.3 kohm (phi4) and 1,815 ohm (phiR, limit 2,000) at
ss_m40C_1v08, the bit cycles at tt from 16.6 / 5.8 uV on the schematics to
75.6 / 55.5 uV on the first extracted drawing and 17.5 / 1.8 uV with phiF's
T.

## Time

With the core drawn, the whole-converter benches simulate the extracted
blocks, whose wiring capacitors (about 3,600 fF) make a transient slower: one
transistor conversion took about 170 s in the sign-off with all 8 cores busy
(bit_cycle: 1,379 s for 8 frames; adc_trim 9,476 s for 55), against 140 s on
the schematics. The op-amp as Magic writes it (220 fingers) would double
that; its merged netlist (tools/merge_fingers.py) is what is simulated.

The clean CI run of 7b96402 (`.ci/run` on a clean clone, 8 cores, empty
HOME, nothing else running) passed, exit 0: SIGNOFF
OPEN for adc.toml and SIGNOFF PASS for the three layout configurations. Its
sign-off runs took 2,505 s (41 min 45 s) and 319.2 CPU-minutes (user and
system time of all its runs, printed by `.ci/run`), and the whole `.ci/run`
about 42 minutes (04:03:01 to 04:45:02 by the clock): the bench model adds
1,647 s of runs (its block benches and Icarus at four corners), the flow
165 s and the logic bench 14 s. The clean runs before it: edbd39e (no model,
logic bench or flow) 2,172 s and 273.8 CPU-minutes; ab3e421 (the first
extracted core) 2,415 s and 297.2 CPU-minutes. The budget of review R14 is 180 CPU-minutes and 30
minutes on 8 cores, so that a 2-core machine stays inside CI's 120 minutes:
both are missed, and ci_time stays on `signoff/pending` with these figures.
What is left is the trim searched on the model and only checked on
transistors (adc_trim is half of the time), which now waits for adc_trim
to take the model's trim code and only check it.

Each bench in the run of edbd39e: its runs (corners and samples), the
whole-ADC frames they simulate, and the seconds of its runs summed (each
run's first to last file write, 8 runs at a time; the sum, 16,370 s, matches
the CPU time):

| bench | runs | whole-ADC frames | seconds |
|---|---|---|---|
| adc_trim | 12 | 55 (its runs print their count; two runs of the four DC codes among them) | 9476 |
| bit_cycle | 8 | 8 | 1379 |
| osr_carry | 4 | 12 (the third of each run to its MSB strobe) | 1300 |
| switch_stress | 4 | - (five switch blocks, 17.5 us) | 1224 |
| adc_dc | 1 | 4 | 707 |
| noise_table | 4 | - (.noise at 22 operating points) | 576 |
| cmp_offset_src | 4 | - (28 trials of 2.4 us with the op-amp) | 481 |
| cmp_offset | 8 | - (28 trials of 2.4 us) | 439 |
| switch_ron | 4 | - | 375 |
| integ_step | 4 | 8 (frame 0 to 22.75 us, frame 1 to its step-back) | 280 |
| cmp_delay | 4 | - | 78 |
| trim_steps, cmp_noise, opamp_ac, opamp_ug, bias_start | 28 | - | 55 |

The three layout configurations (DRC, LVS, extraction, layout rules, the
planted layout fault) take under two minutes together. The changes that
brought the schematic sign-off from about 280 to 201 CPU-minutes are in
docs/failures.md (whole ADC).

## Commands

    make            # the main job: builds the sequencer, runs one whole-ADC
                    # conversion bench (adc_dc) at typical and prints its codes
    .ci/run         # the tests: installs what they use, builds the layouts
                    # and netlists, runs the measurement tests and the whole
                    # sign-off (signoff run on each configuration in signoff/)

`make gds` writes the drawn blocks' GDS (build/gds/, with `$PYTHON_EXE`, the
Python with KLayout's module), `make netlists` their extracted netlists with
parallel fingers merged (build/netlists/), `make pngs` the layout pictures in
docs/. `make BENCH` runs one bench at typical (`CORNER=ss_m40C_1v08 make opamp_ac`
for another corner), `make test` the measurement tests, `make crossings` each
block's shortest bench at the crossings of the ranges (slow and cold; fast and
hot at 1.08 V; extra/crossings.toml), `make adc_osr` the sixteen frames of
MODE = 1 at typical (extra/osr16.toml, about 40 minutes on one thread). Those
two configurations are outside CI and sign nothing off.

The project needs the sign-off command `signoff` (installed on the machine,
not part of this repository), with ngspice (with d_cosim and Icarus's ivlng),
Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run`
judges every row of the specification (`signoff/adc.limits.toml`, locked) and
the project's own rows (`signoff/adc.toml` and `signoff/parts/`), and each
drawn block's DRC, LVS, extraction and layout rows (`signoff/layout_*.toml`,
kind analog); its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on `signoff/pending`.

## Documents

- `docs/datasheet.md`: pins, operating conditions, every row at every corner with its source and run, offset and gain, noise, power by block, what is unmet.
- `docs/review.md`: each finding of the design reviews, its test or run, its result.
- `docs/failures.md`: each design failure met, its cause and fix.
- `docs/crossings.md`: the blocks' shortest benches at the crossings of the ranges.
- `docs/noise.md`: the noise table, event by event (estimates from .noise).
- `docs/conversion.md`: one conversion on transistors, read from its waveforms against the slot table.
