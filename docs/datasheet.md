# laith-residue: datasheet

A 10-bit successive-approximation ADC hard macro for the instrumentation input
of an IHP SG13G2 microcontroller. A two-capacitor serial DAC (C1 = C2 = CF =
10 pF) with a holding op-amp in integrator configuration resolves one bit a
slot; in the noise-shaped mode (MODE = 1) the residue left on CF is carried
into the next conversion, which shapes it by (1 - z^-1). One conversion is
128 cycles of a 2 MHz clock (15.6 kS/s).

Sources. Every figure names its run and whether it comes from the model, the
schematic or an extracted layout. Unless named otherwise, figures are from
the clean CI run of commit edbd39e (`.ci/run` on a clean clone,
`signoff run signoff/adc.toml`): the DAC, the switches and the op-amp
**extracted** from their layouts (capacitance only), the bias cell and the
comparator as **schematics**, the sequencer RTL (rtl/sar_seq.sv) through
d_cosim. Noise figures are **estimates from .noise**: ngspice has no periodic
noise analysis and its devices are silent in transient. Figures marked
**model** come from the real-number model (model/sar_adc.sv, bench model) in
the clean CI run of 7b96402, with its parameters from that run's block
benches at each corner; the model has no charge per slot, op-amp offset or
switch charge yet (signoff/pending, model).

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | |
| VIN | in | 0.25 to 0.85 V | input, sampled on C2 |
| VREFM, VREFN | in | 0.55 V, 0.25 V | reference (bench source through 20 ohm in the benches) |
| CLK | in | 2 MHz | |
| RST_N | in | logic | asynchronous assert, synchronous release; clears C2 and CF for 20 cycles |
| MODE | in | logic | 0 Nyquist, 1 noise-shaped; sampled at cycle 0 of each frame |
| TRIM[3:0] | in | logic | C1/C2 trim, 16 codes of about 0.1% |
| DOUT[9:0], EOC | out | logic | code and a one-cycle end of conversion, at cycle 127 |

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| input span | 0.25 to 0.85 V (0.6 V, 1 LSB = 0.586 mV) |
| clock | 2 MHz, 128 cycles a conversion |
| corners in the sign-off | tt_27C_1v20, ss_m40C_1v08, ss_85C_1v08, ff_85C_1v32 (MOS, resistor and capacitor corners together); crossings outside CI in docs/crossings.md |

## Figures at each corner

Clean CI run of edbd39e; transistors (DAC, switches, op-amp extracted; bias
and comparator schematic). Mismatch figures are over fixed-seed samples at
tt_27C_1v20.

