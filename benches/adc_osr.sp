adc_osr: the residue carried on CF, on transistors (MODE = 1)
* Sixteen conversions in the noise-shaped mode: eight at 500.25 LSB above
* VREFN, then eight at 500.75 LSB (0.5 LSB higher). Nyquist mode can only
* move the mean code by 0 or 1 here; with the residue carried on CF the
* means differ by the 0.5 LSB step (within 1/8 LSB from the residues at the
* ends of each group). VIN moves 30 us into frame 7 with a 20 ns edge.
.param mode_v = 1
.param trim_code = 8
.param va = {0.25 + 500.25*0.6/1024}
.param vb = {0.25 + 500.75*0.6/1024}
VINS vin_s 0 pwl(0 {va} 490.25u {va} 490.27u {vb})
RIN vin_s vin 200
.include $ROOT/benches/adc_frame.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 5n 1037u 0 5n uic
wrdata codes.txt v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
