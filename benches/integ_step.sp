integ_step: integrator settling of 300 mV steps through the real switches
* Frame 0 at VIN = 0.85 V: the MSB transfer (phiM, A from VIN to VREFM)
* steps VOP up by 0.30 V. Frame 1 at VIN = 0.25 V: the MSB transfer steps it
* down by 0.30 V, and the MSB step-back (phi3, A from VREFM to VREFN) up by
* 0.30 V. The post step prints the worst distance from the settled value
* 200 ns after each phase edge (settled value: just before the strobe for
* the transfers, just before phiF opens at h14 for the step-back).
.param mode_v = 0
.param trim_code = 8
VINS vin_s 0 pwl(0 0.85 46.25u 0.85 46.27u 0.25)
RIN vin_s vin 200
.include $ROOT/benches/adc_frame.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pm) v(p3) v(pf) v(strobe) v(xcore.vop)
tran 2n 84u 0 5n uic
wrdata step.txt v(pm) v(p3) v(pf) v(strobe) v(xcore.vop)
.endc
.end
