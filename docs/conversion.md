# One conversion on transistors, read from its waveforms

What was run: a copy of the `bit_cycle` deck (whole ADC, schematic of the
five blocks at `b6bf5ff` with phi3's dummy at 1.8u as now in
`analog/switches.spice`, the sequencer RTL through d_cosim) at tt_27C_1v20,
VIN at the centre of code 682, Nyquist mode, trim code 8, 5 ns maximum step,
saving the eight phase pins, STROBE, the comparator's Q, nodes A, B, C1T, VG,
F and VOP, DOUT and EOC. The table below was read from that record at the
end of each half-cycle h (250 ns) of frame 0 (12.25 us to 76.25 us); the
record itself is not committed. The reading was done by a short script of
interpolation outside the repository; nothing here gates CI.

## Phases against the slot table

Every phase pin swings 0 to 1.20 V. The phases held in each h match the slot
table of the architecture ("Sequence") and of `rtl/sar_seq.sv`:

- Sampling slot: h0 phi6 and phiF (from the last slot); h1 to h11 phi1, phi4,
  phi6, phiR, phiF (A at VIN = 649.9 mV, VG = VOP = F = 550.4 mV, CF
  cleared); h12 phi6 opens (the sampling instant); h13 phi1 and phi4 open;
  h14 phiR opens; phiF stays closed (Nyquist mode).
- MSB slot (kept, Q = 1 at the strobe in h5): h0 to h5 phiM, phi6, phiF; A
  at 550.0 mV (VREFM), VOP = F = 649.8 mV = VIN - VREFM + VG; h6 phiF opens;
  h7 phiM opens; h8 phiR closes; h16 to h19 phi3 (A to 250.0 mV, C2 reset
  in unity gain); h20 phi3 opens; h21 phiR opens; h22 phiF closes.
- Bit 2 (stepped back, Q = 0): h0 to h5 phi2, phi6, phiF (A and C1T share at
  399.9 mV, VOP 499.9 mV); h6 phi2 opens; h8 to h19 phi3 (the step back: VOP
  returns to 649.8 mV); h14 phiF opens; h15 phiR closes; h20 phi3 opens; h21
  phiR opens; h22 phiF closes.
- Bits 3 to 10 alternate kept and stepped back in the same pattern; the
  share levels of A are 324.9, 287.4, 268.7, 259.3, 254.6, 252.3, 251.1 and
  250.6 mV: each half of the last above VREFN (the serial DAC's halving).
- EOC rises at 75.753 us (cycle 127); DOUT = 1010101001 = 681. The input sits
  at the centre of 682; the 1 LSB is the offset of the comparator and the
  op-amp (VG holds 550.5 mV, the comparator decides about 1 mV above VREFM),
  which the fit of adc_dc removes.

## What the nodes do between the phases

- VG stays at 550.4 to 550.5 mV through the frame: the op-amp's own virtual
  ground, to which C2 is reset in every slot (R1, R11).
- In h7 of each kept slot (phiF open, phiM or phi2 opening, phiR not yet
  closed) the op-amp is open loop for one h and VOP swings up to 948 mV in
  the MSB slot; it returns when phiR closes at h8. The slot table allows this:
  CF's output plate is held aside and C2's island floats, so neither keeps
  the excursion.
- In h21 of every slot (phiR open, phiF not yet closed) VOP drifts 1.5 to 3
  mV above VG, the floating h the architecture names; phiF's closing at h22
  restores VOP = F.
- After the sample (h13 to h15) A drifts from 649.9 to 617 mV: A and B float
  together (phi6 and phi4 open), so the charge across C2 is kept; A is
  driven again by phiM at the MSB slot's h0.
- The comparator's Q takes its new value within the strobe's h5 (read 200 ns into it)
  and holds it until the next strobe.

## Reset and the first frame with phi2 in the clearing cycles

Read from a copy of the bit_cycle deck at tt_27C_1v20 (VIN at the centre of
code 682, schematic of the switches' third cut and the sequencer with the
phi2 clearing half-cycle; the deck saved the phases, A, C1T, VG, VOP, F and
phi2's dummy gate xsw.e_2 over the first 24 us; not a committed bench):

- RST_N rises at 1.001 us. At 2.253 us phi2, phi3, phi6, phiR and phiF close
  (phi1 open): A and C1T go to VREFN (0.250 V), VG = VOP = F = 0.5501 V.
  phi2 opens at 2.503 us and phi1 closes at 2.753 us, one h later; C1T is at
  0.5499 V by 3.0 us.
- xsw.e_2, the lifted gate of phi2's dummies, is at 0 V while phi2 is closed
  and at 1.379 V from 2.7 us (1.38 to 1.42 V through frame 0): their
  bootstrap is charged before the first share. Without the clearing
  half-cycle it sat at 0.96 to 1.12 V until phi2 first closed in slot 2.
- Frame 0 starts at 12.253 us: phi1, phi3 and phiR open; phi4, phi1 and phiR
  close at 12.503 us (h1); phi6 opens at 15.253 us (h12, the sampling
  instant), phi4 and phi1 at 15.503 us (h13), phiR at 15.753 us (h14); phiF
  stays closed (MODE = 0 clears CF). A reads 0.6499 V (VIN) at 13.2 us.
- MSB slot: phiM 16.253 to 18.003 us, strobe at 17.502 us with VOP - VREFM =
  +99.3 mV (VIN - VREFM = 99.9 mV), Q = 1; phiF opens at 17.753 us (h6) and
  closes at 21.753 us (h22); phiR 18.253 to 21.503 us, phi3 20.253 to 21.253
  us: during the C2 reset VOP = VG = 0.5505 V while F holds 0.6498 V, and VOP
  returns to F when phiF closes. phi2's first share starts at 22.253 us, and
  Q falls at 23.519 us (bit 2 of code 682 is 0).
