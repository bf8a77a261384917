# Noise table (finding R4)

Input-referred noise of one Nyquist conversion, event by event, at each
corner of `signoff/adc.limits.toml`. **Every figure here is an estimate from
.noise**: ngspice has no periodic noise analysis and its devices are silent
in transient, so each event is a small-signal `.noise` analysis of the
netlist of `adc_core` (switches, dac, opamp, bias and comparator as
transistors; since the core was drawn, the sign-off runs it with the DAC, the
switches and the op-amp extracted, and the tables below, which came before,
on the schematic) in the configuration of phases that holds just
before the switch that ends the event opens.

- Bench: `benches/noise_table.sp` (bench `noise_table`, row `noise_total` in
  `signoff/parts/noise.toml`, at most 110 uV: the architecture's budget,
  "Budgets, noise").
- Runs: `signoff sim signoff/adc.toml noise_table --corner CORNER -j 1`, run
  folders `build/h_nz/tt6`, `build/h_nz/ssc6`, `build/h_nz/ssh6`,
  `build/h_nz/ff6` (not committed). All four simulated the same netlist: the
  run folders' `cells.spice` have sha1 `1dc90be59fd892162415fc149b936dabf31d97ed`
  (the working tree on top of commit e733cfb, with analog/opamp.spice,
  analog/bias.spice and analog/switches.spice changed and not yet committed).
  A later change to a block changes these figures: rerun the bench.

**The two parts (R12).** The bench prints `n_cf_uv`, the noise of the charge
put on CF (every event but the strobe and the comparator: sampling, CF reset,
C1, transfers, shares, step-backs, nine C2 resets), and `n_decision_uv`, the
noise of a decision (the op-amp's live noise at the strobe and the
comparator), which moves a decision and leaves no charge on CF; rows
noise_cf (at most 150 uV) and noise_decision (at most 30 uV) at every corner
(signoff/parts/noise.toml). The comparator's part is now simulated in the
same bench: a second comparator, isolated on its own supply and reference,
in its integrating phase as bench cmp_noise takes it, input-referred and
weighted by sinc^2(pi f Tint) from 10 kHz, with Tint 14.1 ns (28.0 uV at
tt_27C_1v20, 31.9 uV at ff_85C_1v32, where 40 uV, cmp_noise's limit, was
typed in before). With the schematic (`signoff sim`, this netlist before the
layout): n_cf_uv 195.1 and 239.7 uV, n_decision_uv 78.4 and 89.4 uV at
tt_27C_1v20 and ff_85C_1v32; the attempts at both are in docs/failures.md
(noise). The sign-off's figures, on the extracted blocks, are in the README.

**Sign-off run.** The op-amp and switches changed after the runs tabled below
(second cut of the op-amp: Cc 5 pF; phi3 4u). The whole sign-off run of commit
0a661d4 (CI, schematic, estimates from .noise) gives, per event in uV:

| event | tt_27C_1v20 | ss_m40C_1v08 | ss_85C_1v08 | ff_85C_1v32 |
|---|---|---|---|---|
| sample (worst VIN) | 32.4 | 25.1 | 31.6 | 39.7 |
| cfreset | 24.1 | 19.4 | 24.7 | 28.1 |
| transfer | 43.8 | 32.7 | 41.6 | 53.1 |
| stepback | 43.2 | 33.0 | 41.2 | 52.0 |
| c2reset | 47.6 | 34.4 | 43.3 | 59.2 |
| share | 35.3 | 26.2 | 33.4 | 43.3 |
| op-amp at the strobe | 73.2 | 63.1 | 76.9 | 83.5 |
| **n_total_uv** | **212.2** | **162.5** | **201.3** | **257.0** |

The tables below are of the earlier netlist and show how each event is taken.

## How each event is taken

