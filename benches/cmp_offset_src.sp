* cmp_offset_src: comparator input offset with its real sources (R15): the op-amp's output on INP, the 20 ohm
* reference on INN, by the binary search of cmp_offset from either previous state (one sample a run).
* The op-amp (with its bias cell) holds VOP as the integrator does at a strobe: phiF (400 ohm, the Ron budget) to CF
* (16 cmim units from VG), C2 (16 units) from VG through phi6 (400 ohm) to node A, driven through 400 ohm (phi2 or
* phiM); a 100 Mohm DC path VOP-VG stands for the charge that the unity-gain reset leaves on VG. A step of A moves VOP
* by minus that step (C2 = CF): VOP at VREFM + vprev for the first strobe (A stepped at 0.1 us), VREFM + vtest for
* the second (A stepped at 1.2 us). The comparator's kickback at each strobe lands on VOP through the op-amp's output
* and on INN through the reference's 20 ohm, which share VREFM with the op-amp's + input. What is searched is the
* comparator's input, VOP - VREFM 10 ns before the deciding strobe (not vtest: the op-amp's own offset moves VOP),
* so offset_mv is the comparator's offset with these sources. CLK, edges and time steps as cmp_offset.
.param vdd=1.2
.param vcm=0.55 vtest=0 vprev=-0.3
VDDS vdds 0 {vdd}
RDDS vdds vdd 1
VSS vss 0 0
VCLK clks 0 PULSE(0 {vdd} 0.5u 2n 2n 248n 1.5u)
RCLK clks clk 200
* STROBE route from the sequencer: 200 um, 20 fF
CCLK clk 0 20f
* reference: 20 ohm, VREFM for the op-amp's + input and the comparator's INN
VREF vref0 0 {vcm}
RREF vref0 vrefm 20
XB vbn vdd vss bias
XOP vrefm vg vop vbn vdd vss opamp
RPHF vop f 400
XCF vg f cap_cmim w=20.41u l=20.41u m=16
XC2 b a cap_cmim w=20.41u l=20.41u m=16
RPH6 b vg 400
VA as 0 PWL(0 {vcm} 0.1u {vcm} 0.105u {vcm-vprev} 1.2u {vcm-vprev} 1.205u {vcm-vtest})
RA as a 400
RDC vop vg 100MEG
XDUT vop vrefm clk q vdd vss comparator
.include $ROOT/benches/cmp_steps.inc
XLN ld q vss vss sg13_lv_nmos w=0.42u l=0.13u
XLP ld q vdd vdd sg13_lv_pmos w=0.42u l=0.13u
.control
set num_threads=1
let th = vector(2)
* created here, in the constant plot, so that they outlive each trial's tran plot
let dlo = 0
let dhi = 0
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
    let dv = -1
    let dvin = v(vop) - v(vrefm)
    meas tran dv find dvin at=1.99u
    if e = 0
      let dlo = dv
    else
      let dhi = dv
    end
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
    let dv = -1
    let dvin = v(vop) - v(vrefm)
    meas tran dv find dvin at=1.99u
    if qv > 0.5*v(vdd)[0]
      let hi = v
      let dhi = dv
    else
      let lo = v
      let dlo = dv
    end
    let i = i + 1
  end
  let th[j] = 0.5*(dlo + dhi)
* a measure that found nothing leaves -1: the comparator's input is then outside the searched +-50 mV
  if abs(th[j]) > 0.06
    let ok = 0
  end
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
  echo "cmp_offset_src: the offset lies outside +-50 mV (search not bracketed), a previous decision was wrong, or a trial found no Q"
end
.endc
.end
