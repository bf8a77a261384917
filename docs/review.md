# Review table

Each finding of the plan's design review (R1 to R11), of the second
review of the plan (S1 to S4), of the review of the first landing (R12 to
R18) and of this project's own runs (P1), the test or run that answers it,
and its result. A result names the run that made it; "open" items are also on
`signoff/pending`. Figures before the layout are from the schematic; with the
core drawn, the whole-converter figures come from the DAC, the switches and
the op-amp as extracted (README, Layout).

| finding | test or run | result |
|---|---|---|
| R1 op-amp offset added once per 0 bit | `bit_cycle` (kept and stepped-back cycle error, rows bit_cycle_keep, bit_cycle_step at every corner, and with 4 mismatch samples); `adc_trim` midscale width over 8 samples | see README results table (run: `signoff run signoff/adc.toml`) |
| R2 transmission gates off at mid-rail at ss_m40C_1v08 | `switch_ron` at every corner (rows ron_phi*), `integ_step` at every corner; crossings in docs/crossings.md | Ron rows met at every corner and crossing (see README results table); integ_step met at every corner once phi3 was widened (docs/failures.md) |
| R3 op-amp and comparator headroom at VREFM | `vth_l` (Vth against L at ss_m40C_1v08), `opamp_ac` tail_margin_mv (row opamp_tail_margin), `cmp_delay` at every corner (row cmp_delay) | see README results table |
| R4 noise budget at 4 pF | C1 = C2 = CF = 10 pF in analog/dac.spice; `cmp_noise` (estimate from .noise); `noise_table`: each sampling, reset and transfer event of a Nyquist conversion as a .noise of adc_core, and the input-referred total (row noise_total, project, max 110 uV, every corner; docs/noise.md) | bench built; the total misses at every corner (estimate from .noise, see README): open on signoff/pending |
| R5 switch charge depended on the decision | slot table in rtl/sar_seq.sv (phiF opens and phiR closes once a slot whatever the decision; CF held aside before phi2 opens); `bit_cycle` at ff_85C_1v32 | see README results table |
| R6 CF never cleared on under-range or after reset | reset sequence in rtl/sar_seq.sv (all phases open, one dead cycle, 20 clearing cycles, MODE stored as 0); the end-code rule of R6 was removed after S2; the logic bench (tests/logic/sar_seq_tb.sv, bench logic): overload at both ends in both modes, reset in mid-conversion with MODE high and a second reset during clearing, mode changes in mid-frame and in cycle 127 | logic bench met on the model at ideal values (failures 0, unknown_outputs 0; clean CI run of 7b96402); the transistor run of overload recovery is not built (signoff/pending) |
| R7 midscale DNL bench converted around the ideal transition | `adc_trim` moves VIN until a conversion gives 510 or 511 and fails otherwise; tests/test_adcmeas.py plants a 10 mV comparator offset (+/-) in a charge-level model of the conversion and checks that the search ends there. Where inputs under 0.5 LSB apart give 509 and 512 (codes 510 and 511 missing at that trim code, as at ff_85C_1v32 at code 8), the pair of trim codes moves away from that code (`pick_codes`; tests with widths of -1.7 to -2 LSB at one or more codes, and a pair that can't be found, which fails) | tests pass (`make test`) |
| R8 CI time | seconds per transistor conversion and the CI time recorded in README | one conversion about 140 s in the sign-off (227 MOS, 8 cores busy; 182 s with 248 MOS before); the whole CI passed in 26 min 21 s on a clean clone of 15a9fb9 (sign-off 1574 s, 201.0 CPU-minutes); see R14 |
| R9 one trim step left 0.33 LSB | `trim_steps`: C1/C2 at all 16 codes, rows trim_step_min, trim_step_max, trim_monotonic at every corner | see README results table |
| R10 three dead cycles per bit | slot table in rtl/sar_seq.sv; the phases of one whole-ADC frame on transistors read h by h against the slot table (docs/conversion.md); the logic bench checks every phase at every half-cycle against its own copy of the slot table, and the ten pairs of phases that must not overlap, at least half a cycle apart; planted fault logic_overlap (phiR closing over phi2's last half-cycle) | met on the model (failures 0, clean CI run of 7b96402); the planted fault fails logic_bench (4,663 failures in a run of a patched copy, stand-in model; the sign-off's fault check passed in the clean CI run of 7b96402) |
| R11 a held copy of VG is not a reset | C2 reset through the op-amp in unity gain (phiR, phi6, phi3 with phiF open) in rtl/sar_seq.sv; `opamp_ug` (row opamp_pm_unity, >= 45 deg with C2 as load); `bit_cycle` | see README results table |
| S1 midscale DNL bench blind to errors equal in every slot | `adc_trim` takes the width of code 511 from one conversion that gives 511: last strobe value less the MSB strobe value (tools/adcmeas/codes.py, width_511); test_width_sees_errors_equal_in_every_slot puts +30 uV after every strobe and reads 1.46 LSB, where final residues read 1.00 | fixed; test passes |
| S2 overload reset fires on valid inputs near the range ends in MODE = 1 | the automatic reset on four end codes is removed from rtl/sar_seq.sv; CF is cleared only by RST_N, on entering MODE = 1 and in every Nyquist sampling slot. A recovery run after a long overload needs the model | fixed in the logic; recovery bench open on signoff/pending; the logic bench's recovery case: 48 frames at 0.245 V and at 0.855 V in MODE = 1, back in range within 4 frames (a bound taken from the swing arithmetic, not a specification limit), met on the model at ideal values |
| S3 phi4's lifted gate exceeds 1.65 V at the start of a sample | phi4's gate is lifted from node A (its A side), not from VIN: G - A = k VDD whatever VIN (analog/switches.spice); `switch_stress` prints the peak gate-to-terminal voltage of every lifted device (row gate_stress, max 1.65 V, every corner; also at the crossings, docs/crossings.md) | fixed another way than suggested: 1.41 to 1.49 V at the four corners in the CI run of fa7c3bf (the bench steps at 1 ns since it stopped at ff_85C_1v32), 1.21 to 1.609 V at the four crossings |
| S4 power row leaves out the sequencer | adc_dc adds the sequencer's 20 uW budget to the measured analog power until the routed sequencer's power exists | measured, not yet in power_typical: the routed sequencer (bench flow, row sequencer_power): 13.76 uW at typical, 1.20 V, 2 MHz, activity of three frames on the routed netlist (signoff sim run of the flow bench); adc_dc still adds the 20 uW budget |
| R12 noise floor above both SNDR rows | `noise_table` prints `n_cf_uv` (charge put on CF: sampling, CF reset, C1, transfers, shares, step-backs, C2 resets) and `n_decision_uv` (op-amp at the strobe, and the comparator, now simulated in the same bench) beside the total; rows noise_cf (150 uV) and noise_decision (30 uV) at every corner, estimates from .noise; four attempts in scratch copies (docs/failures.md, noise): a 40 pF low-pass ahead of the comparator, the comparator's capacitors at 6 pF, Cc at 7.5 pF, and the first and third together | open: both rows and noise_total miss (best of the attempts 160.5 / 189.4 uV on CF and 38.6 / 43.9 uV at the decision, tt / ff_85C_1v32); on signoff/pending with the analysis |
| R13 charge per slot at 85 C | `bit_cycle` at every corner and with 4 mismatch samples, rows bit_cycle_keep, bit_cycle_step and their _mc rows now at 20 uV (architecture.md, Budgets); phiF made a T (P2), seven attempts at the T's dummies and F's leakage balance (docs/failures.md, layout); the cause at 85 C (the p+ junctions and lifted dummy gates on F, F's floating time) not changed further | step rows met; kept slots open at ss_85C_1v08 (34.3 uV) and ff_85C_1v32 (48.0 uV), and in one mismatch sample (23.8 uV) (clean CI run of edbd39e); on signoff/pending |
| R14 CI cost | 21 fewer MOS in the switches (227 in the converter); adc_trim: the first code's width from the strobes of its first conversion where that gives 384 to 509 (codes 510 and 511 found missing at once), the second code by the nominal slope, its DC codes in one four-frame run; xtrtol = 7 tried and dropped (stops); osr_carry in place of adc_osr, integ_step's second frame after a reset in mid-conversion, the comparator benches' 0.2 ns steps only after strobes (docs/failures.md, whole ADC); the trim searched on the model waits for the model | see README, "Time": the clean run's CPU-minutes and wall time, and each bench's conversions and seconds |
| R15 comparator threshold off at ff_85C_1v32 | `adc_dc` and `adc_trim` (corner runs) print fit_offset_lsb and fit_gain_err_pct; `cmp_offset_src`: cmp_offset's search with the op-amp (and its bias cell) holding VOP on INP as the integrator does at a strobe, and the 20 ohm reference on INN, searching the comparator's own input 10 ns before the strobe (row cmp_offset_src, 10 mV, every corner) | offset and gain printed (README); cmp_offset_src 0.84 mV at tt_27C_1v20 (`signoff sim`, schematic); every corner in the README results table |
| R16 style of headers | trimmed in analog/switches.spice and rtl/sar_seq.sv, the blocks touched in this change; the others when next touched | partly done |
| R17 code 512's width | `adc_trim` reads code 512's width at the trim code from one conversion that gives 512 or 513 (codes.width_512: MSB strobe less the last, T513 decided after the kept MSB and eight stepped-back slots) and prints w512_trimmed_lsb, dnl_mid_511_lsb, dnl_mid_512_lsb and dnl_mid_lsb, the worse of the two; tests/test_adcmeas.py plants 30 uV in every slot with C1/C2 set so that code 511 reads 1.00 LSB, and reads code 512 0.54 LSB wide (DNL 0.46), and tells e_k from e_s by swapping them | tests pass; transistor figures in the README results table |
| R18 residue-carry bench measures 0/0 | `osr_carry`: MODE = 1, VIN 5 mV above 0.85 V, three frames at every corner, row osr_carry (at least 0.98). The judged fraction is (V3 - V2)/(R2 - R1) with Rn the residue at the end of frame n, which assumes nothing of frame 1; R18's (V3 - V2)/(V2 - V1) is printed beside it (carry_frac_r18). `make adc_osr` keeps the sixteen-frame run outside CI | see README results table; `make adc_osr` at 9165fc1: mean step 0.625 LSB for a 0.5 LSB input step (0.25 to 0.75) |
| flow rows (flow_violations, flow_slack_slow, flow_slack_fast) | bench flow: the stock OpenROAD flow, routed, timed at the slow and fast Liberty each alone with a 5% derate | slack met (0.585 ns slow, 0.174 ns fast, both hold; signoff sim run); violations open: 12, all density and coverage (docs/failures.md, sequencer) |
| P1 the first share after reset is off (found by osr_carry) | frame 1 took 0.3 to 0.67 mV more off CF than frame 2: phi2's dummies, charged only while phi2 is closed, opened their first time from an unlifted gate. The first clearing cycle now closes phi2 (rtl/sar_seq.sv); osr_carry's d1_minus_d2_uv and carry_frac_r18 show it | fixed: D1 - D2 from +299 to -39.6 uV at tt_27C_1v20 (scratch run of this netlist, docs/failures.md); every corner in the README results table |
| P2 charge per slot on the drawn blocks (found by bit_cycle on the extracted netlists) | bit_cycle at tt_27C_1v20, scratch runs with one block extracted at a time: the DAC's first drawing coupled C1T into B and VG (71 fF) and A into F (18 fF): 510 / 1,148 uV; the switches' first drawing put 18.6 fF between F and VOP: 191.8 / 198.0 uV; after the T switch (f6ddde5) bit_cycle with the switches extracted at tt, ss_85C, ff_85C and 4 mismatch samples at tt, switch_ron and switch_stress at four corners (docs/failures.md, layout) | DAC redrawn (couplings under 1 fF); phiF made a T through a held node FM: F-VOP 0 fF extracted; clean CI run of edbd39e: keep / step 17.5 / 1.8 uV at tt, 8.7 / 15.7 at ss_m40C_1v08, 34.3 / 4.9 at ss_85C_1v08, 48.0 / 16.7 at ff_85C_1v32: bit_cycle_step met, bit_cycle_keep open at the 85 C corners (F's leakage while it floats); mismatch keep up to 23.8 (open), step up to 7.5 (met) |
| P3 the op-amp's cascode bias has a state of no current (found on the extracted op-amp at ss_m40C_1v08) | bit_cycle at ss_m40C_1v08 with each block extracted in turn; a unity-gain start-up of the op-amp and bias alone (docs/failures.md, layout); after the fix, the same start-up deck on the merged extraction at five corners, and integ_step, osr_carry, bit_cycle and opamp_ac at ss_m40C_1v08 (`signoff sim`, extracted blocks) | fixed (0c3fe9e): M8's gate from VBN through M10 and the diode M11; VOP settled by 3 us at every corner of the deck; integ_step 0.043 mV, osr_carry 0.9993, bit_cycle 54.1 / 64.8 uV (F-VOP, P2) at ss_m40C_1v08; in the clean CI run of edbd39e (with P2's T) every row at ss_m40C_1v08 has its figure: integrator_settling 0.031 mV, osr_carry 0.99975, codes_trimmed 0.43 LSB, bit_cycle 8.7 / 15.7 uV, bias_startup 1.84 us |
| P4 Magic's extraction of cmim top plates | trim_steps on the extracted DAC with and without the top plates' area capacitance to the substrate (scratch netlist) | tool: listed on signoff/pending (pex_cmim_top); the rows judge the netlist as extracted |
| P5 trim centre off on the drawn DAC (found by trim_steps on the extracted second drawing and adc_trim in the CI run of ab3e421) | trim_steps on the extracted DAC at four corners and with 8 mismatch samples at tt_27C_1v20 and ff_85C_1v32; `signoff run signoff/layout_dac.toml`; adc_trim at ff_85C_1v32 (`signoff sim`, extracted blocks) | fixed (e79b644: Cfix's cap 18.0 um, Ct 3.065 um): ratio_share_c8_pct -0.008 / -0.093 / -0.094 / +0.097% (was +0.90 / +0.82 / +0.82 / +1.00%), steps 0.092 to 0.111% with mismatch, monotonic; layout_dac SIGNOFF PASS; adc_trim at ff_85C_1v32 trims to code 2, codes_trimmed 0.31 LSB (signoff sim, old switches); clean CI run of edbd39e: trim codes 9 (tt), 11 (ss_m40C and ss_85C), 4 (ff), 9 or 10 in the eight samples; codes_trimmed 0.43 LSB, dnl_midscale 0.248 LSB |
| P6 switch_stress had no operating point at ss_m40C_1v08 with the extracted switches | switch_stress at ss_m40C_1v08, tt_27C_1v20, ff_85C_1v32 (`signoff sim`, extracted switches) with 1 Tohm from every node to ground | fixed in the bench (bf203e7): gate_stress 1.395 / 1.473 / 1.533 V (limit 1.65); the cause was not traced |
| P7 whole-converter run stopped by a time reversal in the co-simulation (bit_cycle, ss_m40C_1v08, after P3's fix) | the same run with d_cosim's delay at its default 1 ns (was 0.3 ns), reading ngspice's d_cosim source for the cause | ran to its end (bf203e7); a run that stops this way gives no figure and fails its row, so any recurrence shows in CI |
| P8 margins and trim code stated beyond their runs | opamp_ac share configuration; opamp_ac, opamp_ug with own switch Ron, ff_85C_1v32; 27 C code held at ss_85C_1v08 (scratch, outside CI) | below 60 and 45 deg; DNL above 0.5 LSB; documented as failing |
