* cmp_offset: comparator input offset, by a binary search on INP - INN from either previous state (one sample a run)
* Each trial is a transient of two strobes (CLK 250 ns high, 2 ns edges, through 200 ohm, 20 fF): the first decides a
* previous input of -300 mV or +300 mV, the second decides INN + vtest (input moved 800 ns before it, 5 ns edge).
* INP and INN through 500 ohm with 2 pF of node load; Q loads the D input stage of a kit flip-flop.
* 12 halvings of +-50 mV leave 25 uV; offset_mv is the worse magnitude of the two searches. Time step at most 0.2 ns
* for 60 ns after the deciding strobe (benches/cmp_steps.inc), 1 ns elsewhere: trials within 50 uV of the threshold
* stopped ngspice (timestep too small) at 1 ns.
.param vdd=1.2
.param vcm=0.55 vtest=0 vprev=-0.3
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clks 0 PULSE(0 {vdd} 0.5u 2n 2n 248n 1.5u)
RCLK clks clk 200
* STROBE route from the sequencer: 200 um, 20 fF
CCLK clk 0 20f
VREF vrefm 0 {vcm}
RINN vrefm inn 500
CINN inn 0 2p
VOP vops 0 PWL(0 {vcm+vprev} 1.2u {vcm+vprev} 1.205u {vcm+vtest})
RINP vops inp 500
CINP inp 0 2p
XDUT inp inn clk q vdd vss comparator
.include $ROOT/benches/cmp_steps.inc
XLN ld q vss vss sg13_lv_nmos w=0.42u l=0.13u
XLP ld q vdd vdd sg13_lv_pmos w=0.42u l=0.13u
.control
set num_threads=1
let th = vector(2)
let ok = 1
let j = 0
while j < 2
  if j = 0
    alterparam vprev = -0.3
  else
    alterparam vprev = 0.3
  end
  let lo = -50m
  let hi = 50m
* bracket: Q must be 0 at lo and 1 at hi
  let e = 0
  while e < 2
    if e = 0
      let v = lo
    else
      let v = hi
    end
    alterparam vtest = $&v
    reset
    tran 1n 2.4u 0 1n
    let qv = -1
    meas tran qv find v(q) at=2.26u
* previous decision, 1 us after the first strobe
    let qp = -1
    meas tran qp find v(q) at=1.5u
    if j = 0
      if qp > 0.5*v(vdd)[0]
        let ok = 0
      end
    else
      if qp < 0.5*v(vdd)[0]
        let ok = 0
      end
    end
    if e = 0
      if qv > 0.5*v(vdd)[0]
        let ok = 0
      end
    else
      if qv < 0.5*v(vdd)[0]
        let ok = 0
      end
    end
    let e = e + 1
  end
  let i = 0
  while i < 12
    let v = 0.5*(lo + hi)
    alterparam vtest = $&v
    reset
    tran 1n 2.4u 0 1n
    let qv = -1
    meas tran qv find v(q) at=2.26u
    if qv < 0
      let ok = 0
    end
    if qv > 0.5*v(vdd)[0]
      let hi = v
    else
      let lo = v
    end
    let i = i + 1
  end
  let th[j] = 0.5*(lo + hi)
  let j = j + 1
end
let os0 = th[0]*1e3
let os1 = th[1]*1e3
let hyst = (th[1] - th[0])*1e3
let offset_mv = vecmax(abs(th))*1e3
echo "offset_prev0_mv = $&os0"
echo "offset_prev1_mv = $&os1"
echo "hysteresis_mv = $&hyst"
if ok = 1
  echo "offset_mv = $&offset_mv"
else
  echo "cmp_offset: the offset lies outside +-50 mV (search not bracketed), a previous decision was wrong, or a trial found no Q"
end
.endc
.end
