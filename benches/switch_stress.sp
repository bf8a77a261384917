switch_stress: gate-to-terminal voltages of the lifted switches over real phase sequences, and switch charge at opening
* x1, x2: the switches block with the DAC's capacitors (C2 A-B, C1 C1T-VREFN, CF VG-F, 10 pF cmim each) through
*   idle, reset (phiR phiF phi6 phi3 phi1), the sampling slot of MODE = 1 (phiF open until h15), a kept MSB slot (phiM)
*   and a stepped-back bit slot (phi2), phases as in the slot table (h = 250 ns), 100 ohm sources, 2 ns edges.
*   x1: VIN = 0.85 V (A starts at VREFN), VOP pulled to 0.02 V whenever phiR and phiF are both open, 0.85/0.25 V
*   residues; x2: VIN = 0.25 V, VOP at VDD - 0.02 V when open, residues mirrored. VOP: a source through 1 kohm, which
*   holds each rail for 50 ns after phiR or phiF closes and then ramps in 100 ns (the op-amp slewing at about 5 V/us,
*   so each lifted gate settles while a terminal is still at the rail); these are
*   the range's extremes, not the levels a decision implies. VG: the op-amp's virtual ground, 0.55 V through 1 kohm.
* x3..x5: charge at opening, node loaded by 10 pF cmim to VSS, other side driven through 1 kohm: phi6 into B,
*   phiR into VG, phiF into F at VOP = 0.25 / 0.55 / 0.85 V, phi2 into C1T and A after a share (C1T from VREFM,
*   A from VREFN). q = C * dV, C from the corner's cmim area factor (node parasitics, under 1%, not counted).
.param h=250n tr=2n tq=50n tv=150n
.param tRs=0.5u ts=1.5u
.param tm={ts+16*h} tb={tm+24*h} te={tb+24*h}
.param rl=0.02
.param rh={vdd-0.02}
vdd vdd 0 {vdd}
vrm vrm_s 0 0.55
rrm vrm_s vrefm 50
vrn vrn_s 0 0.25
rrn vrn_s vrefn 50
* the references' on-chip decoupling: 100 pF each through 5 ohm of wiring
rdm vrefm dm 5
xdm dm 0 cap_cmim w=258u l=258u
rdn vrefn dn 5
xdn dn 0 cap_cmim w=258u l=258u
vcal cal 0 {cap_carea/1.5e-15}
rcal cal 0 1meg
*
* ---- phases (slot table: kept MSB slot from tm, stepped-back bit slot from tb) ------------------------------------
* phi4: sampling h1-h13
vp4 p4_s 0 pwl(0 0 {ts+h} 0 {ts+h+tr} {vdd} {ts+13*h} {vdd} {ts+13*h+tr} 0)
* phi1: reset, sampling h1-h13
vp1 p1_s 0 pwl(0 0 {tRs} 0 {tRs+tr} {vdd} {ts} {vdd} {ts+tr} 0 {ts+h} 0 {ts+h+tr} {vdd} {ts+13*h} {vdd} {ts+13*h+tr} 0)
* phi6: reset, sampling h1-h12 (h12 is the sampling instant), on from the MSB transfer
vp6 p6_s 0 pwl(0 0 {tRs} 0 {tRs+tr} {vdd} {ts} {vdd} {ts+tr} 0 {ts+h} 0 {ts+h+tr} {vdd} {ts+12*h} {vdd} {ts+12*h+tr} 0
+ {tm} 0 {tm+tr} {vdd})
* phiR: reset, sampling h1-h14, kept h8-h21, stepped back h15-h21
vpr pr_s 0 pwl(0 0 {tRs} 0 {tRs+tr} {vdd} {ts} {vdd} {ts+tr} 0 {ts+h} 0 {ts+h+tr} {vdd} {ts+14*h} {vdd} {ts+14*h+tr} 0
+ {tm+8*h} 0 {tm+8*h+tr} {vdd} {tm+21*h} {vdd} {tm+21*h+tr} 0 {tb+15*h} 0 {tb+15*h+tr} {vdd} {tb+21*h} {vdd} {tb+21*h+tr} 0)
* phiF: reset, sampling h15 to MSB h6, kept h22 to next h14 (stepped back), from h22
vpf pf_s 0 pwl(0 0 {tRs} 0 {tRs+tr} {vdd} {ts} {vdd} {ts+tr} 0 {ts+15*h} 0 {ts+15*h+tr} {vdd} {tm+6*h} {vdd} {tm+6*h+tr} 0
+ {tm+22*h} 0 {tm+22*h+tr} {vdd} {tb+14*h} {vdd} {tb+14*h+tr} 0 {tb+22*h} 0 {tb+22*h+tr} {vdd})
* phiM: kept MSB h0-h7
vpm pm_s 0 pwl(0 0 {tm} 0 {tm+tr} {vdd} {tm+7*h} {vdd} {tm+7*h+tr} 0)
* phi2: stepped-back bit h0-h6
vp2 p2_s 0 pwl(0 0 {tb} 0 {tb+tr} {vdd} {tb+6*h} {vdd} {tb+6*h+tr} 0)
* phi3: reset, kept h16-h20, stepped back h8-h20
vp3 p3_s 0 pwl(0 0 {tRs} 0 {tRs+tr} {vdd} {ts} {vdd} {ts+tr} 0 {tm+16*h} 0 {tm+16*h+tr} {vdd} {tm+20*h} {vdd} {tm+20*h+tr} 0
+ {tb+8*h} 0 {tb+8*h+tr} {vdd} {tb+20*h} {vdd} {tb+20*h+tr} 0)
*
* ---- x1: VIN 0.85 V, VOP to 0.02 V while the op-amp is open ------------------------------------------------------
vin1 vin1_s 0 0.85
rin1 vin1_s vin1 50
vop1 op1_s 0 pwl(0 0.55 {ts+tq} 0.55 {ts+tv} {rl} {ts+h+tq} {rl} {ts+h+tv} 0.55 {ts+14*h+tq} 0.55 {ts+14*h+tv} {rl}
+ {ts+15*h+tq} {rl} {ts+15*h+tv} 0.55 {tm+tq} 0.55 {tm+tv} 0.85 {tm+6*h+tq} 0.85 {tm+6*h+tv} {rl}
+ {tm+8*h+tq} {rl} {tm+8*h+tv} 0.55 {tm+21*h+tq} 0.55 {tm+21*h+tv} {rl} {tm+22*h+tq} {rl} {tm+22*h+tv} 0.85
+ {tb+tq} 0.85 {tb+tv} 0.25 {tb+8*h+tq} 0.25 {tb+8*h+tv} 0.55 {tb+14*h+tq} 0.55 {tb+14*h+tv} {rl}
+ {tb+15*h+tq} {rl} {tb+15*h+tv} 0.55 {tb+21*h+tq} 0.55 {tb+21*h+tv} {rl} {tb+22*h+tq} {rl} {tb+22*h+tv} 0.55)
rop1 op1_s o1 1k
vvg1 vg1_s 0 0.55
rvg1 vg1_s g1 1k
rp41 p4_s p41 100
rp11 p1_s p11 100
rp61 p6_s p61 100
rpr1 pr_s pr1 100
rpf1 pf_s pf1 100
rpm1 pm_s pm1 100
rp21 p2_s p21 100
rp31 p3_s p31 100
x1 vin1 vrefm vrefn a1 b1 c1 g1 f1 o1 p11 p21 p31 p41 p61 pm1 pr1 pf1 vdd 0 switches
xc21 a1 b1 cap_cmim w=81.65u l=81.65u
xc11 c1 vrefn cap_cmim w=81.65u l=81.65u
xcf1 g1 f1 cap_cmim w=81.65u l=81.65u
* 10 Gohm ties give the nodes that only capacitors hold a DC level at the operating point (0.1 fC in 0.2 us at 0.5 V)
rk1a a1 0 10g
rk1b b1 0 10g
rk1c c1 0 10g
rk1f f1 0 10g
*
* ---- x2: VIN 0.25 V, VOP to VDD - 0.02 V while the op-amp is open -------------------------------------------------
vin2 vin2_s 0 0.25
rin2 vin2_s vin2 50
vop2 op2_s 0 pwl(0 0.55 {ts+tq} 0.55 {ts+tv} {rh} {ts+h+tq} {rh} {ts+h+tv} 0.55 {ts+14*h+tq} 0.55 {ts+14*h+tv} {rh}
+ {ts+15*h+tq} {rh} {ts+15*h+tv} 0.55 {tm+tq} 0.55 {tm+tv} 0.25 {tm+6*h+tq} 0.25 {tm+6*h+tv} {rh}
+ {tm+8*h+tq} {rh} {tm+8*h+tv} 0.55 {tm+21*h+tq} 0.55 {tm+21*h+tv} {rh} {tm+22*h+tq} {rh} {tm+22*h+tv} 0.25
+ {tb+tq} 0.25 {tb+tv} 0.85 {tb+8*h+tq} 0.85 {tb+8*h+tv} 0.55 {tb+14*h+tq} 0.55 {tb+14*h+tv} {rh}
+ {tb+15*h+tq} {rh} {tb+15*h+tv} 0.55 {tb+21*h+tq} 0.55 {tb+21*h+tv} {rh} {tb+22*h+tq} {rh} {tb+22*h+tv} 0.55)
rop2 op2_s o2 1k
vvg2 vg2_s 0 0.55
rvg2 vg2_s g2 1k
rp42 p4_s p42 100
rp12 p1_s p12 100
rp62 p6_s p62 100
rpr2 pr_s pr2 100
rpf2 pf_s pf2 100
rpm2 pm_s pm2 100
rp22 p2_s p22 100
rp32 p3_s p32 100
x2 vin2 vrefm vrefn a2 b2 c2 g2 f2 o2 p12 p22 p32 p42 p62 pm2 pr2 pf2 vdd 0 switches
xc22 a2 b2 cap_cmim w=81.65u l=81.65u
xc12 c2 vrefn cap_cmim w=81.65u l=81.65u
xcf2 g2 f2 cap_cmim w=81.65u l=81.65u
rk2a a2 0 10g
rk2b b2 0 10g
rk2c c2 0 10g
rk2f f2 0 10g
*
* ---- charge at opening: phases close at 0.5 us and open at 1.5 us (phi2: 0.7 to 1.5 us) ---------------------------
vq q_s 0 pwl(0 0 0.5u 0 {0.5u+tr} {vdd} 1.5u {vdd} {1.5u+tr} 0)
vq2 q2_s 0 pwl(0 0 0.7u 0 {0.7u+tr} {vdd} 1.5u {vdd} {1.5u+tr} 0)
vq0 q0_s 0 pwl(0 0 0.2u 0 {0.2u+tr} {vdd} 0.45u {vdd} {0.45u+tr} 0)
vl55 l55 0 0.55
vl25 l25 0 0.25
vl85 l85 0 0.85
* x3: phi6 (B floating, VG at 0.55 V), phiF (F floating, VOP at 0.25 V), phi2 after a share (A and C1T floating;
*     phi1 puts C1T at VREFM and phi3 A at VREFN from 0.2 to 0.45 us)
rq36 q_s q36 100
rq3f q_s q3f 100
rq31 q0_s q31 100
rq33 q0_s q33 100
rq32 q2_s q32 100
rg3 l55 g3 1k
ro3 l25 o3 1k
x3 n3i vrefm vrefn a3 b3 c3 g3 f3 o3 q31 q32 q33 0 q36 0 0 q3f vdd 0 switches
* driven sides carry 5 pF: VOP (the op-amp's Cc and the comparator), VG (CF towards VOP in unity gain)
xco3 o3 0 cap_cmim w=57.7u l=57.7u
xcg3 g3 0 cap_cmim w=57.7u l=57.7u
xcb3 b3 0 cap_cmim w=81.65u l=81.65u
xcf3 f3 0 cap_cmim w=81.65u l=81.65u
xca3 a3 0 cap_cmim w=81.65u l=81.65u
xcc3 c3 0 cap_cmim w=81.65u l=81.65u
rz3i n3i 0 1meg
rk3a a3 0 10g
rk3b b3 0 10g
rk3c c3 0 10g
rk3f f3 0 10g
* x4: phiR (VG floating, VOP at 0.55 V), phiF (F floating, VOP at 0.55 V)
rq4r q_s q4r 100
rq4f q_s q4f 100
ro4 l55 o4 1k
x4 n4i vrefm vrefn n4a n4b n4c g4 f4 o4 0 0 0 0 0 0 q4r q4f vdd 0 switches
xco4 o4 0 cap_cmim w=57.7u l=57.7u
xcg4 g4 0 cap_cmim w=81.65u l=81.65u
xcf4 f4 0 cap_cmim w=81.65u l=81.65u
rz4i n4i 0 1meg
rk4g g4 0 10g
rk4f f4 0 10g
rz4a n4a 0 1meg
rz4b n4b 0 1meg
rz4c n4c 0 1meg
* x5: phiF (F floating, VOP at 0.85 V)
rq5 q_s q5 100
ro5 l85 o5 1k
x5 n5i vrefm vrefn n5a n5b n5c n5g f5 o5 0 0 0 0 0 0 0 q5 vdd 0 switches
xco5 o5 0 cap_cmim w=57.7u l=57.7u
xcf5 f5 0 cap_cmim w=81.65u l=81.65u
rz5i n5i 0 1meg
rk5f f5 0 10g
rz5a n5a 0 1meg
rz5b n5b 0 1meg
rz5c n5c 0 1meg
rz5g n5g 0 1meg
* The operating point: at ss_m40C_1v08 with the extracted switches, gmin and source stepping and the transient op
* ended in NaN (timestep too small); the nodes held only by capacitors and off switches (B, VG, F, the bootstrap
* tops) are the likely cause, not traced further; phiF's middle node FM, which holds its level on a capacitor
* while phiF is open, has no DC path at all. With 1 Tohm from every node to ground the operating point
* converges: about 1 pA at these levels, under 0.02 fC over the whole 17.5 us run, against the 0.1-0.5 fC charges
* and volt-level gate stresses that the bench reads (extracted switches, ss_m40C_1v08: vgb_peak_v 1.493).
.option rshunt=1e12
.control
set num_threads=1
save vdd vrefm cal vin1 a1 b1 c1 g1 f1 o1 vin2 a2 b2 c2 g2 f2 o2 b3 f3 a3 c3 g4 f4 f5
* MT's gate (the bootstrap's PMOS from Y to the lifted gate): the p node, or b_s for phiM and phi1 (analog/switches.spice);
* v is phiF's series switch (FM-VOP), f and t the main and the trail (F-FM)
set mtgate = ( p_4 b_m p_2 b_1 p_6 p_f p_r p_t p_v )
foreach i 1 2
  let k = 0
  foreach s 4 m 2 1 6 f r t v
    let k = k + 1
    set mtg = $mtgate[$&k]
    save x{$i}.g_$s x{$i}.x_$s x{$i}.y_$s x{$i}.$mtg x{$i}.q_$s
  end
  save x{$i}.fm
  foreach s 6 f r 2 t
    save x{$i}.e_$s x{$i}.xe_$s x{$i}.ye_$s x{$i}.pe_$s x{$i}.qe_$s
  end
