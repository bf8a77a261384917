integ_step: integrator settling of 300 mV steps through the real switches
* Frame 0 at VIN = 0.85 V: the MSB transfer (phiM, A from VIN to VREFM) steps VOP up by 0.30 V. RST_N then
* falls at 22.75 us (in slot 2 of frame 0; a reset in mid-conversion, as the sequencer allows) and rises again at
* 23.002 us, so that frame 1 starts at 34.25 us after the 20 clearing cycles instead of running the rest of
* frame 0 (half the transient). Frame 1 at VIN = 0.25 V: the MSB transfer steps VOP down by 0.30 V, and the
* MSB step-back (phi3, A from VREFM to VREFN) up by 0.30 V. The post step prints the worst distance from the
* settled value 200 ns after each phase edge (settled value: just before the strobe for the transfers, just
* before phiF opens at h14 for the step-back).
.param mode_v = 0
.param trim_code = 8
.csparam vdd_cs = {vdd}
VINS vin_s 0 pwl(0 0.85 24u 0.85 24.02u 0.25)
RIN vin_s vin 200
.include $ROOT/benches/adc_frame.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the reset source of adc_frame.inc, with the second reset pulse (2 ns edges, as the first release)
alter @vrsts[pwl] = [ 0 0 1u 0 1.002u $&vdd_cs 22.75u $&vdd_cs 22.752u 0 23u 0 23.002u $&vdd_cs ]
save v(pm) v(p3) v(pf) v(strobe) v(rst_n) v(xcore.vop)
tran 2n 42u 0 5n uic
wrdata step.txt v(pm) v(p3) v(pf) v(strobe) v(rst_n) v(xcore.vop)
.endc
.end
