* bias_start: start-up of the bias reference from a 0 V supply, loaded by the op-amp it biases
* VDD ramps from 0 V to {vdd} in 1 us (from 1 us to 2 us) through 10 ohm; the bias cell's supply
* current is read through a 0 V source. Prints ibias_ua (final current, mean of 25-30 us) and
* settle_us (time from the end of the ramp until the current stays within 5% of the final one).
.param tr=1u td=1u
VDDS vdds 0 pwl(0 0 {td} 0 {td+tr} {vdd})
RDDS vdds vdd 10
VMB vdd vddb 0
VRM vrm0 0 0.55
RRM vrm0 vrefm 100
XB vbn vddb 0 bias
* next stage: the op-amp in unity gain (phiR, 2 kohm) with C2 as load, as in opamp_ug.
XOP vrefm vg vop vbn vdd 0 opamp
RPHR vop vg 2k
XC2 vg 0 cap_cmim w=20.41u l=20.41u m=16
.control
set num_threads=1
tran 10n 30u
let ib = i(vmb)
meas tran ifin avg ib from=25u to=30u
if ifin < 0.5e-6
  echo "error: bias current stays below 0.5 uA: the reference did not start"
  quit 1
end
let bad = abs(ib - ifin) gt 0.05*ifin
let tbad = time*bad
let tlast = vecmax(tbad)
let tend = 2e-6
* a current already inside 5% at the end of the ramp counts as 0 us.
let st = (tlast - tend)*1e6
if st < 0
  let st = 0
end
let ibu = ifin*1e6
let tlu = tlast*1e6
echo "t_last_out_us = $&tlu"
echo "settle_us = $&st"
echo "ibias_ua = $&ibu"
.endc
.end
