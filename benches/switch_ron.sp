switch_ron: on-resistance of each switch of the switches block at the node levels it sees
* One instance per switch; only its phase closes (at 300 ns, after a 300 ns off phase that charges its bootstrap),
* through a 100 ohm source with 2 ns edges. One terminal is held at the level through 50 ohm; the other sinks a small
* current to VSS through Rs. Ron = (V(level side) - V(sink side)) / (V(sink side) / Rs), both read at the pins.
* Levels step 0.25 -> 0.55 -> 0.85 V (1 us each, 20 ns ramps) where the node sees them; figures are the worst level.
* sink resistors: 10k for the 400 ohm switches (20-85 uA), 50k for phiR, 200k for the 10-20 kohm ones
vdd vdd 0 {vdd}
* phiF's middle node FM (analog/switches.spice) holds its level on a capacitor while phiF is open, with no DC path: at
* ss_m40C_1v08 the transient's operating point failed with it (gmin and source stepping, 'timestep too small' at
* vrefm); 1e12 ohm from every node to ground gives it one (0.5 pA at 0.5 V, 0.1 aC in the 0.2 us of a charge read)
.option rshunt=1e12
vrm vrm_s 0 0.55
rrm vrm_s vrefm 50
vrn vrn_s 0 0.25
rrn vrn_s vrefn 50
* the references' on-chip decoupling: 100 pF each through 5 ohm of wiring
rdm vrefm dm 5
xdm dm 0 cap_cmim w=258u l=258u
rdn vrefn dn 5
xdn dn 0 cap_cmim w=258u l=258u
* closing phase: low to 300 ns, high after
vph ph_s 0 pwl(0 0 300n 0 302n {vdd})
rph ph_s ph 100
* stepped level, used where a node takes 0.25, 0.55 and 0.85 V; and 0.25 then 0.55 V (phi2)
vl3 l3_s 0 pwl(0 0.25 1u 0.25 1.02u 0.55 2u 0.55 2.02u 0.85)
vl2 l2_s 0 pwl(0 0.25 1u 0.25 1.02u 0.55)
vl1 l1_s 0 0.55
*
* phi4: VIN at 0.25/0.55/0.85, A sinks
rv4 l3_s vin4 50
rs4 a4 0 200k
x4 vin4 vrefm vrefn a4 b4 c4 g4 f4 o4 0 0 0 ph 0 0 0 0 vdd 0 switches
rz4b b4 0 1meg
rz4c c4 0 1meg
rz4g g4 0 1meg
rz4f f4 0 1meg
rz4o o4 0 1meg
* phiM: VREFM, A sinks
rsm am 0 10k
xm vinm vrefm vrefn am bm cm gm fm om 0 0 0 0 0 ph 0 0 vdd 0 switches
rzmi vinm 0 1meg
rzmb bm 0 1meg
rzmc cm 0 1meg
rzmg gm 0 1meg
rzmf fm 0 1meg
rzmo om 0 1meg
* phi3: VREFN, A sinks
rs3 a3 0 200k
x3 vin3 vrefm vrefn a3 b3 c3 g3 f3 o3 0 0 ph 0 0 0 0 0 vdd 0 switches
rz3i vin3 0 1meg
rz3b b3 0 1meg
rz3c c3 0 1meg
rz3g g3 0 1meg
rz3f f3 0 1meg
rz3o o3 0 1meg
* phi2: C1T at 0.25/0.55, A sinks
rc2 l2_s c2 50
rs2 a2 0 10k
x2 vin2 vrefm vrefn a2 b2 c2 g2 f2 o2 0 ph 0 0 0 0 0 0 vdd 0 switches
rz2i vin2 0 1meg
rz2b b2 0 1meg
rz2g g2 0 1meg
rz2f f2 0 1meg
rz2o o2 0 1meg
* phi1: VREFM, C1T sinks
rs1 c1 0 200k
x1 vin1 vrefm vrefn a1 b1 c1 g1 f1 o1 ph 0 0 0 0 0 0 0 vdd 0 switches
rz1i vin1 0 1meg
rz1a a1 0 1meg
rz1b b1 0 1meg
rz1g g1 0 1meg
rz1f f1 0 1meg
rz1o o1 0 1meg
* phi6: VG at 0.55, B sinks
rg6 l1_s g6 50
rs6 b6 0 10k
x6 vin6 vrefm vrefn a6 b6 c6 g6 f6 o6 0 0 0 0 ph 0 0 0 vdd 0 switches
rz6i vin6 0 1meg
rz6a a6 0 1meg
rz6c c6 0 1meg
rz6f f6 0 1meg
rz6o o6 0 1meg
* phiF: VOP at 0.25/0.55/0.85, F sinks
rof l3_s of 50
rsf ff 0 10k
xf vinf vrefm vrefn af bf cf gf ff of 0 0 0 0 0 0 0 ph vdd 0 switches
rzfi vinf 0 1meg
rzfa af 0 1meg
rzfb bf 0 1meg
rzfc cf 0 1meg
rzfg gf 0 1meg
* phiR: VOP at 0.55, VG sinks
ror l1_s or 50
rsr gr 0 50k
xr vinr vrefm vrefn ar br cr gr fr or 0 0 0 0 0 0 ph 0 vdd 0 switches
rzri vinr 0 1meg
rzra ar 0 1meg
rzrb br 0 1meg
rzrc cr 0 1meg
rzrf fr 0 1meg
.control
set num_threads=1
save vin4 a4 am a3 c2 a2 c1 g6 b6 of ff or gr vrefm vrefn
tran 1n 3u
* a failed measure keeps its old value: each is preset to -1 and checked (every level read here is > 0)
let bad = 0
let w4 = 0
let w2 = 0
let wf = 0
foreach t 0.9u 1.9u 2.9u
  let h4 = -1
  let l4 = -1
  let hf = -1
  let lf = -1
  meas tran h4 find v(vin4) at=$t
  meas tran l4 find v(a4) at=$t
  meas tran hf find v(of) at=$t
  meas tran lf find v(ff) at=$t
  if (h4 < 0) or (l4 <= 0) or (hf < 0) or (lf <= 0)
    let bad = bad + 1
  else
    let r4 = (h4 - l4) / (l4 / 200k)
    let rf = (hf - lf) / (lf / 10k)
    echo at $t: phi4 at $&h4 V $&r4 ohm, phiF at $&hf V $&rf ohm
    if r4 > w4
      let w4 = r4
    end
    if rf > wf
      let wf = rf
    end
  end
