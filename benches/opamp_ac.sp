* opamp_ac: op-amp in its integrator configuration, loop gain by Tian's double injection
* The op-amp is biased by the real bias cell; CF = C2 = 10 pF (16 cap_cmim units of 625 fF);
* load on VOP: CF/C2 in series (5 pF) + the comparator's input (estimate, see XCMP below) + wires.
* Prints gain_db (DC open-loop gain with this load), pm_deg (integrator loop), gbw_mhz
* (unity-gain frequency of the loaded op-amp), tail_margin_mv (tail Vds - Vdsat), idd_ua (op-amp + bias).
.param vrefm=0.55 vrefn=0.25
* supply for op-amp + bias: 1 ohm source impedance; the comparator has its own source.
VDDS vdds 0 {vdd}
RDDS vdds vdd 1
VDDC vddc 0 {vdd}
* reference levels through the reference buffer's output impedance (estimate 100 ohm).
VRM vrm0 0 {vrefm}
RRM vrm0 vrefm 100
* bias cell and op-amp under test; INP at VREFM, INN at VG.
XB vbn vdd 0 bias
XOP vrefm vg vop vbn vdd 0 opamp
* loop break at the op-amp's output (vop): all loads sit on the far side (vol).
* Vinj: voltage injection (run 1); Iinj: current injection (run 2).
VINJ vol vop dc 0 ac 0
IINJ 0 vol dc 0 ac 0
* phiF closed: F-VOP, Ron budget 400 ohm at ss_m40C_1v08 (architecture.md, R2).
RPHF vol f 400
* CF between VG and F: 16 units of 625 fF (20.41u x 20.41u cap_cmim), top plate on VG.
XCF vg f cap_cmim w=20.41u l=20.41u m=16
* C2 from node B to node A; phi6 B-VG (400 ohm) and phiM A-VREFM (400 ohm) closed.
XC2 b a cap_cmim w=20.41u l=20.41u m=16
RPH6 b vg 400
RPHM a vrefm 400
* DC path only: stands for the charge that the unity-gain reset (phiR) leaves on VG; 100 Mohm
* with CF puts its pole-zero near 160 Hz, far below the loop's crossover, and the input pair's
* gate leakage (~30 pA at tt) moves VG by only ~3 mV across it.
RDC vol vg 100MEG
* wire loads (estimates): VG ~200 um to the DAC and switches (20 fF) plus switch junctions (30 fF);
* VOP line to CF, phiR and the comparator ~200 um (20 fF).
XCWG vg 0 cparasitic c=50f
XCWO vol 0 cparasitic c=20f
* comparator input (next stage): estimate 20 fF until analog/comparator.spice is in the bench.
XCMP vol 0 cparasitic c=20f
* tail margin: M5's Vdsat from a replica of one of its fingers (4u/2u) at M5's operating point, gate on VBN, drain
* held at the tail's voltage by a probe (EREP draws nothing from the op-amp), source at 0. M5's own instance is not
* addressable in an extracted netlist, where its 78 fingers are separate, renumbered devices.
XREP drep vbn 0 0 sg13_lv_nmos w=4u l=2u
EREP drep 0 xop.tail 0 1
.control
set num_threads=1
op
let idd = -i(vdds)*1e6
let tailv = v(xop.tail)
let vdsat = @n.xrep.nsg13_lv_nmos[vdss]
let tmarg = (tailv - vdsat)*1e3
print tailv vdsat v(vop) v(vg) v(xop.x) v(vbn)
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
* loaded op-amp gain: vop = E*vd + Zo*iin from both runs, load ZL = v(vol)/(-i(vinj)) in run 1.
let vd1 = ac1.v(vrefm) - ac1.v(vg)
let vd2 = v(vrefm) - v(vg)
let i1 = ac1.i(vinj)
let i2 = i(vinj)
let det = vd1*i2 - vd2*i1
let ee = (ac1.v(vop)*i2 - v(vop)*i1)/det
let zo = (vd1*v(vop) - vd2*ac1.v(vop))/det
let zl = ac1.v(vol)/(-i1)
let al = ee*zl/(zl + zo)
let almag = mag(al)
let aldb = db(al)
let fc = -1
let fu = -1
let pha = 999
meas ac fc when tlmag=1 fall=1
meas ac pha find tlph at=fc
meas ac fu when almag=1 fall=1
let gdc = aldb[0]
let pm = 180 + pha
if fc < 0
  echo "error: loop-gain crossover not found"
  quit 1
end
if fu < 0
  echo "error: op-amp unity-gain frequency not found"
  quit 1
end
let tmarg = op1.tmarg
let idd = op1.idd
let fcm = fc/1e6
let gbw = fu/1e6
echo "loop_fc_mhz = $&fcm"
echo "gain_db = $&gdc"
echo "pm_deg = $&pm"
echo "gbw_mhz = $&gbw"
echo "tail_margin_mv = $&tmarg"
echo "idd_ua = $&idd"
.endc
.end