end
* 1 ns maximum step: at 2 ns (the default for a 2 ns print step) the run stopped at ff_85C_1v32, and at 2 or 5 ns at
* the ss_m40C_1v08_pbcs crossing, 'timestep too small' at node vrefm (docs/failures.md, switches)
tran 1n 17.5u 0 1n
* ---- gate stress: every gate-to-source and gate-to-drain pair that a lifted node reaches ----------------------------
let vgt = 0
let vgb = 0
let vds = 0
foreach s 4 m 2 1 6 f r t v
  let pk_$s = 0
end
foreach i 1 2
  let ls4 = v(a$i)
  let lsm = v(vrefm)
  let ls2 = v(vrefm)
  let ls1 = v(vrefm)
  let ls6 = v(vrefm)
  let lsf = v(vrefm)
  let lsr = v(vrefm)
  let lst = v(vrefm)
  let ta4 = v(vin$i)
  let tb4 = v(a$i)
  let tam = v(vrefm)
  let tbm = v(a$i)
  let ta2 = v(c$i)
  let tb2 = v(a$i)
  let ta1 = v(c$i)
  let tb1 = v(vrefm)
  let ta6 = v(b$i)
  let tb6 = v(g$i)
  let taf = v(f$i)
  let tbf = v(x{$i}.fm)
  let tar = v(o$i)
  let tbr = v(g$i)
  let tat = v(f$i)
  let tbt = v(x{$i}.fm)
  let lsv = v(vrefm)
  let tav = v(x{$i}.fm)
  let tbv = v(o$i)
  let k = 0
  foreach s 4 m 2 1 6 f r t v
    let k = k + 1
    set mtg = $mtgate[$&k]
    let g = v(x{$i}.g_$s)
    let pv = v(x{$i}.$mtg)
    let yv = v(x{$i}.y_$s)
    let m1 = vecmax(abs(g - ta$s))
    let m2 = vecmax(abs(g - tb$s))
    let m3 = vecmax(abs(g - v(x{$i}.x_$s)))
    let m4 = vecmax(abs(g - ls$s))
    let m5 = vecmax(abs(g - pv))
    let m6 = vecmax(abs(g - yv))
    let m7 = vecmax(abs(g - v(vdd)))
    let m8 = vecmax(abs(pv - yv))
    let mx = 0
    foreach k 1 2 3 4 5 6 7 8
      if m$k > mx
        let mx = m$k
      end
    end
    echo x$i phi$s: |g-t1| $&m1 |g-t2| $&m2 |g-x| $&m3 |g-ls| $&m4 |g-p| $&m5 |g-y| $&m6 |g-vdd| $&m7 |p-y| $&m8
    if mx > pk_$s
      let pk_$s = mx
    end
    let gb = vecmax(g)
    if gb > vgb
      let vgb = gb
    end
    let d1 = vecmax(abs(g - v(x{$i}.q_$s)))
    let d2 = vecmax(abs(yv - v(vdd)))
    if d1 > vds
      let vds = d1
    end
    if d2 > vds
      let vds = d2
    end
  end
  let dn6 = v(b$i)
  let dnf = v(f$i)
  let dnr = v(g$i)
  let dn2 = v(c$i)
  let dnb6 = v(b$i)
  let dnbf = v(f$i)
  let dnbr = v(g$i)
  let dnb2 = v(a$i)
  let dnt = v(f$i)
  let dnbt = v(f$i)
  foreach s 6 f r 2 t
    let e = v(x{$i}.e_$s)
    let pe = v(x{$i}.pe_$s)
    let ye = v(x{$i}.ye_$s)
    let m1 = vecmax(abs(e - dn$s))
    let m2 = vecmax(abs(e - dnb$s))
    let m3 = vecmax(abs(e - v(x{$i}.xe_$s)))
    let m4 = vecmax(abs(e - v(vrefm)))
    let m5 = vecmax(abs(e - pe))
    let m6 = vecmax(abs(e - ye))
    let m7 = vecmax(abs(e - v(vdd)))
    let m8 = vecmax(abs(pe - ye))
    let mx = 0
    foreach k 1 2 3 4 5 6 7 8
      if m$k > mx
        let mx = m$k
      end
    end
    echo x$i dummy of phi$s: |e-node| $&m1 $&m2 |e-x| $&m3 |e-ls| $&m4 |e-p| $&m5 |e-y| $&m6 |e-vdd| $&m7 |p-y| $&m8
    if mx > pk_$s
      let pk_$s = mx
    end
    let d1 = vecmax(abs(e - v(x{$i}.qe_$s)))
    let d2 = vecmax(abs(ye - v(vdd)))
    if d1 > vds
      let vds = d1
    end
    if d2 > vds
      let vds = d2
    end
  end
