* adc_conv: one conversion of the whole ADC at a DC input, for the command
* benches (adc_trim): the deck that includes this sets .param vin_v, mode_v
* and trim_code. VIN through 200 ohm. Writes conv.txt: EOC, DOUT, STROBE,
* VOP, VREFM, VREFN and node A, from which the code and the comparator's input at each
* strobe are read, and
* C1/C2 from node A at the first share (slot 2). Frame 0 runs from 12.25 us to 76.25 us.
VINS vin_s 0 {vin_v}
RIN vin_s vin 200
.include $ROOT/benches/adc_frame.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(strobe) v(xcore.vop) v(vrefm) v(vrefn) v(xcore.a)
tran 5n 77u 0 5n uic
wrdata conv.txt v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(strobe) v(xcore.vop) v(vrefm) v(vrefn) v(xcore.a)
.endc
