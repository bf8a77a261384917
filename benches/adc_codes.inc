* adc_codes: four conversions at the centres of codes 64, 320, 703 and 960, Nyquist mode, for adc_dc (at the nominal
* trim code) and the corner runs of adc_trim (at the code that the trim picks); the deck that includes this sets
* .param trim_code and .csparam seq_uw. VIN comes through 200 ohm and moves 30 us into each frame (after its
* sampling instant at 15.25 us + 64 us * n) with 20 ns edges; frame n starts at 12.25 us + 64 us * n. Writes
* codes.txt (EOC and DOUT) and prints the supply power over the four frames.
.param mode_v = 0
.param lsb = {0.6/1024}
.param v1 = {0.25 + 64.5*lsb}
.param v2 = {0.25 + 320.5*lsb}
.param v3 = {0.25 + 703.5*lsb}
.param v4 = {0.25 + 960.5*lsb}
VINS vin_s 0 pwl(0 {v1} 42.25u {v1} 42.27u {v2} 106.25u {v2} 106.27u {v3}
+ 170.25u {v3} 170.27u {v4})
RIN vin_s vin 200
.include $ROOT/benches/adc_frame.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vsup) i(vsup)
tran 5n 270u 0 5n uic
wrdata codes.txt v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
let psup = -v(vsup)*i(vsup)
meas tran pavg avg psup from=12.25u to=268.25u
let p_an = pavg*1e6
echo "power_analog_uw = $&p_an"
let p_all = p_an + seq_uw
echo "power_uw = $&p_all"
.endc
