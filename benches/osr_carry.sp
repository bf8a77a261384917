osr_carry: the fraction of the residue carried on CF (MODE = 1, R18)
* Noise-shaped mode, VIN 5 mV above the top of the range (0.85 V): every
* frame gives 1023, so every slot keeps its bit, and the residue on CF grows
* by a few mV a frame. The post step reads VOP - VREFM at the MSB strobe of
* frames 1 to 3 (Vn) and at the ends of frames 1 and 2 (Rn, the residue left
* on CF), and prints (V3 - V2)/(R2 - R1), the fraction carried into the next
* conversion, whatever CF started with (tools/adcmeas/carry.py says why not
* (V3 - V2)/(V2 - V1)). The run stops 0.5 us after frame 3's MSB strobe
* (frames start at 12.25, 76.25 and 140.25 us, the MSB strobe is 21 h in),
* before its EOC.
.param vin_v = 0.855
.param mode_v = 1
.param trim_code = 8
VINS vin_s 0 {vin_v}
RIN vin_s vin 200
.include $ROOT/benches/adc_frame.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* pf and pr are kept for reading the sampling slots (phiF open while CF is carried)
save v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(strobe) v(xcore.vop) v(vrefm) v(pf) v(pr)
tran 5n 146u 0 5n uic
wrdata carry.txt v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(strobe) v(xcore.vop) v(vrefm) v(pf) v(pr)
.endc
.end