end
foreach s 4 m 2 1 6 f r t v
  if pk_$s > vgt
    let vgt = pk_$s
  end
end
* ---- charge at opening ----------------------------------------------------------------------------------------------
let bad = 0
let cn = 10e-12 * v(cal)[0]
foreach n b3 g4 f3 f4 f5 a3 c3
  let v0 = -1
  let v1 = -1
  meas tran v0 find v($n) at=1.49u
  meas tran v1 find v($n) at=1.7u
  if (v0 <= 0) or (v1 <= 0)
    let bad = bad + 1
  else
    let q_$n = (v1 - v0) * cn / 1e-15
  end
end
if (vgt <= 0) or (vgb <= 0) or (vds <= 0)
  let bad = bad + 1
end
if bad > 0
  echo switch_stress: $&bad measures found no value, no figures printed
else
  echo vgt_peak_v = $&vgt
  echo vgt_4_v = $&pk_4
  echo vgt_m_v = $&pk_m
  echo vgt_2_v = $&pk_2
  echo vgt_1_v = $&pk_1
  echo vgt_6_v = $&pk_6
  echo vgt_f_v = $&pk_f
  echo vgt_r_v = $&pk_r
  echo vgt_t_v = $&pk_t
  echo vgt_v_v = $&pk_v
  echo vgb_peak_v = $&vgb
  echo vds_peak_v = $&vds
  echo q_6_b_fc = $&q_b3
  echo q_r_vg_fc = $&q_g4
  echo q_f_f025_fc = $&q_f3
  echo q_f_f055_fc = $&q_f4
  echo q_f_f085_fc = $&q_f5
  echo q_2_a_fc = $&q_a3
  echo q_2_c1t_fc = $&q_c3
end
.endc
.end