end
foreach t 0.9u 1.9u
  let h2 = -1
  let l2 = -1
  meas tran h2 find v(c2) at=$t
  meas tran l2 find v(a2) at=$t
  if (h2 < 0) or (l2 <= 0)
    let bad = bad + 1
  else
    let r2 = (h2 - l2) / (l2 / 10k)
    echo at $t: phi2 at $&h2 V $&r2 ohm
    if r2 > w2
      let w2 = r2
    end
  end
end
let hm = -1
let lm = -1
let h3 = -1
let l3 = -1
let l1 = -1
let h6 = -1
let l6 = -1
let hr = -1
let lr = -1
meas tran hm find v(vrefm) at=0.9u
meas tran lm find v(am) at=0.9u
meas tran h3 find v(vrefn) at=0.9u
meas tran l3 find v(a3) at=0.9u
meas tran l1 find v(c1) at=0.9u
meas tran h6 find v(g6) at=0.9u
meas tran l6 find v(b6) at=0.9u
meas tran hr find v(or) at=0.9u
meas tran lr find v(gr) at=0.9u
if (hm < 0) or (lm <= 0) or (h3 < 0) or (l3 <= 0) or (l1 <= 0) or (h6 < 0) or (l6 <= 0) or (hr < 0) or (lr <= 0)
  let bad = bad + 1
else
  let wm = (hm - lm) / (lm / 10k)
  let w3 = (h3 - l3) / (l3 / 200k)
  let w1 = (hm - l1) / (l1 / 200k)
  let w6 = (h6 - l6) / (l6 / 10k)
  let wr = (hr - lr) / (lr / 50k)
end
if bad > 0
  echo switch_ron: $&bad measures found no value, no figures printed
else
  echo ron_4_ohm = $&w4
  echo ron_m_ohm = $&wm
  echo ron_3_ohm = $&w3
  echo ron_2_ohm = $&w2
  echo ron_1_ohm = $&w1
  echo ron_6_ohm = $&w6
  echo ron_f_ohm = $&wf
  echo ron_r_ohm = $&wr
end
.endc
.end
