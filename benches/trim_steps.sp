* trim_steps: effective C1 (C1T to VREFN, with the bridged trim) and C2 (A to B) at all 16 trim codes, by AC current at 100 kHz
* C1T and A are driven (0.55 V and 0.40 V DC, 1 V AC) through 100 ohm; the current into C1T gives C1 (all of C1T's load to
* AC ground, VREFN held at 0.25 V through 10 ohm); the current out of B (held at VG = 0.55 V through 10 ohm) gives C2.
* VG and F are held at 0.55 V. TRIM3..0 are static levels 0/VDD through 1 kohm. Each code is one AC run (alterparam, reset).
* ratio_cK = (C1/C2 - 1) in %; step = (C1(K+1) - C1(K))/C1(K) in %; range = ratio_c15 - ratio_c0.
* ratio_share_c8_pct: C1 over all of A's load (C2 with B held, plus A's plate and wire loads), the ratio that sets the
* halving of each bit share, at code 8; the switches' junctions at A and C1T are outside this cell.
.param vdd=1.2
.param code=8
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
VDD vdd 0 {vdd}
VSS vss 0 0
VC1 s1 0 DC 0.55 AC 1
RC1 s1 m1 100
VM1 m1 c1t 0
VA sa 0 DC 0.40 AC 1
RA sa ma 100
VMA ma a 0
VRN srn 0 0.25
RRN srn vrefn 10
VB sb 0 0.55
VMB sb mb 0
RB mb b 10
VVG svg 0 0.55
RVG svg vg 10
VF sf 0 0.55
RF sf f 10
VT3 st3 0 {vdd*b3}
RT3 st3 trim3 1k
VT2 st2 0 {vdd*b2}
RT2 st2 trim2 1k
VT1 st1 0 {vdd*b1}
RT1 st1 trim1 1k
VT0 st0 0 {vdd*b0}
RT0 st0 trim0 1k
XDUT c1t a b vg f vrefn trim3 trim2 trim1 trim0 vdd vss dac
.control
set num_threads=1
let c1 = vector(16)
let c2 = vector(16)
let c2a = vector(16)
let w = 2*pi*1e5
let k = 0
while k < 16
  alterparam code = $&k
  reset
  ac lin 1 1e5 1e5
  let y1 = i(vm1)/v(c1t)
  let y2 = i(vmb)/(v(a) - v(b))
  let ya = i(vma)/v(a)
  let c1[k] = imag(y1)/w
  let c2[k] = -imag(y2)/w
  let c2a[k] = imag(ya)/w
  destroy
  let k = k + 1
end
let ratio = (c1/c2 - 1)*100
let k = 0
while k < 16
  let r = ratio[k]
  echo "ratio_c$&k = $&r"
  let k = k + 1
end
let step = vector(15)
let k = 0
let mono = 1
while k < 15
  let step[k] = (c1[k+1] - c1[k])/c1[k]*100
  if step[k] <= 0
    let mono = 0
  end
  let k = k + 1
end
let smin = vecmin(step)
let smax = vecmax(step)
let range = ratio[15] - ratio[0]
let c1p = c1[8]*1e12
let c2p = c2[8]*1e12
echo "c1_code8_pf = $&c1p"
let c2ap = c2a[8]*1e12
let rs8 = (c1[8]/c2a[8] - 1)*100
echo "c2_pf = $&c2p"
echo "c2_with_a_load_pf = $&c2ap"
echo "ratio_share_c8_pct = $&rs8"
echo "step_min_pct = $&smin"
echo "step_max_pct = $&smax"
echo "range_pct = $&range"
echo "monotonic = $&mono"
.endc
.end
