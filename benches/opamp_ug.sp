* opamp_ug: op-amp in unity gain (phiR closed, VOP to VG) with C2 = 10 pF as load; Tian's loop gain
* The C2 reset of architecture.md: phiR VOP-VG (Ron budget 2 kohm), phi6 B-VG (400 ohm), C2 from B to
* node A, A held at VREFN; phiF open, so CF's output plate floats and CF does not load VOP.
* Prints pm_ug_deg (phase margin of the unity-gain loop) and ug_fc_mhz (its crossover).
.param vrefm=0.55 vrefn=0.25
* supply for op-amp + bias: 1 ohm source impedance; the comparator has its own source.
VDDS vdds 0 {vdd}
RDDS vdds vdd 1
VDDC vddc 0 {vdd}
* reference levels through the reference buffer's output impedance (estimate 100 ohm).
VRM vrm0 0 {vrefm}
RRM vrm0 vrefm 100
VRN vrn0 0 {vrefn}
RRN vrn0 vrefn 100
XB vbn vdd 0 bias
XOP vrefm vg vop vbn vdd 0 opamp
* loop break at the op-amp's output (vop): all loads sit on the far side (vol).
VINJ vol vop dc 0 ac 0
IINJ 0 vol dc 0 ac 0
* phiR closed: VOP-VG, at its Ron budget (2 kohm at ss_m40C_1v08, R2).
RPHR vol vg 2k
* C2 from node B to node A (16 units of 625 fF); phi6 B-VG 400 ohm; A to VREFN through 400 ohm,
* lower than the phi3 budget (10 kohm), which would isolate C2 more: this is the harder load.
XC2 b a cap_cmim w=20.41u l=20.41u m=16
RPH6 b vg 400
RPH3 a vrefn 400
* wire loads (estimates) as in opamp_ac: VG 50 fF, VOP line 20 fF.
XCWG vg 0 cparasitic c=50f
XCWO vol 0 cparasitic c=20f
* comparator input (next stage): estimate 20 fF until analog/comparator.spice is in the bench.
XCMP vol 0 cparasitic c=20f
.control
set num_threads=1
op
print v(vop) v(vg) v(xop.x) v(vbn)
* run 1: voltage injection
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1 1e9
* run 2: current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 1e9
* Tian / Middlebrook: Tv = -v(a)/v(b) (voltage run), Ti = i_a/i_b (current run),
* a = vop (op-amp side), b = vol (load side), i(vinj) flows from vol into vop.
let tv = -ac1.v(vop)/ac1.v(vol)
let ia = i(vinj)
let ti = ia/(1 - ia)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tlmag = mag(tl)
let tlph = 180/pi*cph(tl)
let fc = -1
let pha = 999
meas ac fc when tlmag=1 fall=1
meas ac pha find tlph at=fc
if fc < 0
  echo "error: loop-gain crossover not found"
  quit 1
end
let pm = 180 + pha
let fcm = fc/1e6
echo "ug_fc_mhz = $&fcm"
echo "pm_ug_deg = $&pm"
.endc
.end
