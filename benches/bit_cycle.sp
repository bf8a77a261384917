bit_cycle: charge error of kept and stepped-back bit cycles (R1, R5)
* One conversion at the centre of code 682 (1010101010), so that kept and
* stepped-back slots alternate, Nyquist mode, nominal trim. The post step
* reads VOP at each slot's start, strobe and end: a kept bit must leave CF
* as its strobe saw it, a stepped-back bit as its slot found it.
.param vin_v = {0.25 + 682.5*0.6/1024}
.param mode_v = 0
.param trim_code = 8
VINS vin_s 0 {vin_v}
RIN vin_s vin 200
.include $ROOT/benches/adc_frame.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(strobe) v(xcore.vop)
tran 5n 77u 0 5n uic
wrdata cycle.txt v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(strobe) v(xcore.vop)
.endc
.end
