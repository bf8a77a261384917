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

RESULTS_TABLE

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