| row | limit | tt_27C_1v20 | ss_m40C_1v08 | ss_85C_1v08 | ff_85C_1v32 | status |
|---|---|---|---|---|---|---|
| codes_typical, four DC codes at trim code 8, offset and gain removed (LSB) | <= 2 | 0.24 | | | | met |
| codes_trimmed, four DC codes at the trim code (LSB) | <= 2 | 0.43 | 0.43 | 0.43 | 0.24 | met |
| trim code picked (adc_trim) | | 9 | 11 | 11 | 4 | |
| dnl_midscale, worse of codes 511 and 512 after trim (LSB), 8 samples | <= 0.5 | 0.065 to 0.248 | | | | met |
| code 511 before trim, 8 samples (LSB, stretch) | | 0.40 to 0.94 | | | | printed |
| opamp_gain (dB) | >= 66 at ss_m40C_1v08 | 77.0 | 80.4 | 74.0 | 72.8 | met |
| opamp_pm as integrator, MSB transfer, switches as 400 ohm (deg) | >= 60 | 80.8 | 83.8 | 82.7 | 76.3 | met |
| opamp_gbw (MHz) | >= 15 | 25.0 | 18.9 | 20.1 | 30.8 | met |
| opamp_pm_unity, into C2, phiR as 2 kohm (deg) | >= 45 | 54.1 | 55.2 | 55.2 | 51.3 | met |
| op-amp and bias current (uA) | <= 172 | 113.9 | 69.9 | 118.9 | 167.2 | met |
| integrator_settling, 300 mV step, 200 ns (mV) | <= 0.29 | 0.011 | 0.031 | 0.012 | 0.028 | met |
| bias_startup (us) | <= 10 | 0.38 | 1.84 | 0.52 | 1.80 | met |
| osr_carry, carried fraction (MODE = 1) | >= 0.98 | 0.99962 | 0.99975 | 0.99955 | 0.99919 | met |
| bit_cycle_keep, charge per kept slot (uV) | <= 20 | 17.5 | 8.7 | **34.3** | **48.0** | unmet |
| bit_cycle_step, charge per stepped-back slot (uV) | <= 20 | 1.8 | 15.7 | 4.9 | 16.7 | met |
| bit_cycle with mismatch, 4 samples, keep / step (uV) | <= 20 | **14.7 to 23.8** / 2.6 to 7.5 | | | | keep unmet |
| cmp_delay (ns) | <= 50 | 21.9 | 33.0 | 35.9 | 16.6 | met |
| cmp_noise, estimate from .noise (uV rms) | <= 40 | 24.3 | 17.6 | 25.9 | 32.0 | met |
| cmp_offset, 8 samples (mV) | <= 10 | 0.33 to 5.09 | | | | met |
| cmp_offset_src, with the op-amp and the reference as sources (mV) | <= 10 | 0.84 | 0.47 | 0.41 | 1.55 | met |
| trim steps (% of C1) | 0.08 to 0.12 | 0.0925 to 0.1093 | 0.0925 to 0.1086 | 0.0926 to 0.1087 | 0.0924 to 0.1101 | met, monotonic |
| trim steps, 8 samples (%) | 0.08 to 0.12 | 0.0922 to 0.1106 | | | | met, monotonic |
| gate_stress, lifted gates (V) | <= 1.65 | 1.473 | 1.396 | 1.394 | 1.533 | met |
| Ron phiM / phi2 / phi6 / phiF (ohm) | <= 400 | 159 / 201 / 201 / 195 | 245 / 339 / 346 / 334 | 243 / 319 / 320 / 303 | 143 / 179 / 164 / 146 | met |
| Ron phiR (ohm) | <= 2,000 | 810 | 1,815 | 1,451 | 587 | met |
| Ron phi3 / phi1 / phi4 (ohm) | <= 10k / 20k / 20k | 257 / 3,820 / 3,284 | 453 / 7,859 / 12,280 | 442 / 6,687 / 6,622 | 213 / 3,023 / 1,742 | met |
| noise_total, input-referred, one conversion, estimate from .noise (uV rms) | <= 110 | **207.7** | **167.8** | **201.1** | **251.4** | unmet |
| noise_cf, charge put on CF, estimate from .noise (uV rms) | <= 150 | **191.5** | 142.7 | **179.4** | **235.0** | unmet |
| noise_decision, op-amp at the strobe and comparator, estimate from .noise (uV rms) | <= 30 | **80.5** | **88.2** | **90.9** | **89.4** | unmet |
| power_typical (uW) | <= 300 | 160.1 | | | | met |
| SNDR at Nyquist rate, -3 dBFS, **model** (dB) | >= 56 | **54.9** | 56.1 | **55.2** | **53.8** | unmet |
| SNDR at OSR 32, 244 Hz band, MODE = 1, **model** (dB) | >= 72 | 72.7 | 75.2 | 73.1 | **71.0** | unmet at ff |
| SNDR at OSR 32, stretch, **model** (dB) | >= 78 | 72.7 | 75.2 | 73.1 | 71.0 | stretch, printed |
| DNL over all codes, static, **model** (LSB) | stretch <= 0.3 | 0.063 | 0.063 | 0.063 | 0.063 | stretch, printed |
| trim code the model picks (bench model) | | 8 | 9 | 9 | 7 | |

In the share configuration (phi2), with the switches' own resistance, the
margin at ff_85C_1v32 is below 60 degrees (failing). With phiR's own
resistance the unity-gain margin at ff_85C_1v32 is below 45 degrees (failing).

## Offset and gain

Four DC inputs (64, 320, 703 and 960 LSB above VREFN), a straight line fitted
through the codes (review R15; same run). The trim code is found at the
supply and temperature of use, and the midscale DNL row holds at the code
found at each corner. A code found at 27 C and 1.2 V and held at 85 C leaves
the midscale DNL above 0.5 LSB (failing).

