* cmp_delay: comparator decision time at 1 mV of either sign from either previous state, and power at 156 kHz strobe rate
* INP (VOP) and INN (VREFM) through 500 ohm with 2 pF of node load; CLK (STROBE) 250 ns high every 6.4 us, 2 ns edges, 20 fF,
* through 200 ohm; Q loads the D input of a kit flip-flop (sg13g2_dfrbp_1 input stage: 0.42u/0.13u NMOS and PMOS).
* Strobes: 0: -300 mV (Q = 0); 1: +1 mV (0 -> 1); 2: +1 mV (holds 1); 3: -1 mV (1 -> 0); 4: +300 mV (Q = 1);
*          5: -1 mV (1 -> 0); 6: -1 mV (holds 0); 7: +1 mV (0 -> 1). Inputs move 2 us before each strobe, 5 ns edges.
.param vdd=1.2
.param vcm=0.55 od=1m big=0.3
.param tp=6.4u t0=1u
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clks 0 PULSE(0 {vdd} {t0} 2n 2n 248n {tp})
RCLK clks clk 200
* STROBE route from the sequencer: 200 um, 20 fF
CCLK clk 0 20f
VREF vrefm 0 {vcm}
RINN vrefm inn 500
CINN inn 0 2p
VOP vops 0 PWL(0 {vcm-big}
+ {t0+1*tp-2u} {vcm-big} {t0+1*tp-2u+5n} {vcm+od}
+ {t0+2*tp-2u} {vcm+od}  {t0+2*tp-2u+5n} {vcm+od}
+ {t0+3*tp-2u} {vcm+od}  {t0+3*tp-2u+5n} {vcm-od}
+ {t0+4*tp-2u} {vcm-od}  {t0+4*tp-2u+5n} {vcm+big}
+ {t0+5*tp-2u} {vcm+big} {t0+5*tp-2u+5n} {vcm-od}
+ {t0+6*tp-2u} {vcm-od}  {t0+6*tp-2u+5n} {vcm-od}
+ {t0+7*tp-2u} {vcm-od}  {t0+7*tp-2u+5n} {vcm+od})
RINP vops inp 500
CINP inp 0 2p
XDUT inp inn clk q vdd vss comparator
* time step at most 0.2 ns for 60 ns after each strobe (benches/cmp_steps.inc), 1 ns elsewhere (2 ns stopped the
* run at the third strobe, timestep too small)
.include $ROOT/benches/cmp_steps.inc
* load: D input stage of sg13g2_dfrbp_1
XLN ld q vss vss sg13_lv_nmos w=0.42u l=0.13u
XLP ld q vdd vdd sg13_lv_pmos w=0.42u l=0.13u
.ic v(xdut.qb)={vdd} v(q)=0
.control
set num_threads=1
save v(clk) v(q) v(vdd) v(xdut.s) v(xdut.r) v(xdut.xp) v(xdut.xn) i(vdd)
tran 0.2n 52.2u 0 1n
let vh = 0.5*v(vdd)[0]
let tpv = 6.4u
let t0v = 1u
let bad = 0
let miss = 0
* Q at 250 ns after each rising CLK (when the sequencer registers it): expected 0 1 1 0 1 0 0 1
let expq = vector(8)
let expq[0] = 0
let expq[1] = 1
let expq[2] = 1
let expq[3] = 0
let expq[4] = 1
let expq[5] = 0
let expq[6] = 0
let expq[7] = 1
let k = 0
while k < 8
  let tk = t0v + k*tpv + 250n
  meas tran qk find v(q) at=$&tk
  if qk > vh
    let got = 1
  else
    let got = 0
  end
  if got <> expq[k]
    let bad = bad + 1
    echo "cmp_delay: strobe $&k decided $&got, expected $&expq[$&k]"
  end
  let k = k + 1
end
* delays: Q transitions (strobes 1, 3, 5, 7) and the set/reset edge of the holding strobes (2, 6)
let d = vector(6)
let d = d - 1
let ta = t0v + 1*tpv - 10n
meas tran d0 trig v(clk) val=$&vh rise=1 td=$&ta targ v(q) val=$&vh rise=1 td=$&ta
let d[0] = d0
let ta = t0v + 3*tpv - 10n
meas tran d1 trig v(clk) val=$&vh rise=1 td=$&ta targ v(q) val=$&vh fall=1 td=$&ta
let d[1] = d1
let ta = t0v + 5*tpv - 10n
meas tran d2 trig v(clk) val=$&vh rise=1 td=$&ta targ v(q) val=$&vh fall=1 td=$&ta
let d[2] = d2
let ta = t0v + 7*tpv - 10n
meas tran d3 trig v(clk) val=$&vh rise=1 td=$&ta targ v(q) val=$&vh rise=1 td=$&ta
let d[3] = d3
let ta = t0v + 2*tpv - 10n
meas tran d4 trig v(clk) val=$&vh rise=1 td=$&ta targ v(xdut.s) val=$&vh rise=1 td=$&ta
let d[4] = d4
let ta = t0v + 6*tpv - 10n
meas tran d5 trig v(clk) val=$&vh rise=1 td=$&ta targ v(xdut.r) val=$&vh rise=1 td=$&ta
let d[5] = d5
let k = 0
while k < 6
  if d[k] <= 0
    let miss = miss + 1
    echo "cmp_delay: delay measure $&k found no edge"
  end
  let k = k + 1
end
* power: mean supply current over strobes 1..7 (seven 6.4 us periods, 156.25 kHz)
let pa = t0v + 1*tpv - 1u
let pb = t0v + 8*tpv - 1u
meas tran iavg avg i(vdd) from=$&pa to=$&pb
let power_uw = -iavg*v(vdd)[0]*1e6
let delay_ns = vecmax(d)*1e9
echo "wrong_decisions = $&bad"
if bad = 0
  if miss = 0
    echo "delay_ns = $&delay_ns"
  end
end
echo "power_uw = $&power_uw"
.endc
.end