| event | switch that ends it | closed before it | quantity frozen |
|---|---|---|---|
| sample | phi6 opens at h12 of the sampling slot | phi4 phi1 phi6 phiR phiF | V(A) - V(B) across C2, at VIN 0.25, 0.55, 0.85 V (largest counted) |
| c1 | phi1 opens at h13 | phi4 phi1 phiR phiF | V(C1T) - V(VREFN) |
| cfreset | phiR opens at h14 | phiR phiF | V(VG) - V(F) across CF |
| transfer | phiF opens at h6 of a kept MSB | phiM phi6 phiF (integrator) | V(F) - V(VG) |
| stepback | phiF opens at h14 of a 0 bit | phi3 phi6 phiF (integrator) | V(F) - V(VG) |
| c2reset | phi3 opens at h20 | phiR phi6 phi3 (unity gain, phiF open) | V(A) - V(B) across C2 |
| share | phiF opens at h6 of a kept bit | phi2 phi6 phiF (A-C1T floating) | V(F) - V(VG) |
| strobe | the comparator decides at h5 | as transfer (MSB) or share (bits) | VOP - VREFM, weighted by sinc^2(pi f Tint), Tint = 14.1 ns |
| cmp | | | 40 uV, the limit of row cmp_noise, typed in (cmp_noise's own .noise runs) |

With C1 = C2 = CF each event reaches VOP, in input units, with a charge gain
of 1. Each integral runs from 1 kHz to 10 GHz; the bench prints the density
at 10 GHz, the share a tail beyond would add (under 0.8% at every corner
run) and the share below 100 kHz (flicker noise and the keepers' corner: under 6%
of every event's power at every corner run).

The operating point: phases static (0 or VDD through 50 ohm), a transient op
from a uic start (ngspice runs it with every source at its DC value, so it
can't replay the sequence). The lifted gates of the closed switches are held
through 1 Mohm at LS + 0.70*VDD (a static op can't hold a bootstrap's
charge). Nodes that no closed switch drives get noiseless 1e7 ohm keepers at
the level the sequence leaves there (A and C1T 0.40 V, B at VREFM, VG to F
across CF): their corner, 0.8-1.6 kHz, is at the start of the band, so the
random walk of a node with no DC path (the input pair's gate leakage
integrating on VG) stays out. Where such a node sits in the loop
(integrator phases, F held aside) every source is ramped over the first
5 us of a 20 us op, so the op-amp never rails; at tt_27C_1v20 a 500 us op
that let the keepers settle gave transfer and share within 1.3% and 2.7% of
the ramped op's figures (scratch runs, earlier netlist), and stopped, timestep
too small, at 85 C.

An event whose operating point or analysis fails ends the run with an error
and prints no figure; a tail over 5% or an rppd resistor whose .noise differs
from a plain resistor's by over 5% fails it too (the kit's cmim has 55 mohm in
series: a white floor of about 0.01 nV/rtHz on C2's and CF's terminal
voltages, noise of no stored charge, that the 5% allows).

## Count of one conversion

| event | count | tt_27C_1v20 | ss_m40C_1v08 | ss_85C_1v08 | ff_85C_1v32 |
|---|---|---|---|---|---|
| sample (VIN 0.25 / 0.55 / 0.85 V) | 1 | 32.6 / 31.8 / 33.2 | 24.1 / 23.1 / 25.6 | 30.8 / 30.1 / 32.3 | 40.3 / 39.5 / 40.7 |
| cfreset | 1 | 22.9 | 18.6 | 23.6 | 26.6 |
| c1 | 1/3 | 21.0 | 17.4 | 22.2 | 24.5 |
| transfer (kept MSB) | 1/2 | 43.6 | 32.8 | 41.8 | 52.7 |
| stepback (0 bit, MSB and bits 2..10) | 1/2 + 9 x 1/2 | 35.4 | 26.8 | 33.7 | 42.9 |
| c2reset (used by bits 2..10) | 9 | 36.9 | 27.0 | 34.0 | 45.1 |
| share (kept bit 2..10) | 9 x 1/2 | 34.3 | 25.6 | 32.8 | 41.8 |
| sum of the thermal events, in kT/C(10 pF) units | 21.33 events | 64.0 | 45.7 | 47.7 | 79.5 |
| op-amp at the strobe (MSB / bit 2), the larger counted once | 1 | 74.0 / 71.3 | 62.8 / 63.1 | 78.1 / 77.4 | 84.6 / 79.8 |
| comparator (typed in) | 1 | 40 | 40 | 40 | 40 |
| **total, input-referred rms** | | **183.4** | **142.5** | **176.9** | **219.3** |
| SNR with 0.289 LSB of quantisation, -3 dBFS | | 55.6 dB | 56.6 dB | 55.7 dB | 54.7 dB |
| kT/C of 10 pF (bench reference, 1 pF RC / sqrt(10)) | | 20.37 | 17.95 | 22.25 | 22.25 |

Figures in uV rms, estimates from .noise, schematic. Total = sqrt(sum of
count x figure^2 + strobe^2 + comparator^2). **Row noise_total (at most
110 uV) is missed at every corner run.**

## Against hand numbers

- kT/C of 10 pF: 20.36 uV at 27 C, 17.94 uV at -40 C, 22.24 uV at 85 C (C at
  its nominal value; the cap corners move it by up to 5%). The bench's
  reference RC reads 20.37 and 22.25 uV: the integrals and the temperature
  are right.
- Expected count: 21.33 kT/C events a conversion (sample 1, CF reset 1, C1
  1/3, MSB slot 1, and 2 for each of bits 2 to 10: the C2 reset and the
  share or step back). The architecture's budget counts about 17 (1.6 a
  bit). With kT/C alone the hand totals are 94 uV at 27 C and 103 uV at
  85 C for 21.33 events (92 uV at 85 C for 17), before the op-amp at the
  strobe and the comparator: the budget's 110 uV has no room for the
  count the bench uses.
- c1 (21.0 uV at tt) is kT/C of C1 through phi1 and agrees with the hand
  number: no op-amp in its path.
- sample and c2reset (33 and 37 uV at tt) hold B at VG through the op-amp in
  unity gain: its noise adds about 26 uV to kT/C of C2.
- transfer, stepback and share (34 to 44 uV at tt): in the integrator the
  op-amp's input noise appears across CF with gain C2/CF = 1 over the loop's
  bandwidth, on top of the switches' kT/C.
- cfreset (22.9 uV at tt) is close to kT/C of CF: both plates follow VOP.
- The op-amp's live noise at the strobe (74 uV at tt) is 1.6 times the
  budget's 46 uV (2kT/(beta Cc) with Cc = 9 pF, beta = 0.45). A scratch run
  of the MSB strobe at tt_27C_1v20 on an earlier netlist (before the op-amp
  and bias changes in this run's netlist) listed, over the whole band and
  unweighted, the op-amp's PMOS loads M3 M4 and input pair M1 M2 first, then
  the bias (MP1, MP2, MN1, R1: VBN reaches VOP through M7's gate and the
  tail), then the phi6, phiM and phiF switches. It was not repeated on this
  netlist.
- In kT/C(10 pF) units the thermal events sum to 46 to 80 (64 at tt)
  against a count of 21.33: the op-amp's noise, entering every event
  through VG, doubles to quadruples the thermal variance.
- Flicker: under 6% of each event's power lies below 100 kHz, so the
  correlated double sampling that the unity-gain C2 reset gives the op-amp's
  low-frequency noise (which .noise can't see) would not change the totals
  by more than that.

## Not done

- The per-device breakdown on this netlist and of the sinc-weighted band.
- MODE = 1 (the architecture's 78 dB): not estimated.
- The model does not take these figures yet (the model is not built).