| where | trim code | offset (LSB) | gain error (%) |
|---|---|---|---|
| adc_dc, tt_27C_1v20 | 8 | -2.19 | +0.13 |
| adc_trim, tt_27C_1v20 | 9 | -2.23 | +0.09 |
| adc_trim, ss_m40C_1v08 | 11 | -1.23 | +0.09 |
| adc_trim, ss_85C_1v08 | 11 | -0.23 | +0.09 |
| adc_trim, ff_85C_1v32 | 4 | -4.19 | +0.13 |

## Noise of one conversion, event by event

Estimates from .noise (noise_table; ngspice has no periodic noise analysis),
tt_27C_1v20, same run; input-referred uV rms, each event's charge gain to VOP
being 1. How each event is set up is in benches/noise_table.sp and
docs/noise.md.

| event | uV rms |
|---|---|
| sampling on C2 (worst of VIN 0.25, 0.55, 0.85 V) | 32.5 |
| CF reset | 22.5 |
| C1 (weighted 1/3 over the bits) | 20.8 |
| MSB transfer | 42.1 |
| step-back | 42.6 |
| C2 reset | 46.7 |
| share | 34.7 |
| n_cf_uv, all charge put on CF | 191.5 |
| op-amp at the strobe (comparator's integration window) | 75.4 |
| comparator | 28.0 |
| n_decision_uv | 80.5 |
| n_total_uv | 207.7 |

## Power by block

Typical, tt_27C_1v20, 1.20 V, same run:

| block | figure |
|---|---|
| op-amp with the bias cell (opamp_ac idd_ua) | 113.9 uA, 136.7 uW |
| comparator at its strobe rate (cmp_delay power_uw) | 1.43 uW |
| analog supply of the whole converter in conversion (adc_dc power_analog_uw) | 140.1 uW |
| sequencer: the budget that power_typical adds | 20 uW |
| power_typical | 160.1 uW |
| routed sequencer (bench flow, typical Liberty, 1.20 V, 2 MHz, activity of three frames; CI run of 7b96402), not yet in power_typical | 13.8 uW |

## Layout

| block | picture | size |
|---|---|---|
| DAC | docs/layout_dac.png | 406.5 x 297.3 um |
| switches | docs/layout_switches.png | 18,843 um2 |
| op-amp | docs/layout_opamp.png | 191.3 x 67.5 um |

DRC clean and LVS matched for each (the layout configurations in the same
run ended SIGNOFF PASS); README, "Layout".

## Sequencer

Clean CI run of 7b96402. The self-checking bench around the model (bench
logic) prints failures 0 and unknown outputs after reset 0. Through the stock
OpenROAD flow the sequencer routes in a 181 x 181 um block with no routing or
antenna violation; worst slack 0.585 ns at the slow corner and 0.174 ns at
the fast, both hold, with a 5% derate; 12 violations of the kit's density
and coverage rules are open.

## Not met, and why

- Charge per kept slot at 85 C (bit_cycle_keep 34.3 and 48.0 uV at the two
  85 C corners, 23.8 uV in one mismatch sample): F's junction leakage and the
  lifted dummies' gate tunnelling charge F while it floats (docs/failures.md,
  layout; seven recorded attempts).
- Noise (all three noise rows): the op-amp's noise sampled in the C2 resets,
  shares and at the strobe; out of reach within the power budget by the
  architecture's arithmetic, four recorded attempts (docs/failures.md, noise).
- SNDR on the model (54.9 dB at typical against 56; 71.0 dB at OSR 32 at
  ff_85C_1v32 against 72): the noise that feeds the model, above R12's
  budget (the noise rows above).
- The sequencer's density and coverage rules on the routed block (12).
- Not built yet: the model's agreement with the transistors printed by
  adc_trim (agree_lsb), the trim checked on transistors at the model's code,
  the charge per slot in the model, the circuit fault that moves a model
  figure, the transistor run of overload recovery.
- Crossings outside CI (docs/crossings.md): switch Ron at slow MOS with fast
  passives at 1.08 V and -40 C, and bit_cycle at three crossings.
- The whole list, with figures: signoff/pending.

## Plots not drawn yet

The model's spectra in both modes, DNL and INL over all codes and the trim
codes per corner and seed as plots: not drawn yet; the figures are in the
table above.
