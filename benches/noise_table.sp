noise_table: input-referred noise of one Nyquist conversion, event by event (R4), estimates from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so each event of the
* conversion is a .noise analysis of adc_core (all five blocks, schematic) in the configuration of phases that
* holds just before the switch that ends the event opens: phase pins static (0 or VDD through 50 ohm). The
* operating point is a transient op (from a uic start, 10 or 20 us, see .optran below; ngspice runs it with
* every source at its DC value, so it can't replay the sequence). What the sequence would leave on nodes that
* no closed switch drives is set by noiseless keepers (below): without them the integrator phases had no DC
* path across CF, the op-amp railed within the 10 us op and the op failed, 'timestep too small'. The noise of
* the quantity that the opening switch freezes is integrated from 1 kHz to 10 GHz; the density at 10 GHz and
* tail_pct, the share a tail beyond 10 GHz would add (1/f^2) or the white floor holds (see the check at the
* end), show that each integral has converged; lf_pct is the share of each figure below 100 kHz (the
* op-amp's flicker noise, which the C2 reset through the op-amp in unity gain partly cancels between events:
* .noise can't see that).
* Events, each with its charge gain to VOP of 1 (C1 = C2 = CF, VOP in input units):
*   sample    phi6 opens at h12 of the sampling slot (phi4 phi1 phi6 phiR phiF closed): V(A) - V(B) across C2,
*             at VIN 0.25, 0.55 and 0.85 V; the largest is counted
*   c1        phi1 opens at h13 (phi4 phi1 phiR phiF closed): V(C1T) - V(VREFN); weight 1/3 (bits 2..10 take
*             1/2, 1/4, ... of C1's charge: the squares sum to 1/3)
*   cfreset   phiR opens at h14 (phiR phiF closed): V(VG) - V(F) across CF
*   transfer  phiF opens at h6 of a kept MSB (phiM phi6 phiF closed, integrator): V(F) - V(VG)
*   stepback  phiF opens at h14 of a 0 bit (phi3 phi6 phiF closed, integrator): V(F) - V(VG)
*   c2reset   phi3 opens at h20 (phiR phi6 phi3 closed, phiF open, unity gain): V(A) - V(B) across C2
*   share     phiF opens at h6 of a kept bit (phi2 phi6 phiF closed, A-C1T floating): V(F) - V(VG)
*   strobe    the op-amp's live noise, VOP - VREFM at h5 of the MSB slot and of a bit slot, weighted by the
*             comparator's integration, sinc^2(pi f Tint), Tint = 14.1 ns (the shortest, ff_85C_1v32, from the
*             comparator's cmp_noise runs); the unweighted figure to 10 GHz is printed for comparison only:
*             VOP's wide-band noise has not converged there (stmraw_tail_pct, about 25%)
*   cmp       the comparator's integrating phase (a second, isolated instance, taken as bench cmp_noise takes it),
*             input-referred, weighted by sinc^2(pi f Tint) with the same Tint, from 10 kHz
* Count of one conversion: sample + cfreset + c1/3 + MSB slot (transfer or stepback, even odds)
*   + 9 x (c2reset + share or stepback, even odds) = 21.3 kT/C-like events, + strobe + cmp (docs/noise.md).
* The two parts (R12): n_cf_uv, the charge put on CF (every event above but strobe and cmp), and n_decision_uv, the
* noise of each decision (strobe and cmp), which moves a decision but leaves no charge on CF.
* STROBE low (comparator in reset, its inputs a gate load); Q drives one logic input.
* Source resistors are noiseless: the input's and the bench reference's noise are not the macro's. Sparse
* solver (KLU breaks .noise). Temperature: the corner's.
* A check that can't run fails: each event's plot is checked by name after a 'destroy all', so an event whose
* operating point fails ends the run (exit 1) and prints no figure.
.param vrefm=0.55 vrefn=0.25 vin_v=0.55 tint=14.1n klift=0.70
* the event's configuration (1 = closed): the DC value of each phase pin and of the keepers below
.param s1=1 s2=0 s3=0 s4=1 s6=1 sm=0 sr=1 sf=1
.include $ROOT/analog/adc_core.spice
* supply and bench reference
VSUP vsup 0 {vdd}
RSUP vsup vdd 1 noisy=0
VRMS vrm_s 0 {vrefm}
RRM vrm_s vrefm 20 noisy=0
VRNS vrn_s 0 {vrefn}
RRN vrn_s vrefn 20 noisy=0
VINS vin_s 0 {vin_v} ac 1
RIN vin_s vin 200 noisy=0
* phases: static, through 50 ohm, set by s1..sf per event (configurations from rtl/sar_seq.sv, Nyquist mode)
VP6 p6s 0 {vdd*s6}
RP6 p6s p6 50 noisy=0
VP4 p4s 0 {vdd*s4}
RP4 p4s p4 50 noisy=0
VP1 p1s 0 {vdd*s1}
RP1 p1s p1 50 noisy=0
VPR prs 0 {vdd*sr}
RPR prs pr 50 noisy=0
VPF pfs 0 {vdd*sf}
RPF pfs pf 50 noisy=0
VPM pms 0 {vdd*sm}
RPM pms pm 50 noisy=0
VP3 p3s 0 {vdd*s3}
RP3 p3s p3 50 noisy=0
VP2 p2s 0 {vdd*s2}
RP2 p2s p2 50 noisy=0
RST strobe 0 50 noisy=0
* trim code 8 (nominal)
VT3 t3s 0 {vdd}
RT3 t3s trim3 50 noisy=0
RT2 trim2 0 50 noisy=0
RT1 trim1 0 50 noisy=0
RT0 trim0 0 50 noisy=0
xcore vin vrefm vrefn p1 p2 p3 p4 p6 pm pr pf strobe trim3 trim2 trim1 trim0 q vdd 0 adc_core
* Q drives one logic input
XLN ld q 0 0 sg13_lv_nmos w=0.42u l=0.13u
XLP ld q vdd vdd sg13_lv_pmos w=0.42u l=0.13u
* keepers: noiseless, each at the level the sequence leaves on its node. A static op can't hold a bootstrap's
* charge, so the lifted gates of the closed switches are held through 1 Mohm at LS + 0.70*VDD (k = 0.67..0.73,
* analog/switches.spice; LS = VREFM, or A = VIN for phi4; the phiF trail follows phiF); open ones through 1e15.
* Islands: A and C1T at 0.40 V (C1 at VREFM shared with C2 at VREFN), VG to F across CF (CF is cleared in
* every Nyquist sampling slot), 1e7 ohm (tau = 0.1-0.2 ms; see .optran below), and B at VREFM through 1e12
* (B joins VG through phi6 in the integrator events); corner
* 0.8-1.6 kHz, about the 1 kHz start: it stops the stationary random walk of a node with no DC path (which
* no 64 us conversion sees) from entering the integral below there.
VGL gl 0 {vrefm + klift*vdd}
VGA ga 0 {vin_v + klift*vdd}
RH4 ga xcore.xsw.g_4 {1e6 + 1e15*(1-s4)} noisy=0
RHM gl xcore.xsw.g_m {1e6 + 1e15*(1-sm)} noisy=0
RH2 gl xcore.xsw.g_2 {1e6 + 1e15*(1-s2)} noisy=0
RH1 gl xcore.xsw.g_1 {1e6 + 1e15*(1-s1)} noisy=0
RH6 gl xcore.xsw.g_6 {1e6 + 1e15*(1-s6)} noisy=0
RHF gl xcore.xsw.g_f {1e6 + 1e15*(1-sf)} noisy=0
RHT gl xcore.xsw.g_t {1e6 + 1e15*(1-sf)} noisy=0
RHR gl xcore.xsw.g_r {1e6 + 1e15*(1-sr)} noisy=0
VK vk 0 0.4
RKA vk xcore.a 1e7 noisy=0
RKC vk xcore.c1t 1e7 noisy=0
RKB vrefm xcore.b 1e12 noisy=0
RKF xcore.vg xcore.f 1e7 noisy=0
* comparator: a second instance in its integrating phase, as bench cmp_noise takes it (CLK high; p/n held 0.25 V
* below VDD and xp/xn at VDD through noiseless 1 ohm; output the held current difference), on its own supply and
* reference so that it is isolated from xcore; inputs at VREFM through noiseless 500 ohm, VCNP the input source
VDDC vddc 0 {vdd}
VCNR cnr 0 {vrefm}
RCNN cnr cnn 500 noisy=0
VCNP cnp_s 0 {vrefm} ac 1
RCNP cnp_s cnp 500 noisy=0
VCNK cnk 0 {vdd}
XCN cnp cnn cnk cnq vddc 0 comparator
XCLN cnld cnq 0 0 sg13_lv_nmos w=0.42u l=0.13u
XCLP cnld cnq vddc vddc sg13_lv_pmos w=0.42u l=0.13u
VCHP chp 0 {vdd-0.25}
VCHN chn 0 {vdd-0.25}
VCHX chx 0 {vdd}
RCHP chp xcn.p 1 noisy=0
RCHN chn xcn.n 1 noisy=0
RCHXP chx xcn.xp 1 noisy=0
RCHXN chx xcn.xn 1 noisy=0
HCNP cno1 0 VCHP 1
HCNN cno cno1 VCHN -1
* reference kT/C: a plain resistor and an rppd resistor each with 1 pF (rppd noise check; kT at the corner)
RRF rf 0 10k
CRF rf 0 1p
XRT rt 0 0 rppd w=1u l=12u
CRT rt 0 1p
* operating point: transient from a uic start, no DC iteration (the bias's start-up and the latches defeat
* gmin and source stepping). Each event sets its own in the control block: 10 us in 5 ns steps where closed
* switches drive every node that counts (the bias starts within it); where an island sits in the loop
* (integrator phases, F held aside), 20 us in 5 ns steps with every source ramped up over the first 5 us, so
* that the islands rise with A and VOP and the op-amp never rails. Without the ramp the island is left to
* its 1e7 keeper (tau 0.1-0.2 ms): a 500 us op in 50 ns steps settled it at tt_27C_1v20 (transfer and share
* within 1.3% and 2.7% of the ramped op's figures, on an earlier netlist) but stopped, 'timestep too small', at 85 C.
* 5 ns steps, not 1 ns: every _uv figure of the table within 0.006% of the 1 ns run's at all four corners
* (n_total_uv 212.156 both at tt_27C_1v20), in a quarter of the time (149 s against 560 s a corner).
.optran 0 0 0 5n 10u 0
.control
set num_threads=1
* Sparse 1.3, not KLU: KLU breaks .noise (tool notes)
option sparse
set tintv = 14.1e-9
* -- sample: phi6 opens at h12 of the sampling slot, VIN = 0.25 V
alterparam s1=1
alterparam s2=0
alterparam s3=0
alterparam s4=1
alterparam s6=1
alterparam sm=0
alterparam sr=1
alterparam sf=1
alterparam vin_v=0.25
reset
destroy all
optran 0 0 0 5n 10u 0
noise v(xcore.a, xcore.b) vins dec 20 1k 10g
setplot noise1
strcmp nzok $curplot noise1
if $nzok <> 0
  echo "error: event samp0 did not run (operating point or noise analysis failed)"
  quit 1
end
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let tint = $tintv
let topnv = onoise_spectrum[n-1]*1e9
echo "samp0_d10g_nv = $&topnv"
let w = 1 + 0*f
let g = s*w
let acc = 0
let acclf = 0
let k = 0
while k < n - 1
  let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  if f[k+1] < 100.1e3
    let acclf = acc
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let lfp = 100*acclf/acc
let rms = sqrt(acc)*1e6
set samp0 = "$&rms"
set tail_samp0 = "$&tailp"
echo "samp0_tail_pct = $&tailp"
echo "samp0_lf_pct = $&lfp"
* -- sample, VIN = 0.55 V
alterparam s1=1
alterparam s2=0
alterparam s3=0
alterparam s4=1
alterparam s6=1
alterparam sm=0
alterparam sr=1
alterparam sf=1
alterparam vin_v=0.55
reset
destroy all
optran 0 0 0 5n 10u 0
noise v(xcore.a, xcore.b) vins dec 20 1k 10g
setplot noise1
strcmp nzok $curplot noise1
if $nzok <> 0
  echo "error: event samp1 did not run (operating point or noise analysis failed)"
  quit 1
end
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let tint = $tintv
let topnv = onoise_spectrum[n-1]*1e9
echo "samp1_d10g_nv = $&topnv"
let w = 1 + 0*f
let g = s*w
let acc = 0
let acclf = 0
let k = 0
while k < n - 1
  let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  if f[k+1] < 100.1e3
    let acclf = acc
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let lfp = 100*acclf/acc
let rms = sqrt(acc)*1e6
set samp1 = "$&rms"
set tail_samp1 = "$&tailp"
echo "samp1_tail_pct = $&tailp"
echo "samp1_lf_pct = $&lfp"
* -- sample, VIN = 0.85 V
alterparam s1=1
alterparam s2=0
alterparam s3=0
alterparam s4=1
alterparam s6=1
alterparam sm=0
alterparam sr=1
alterparam sf=1
alterparam vin_v=0.85
reset
destroy all
optran 0 0 0 5n 10u 0
noise v(xcore.a, xcore.b) vins dec 20 1k 10g
setplot noise1
strcmp nzok $curplot noise1
if $nzok <> 0
  echo "error: event samp2 did not run (operating point or noise analysis failed)"
  quit 1
end
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let tint = $tintv
let topnv = onoise_spectrum[n-1]*1e9
echo "samp2_d10g_nv = $&topnv"
let w = 1 + 0*f
let g = s*w
let acc = 0
let acclf = 0
let k = 0
while k < n - 1
  let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  if f[k+1] < 100.1e3
    let acclf = acc
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let lfp = 100*acclf/acc
let rms = sqrt(acc)*1e6
set samp2 = "$&rms"
set tail_samp2 = "$&tailp"
echo "samp2_tail_pct = $&tailp"
echo "samp2_lf_pct = $&lfp"
* -- c1: phi1 opens at h13
alterparam s1=1
alterparam s2=0
alterparam s3=0
alterparam s4=1
alterparam s6=0
alterparam sm=0
alterparam sr=1
alterparam sf=1
alterparam vin_v=0.55
reset
destroy all
optran 0 0 0 5n 10u 0
noise v(xcore.c1t, vrefn) vins dec 20 1k 10g
setplot noise1
strcmp nzok $curplot noise1
if $nzok <> 0
  echo "error: event c1 did not run (operating point or noise analysis failed)"
  quit 1
end
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let tint = $tintv
let topnv = onoise_spectrum[n-1]*1e9
echo "c1_d10g_nv = $&topnv"
let w = 1 + 0*f
let g = s*w
let acc = 0
let acclf = 0
let k = 0
while k < n - 1
  let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  if f[k+1] < 100.1e3
    let acclf = acc
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let lfp = 100*acclf/acc
let rms = sqrt(acc)*1e6
set c1 = "$&rms"
set tail_c1 = "$&tailp"
echo "c1_tail_pct = $&tailp"
echo "c1_lf_pct = $&lfp"
* -- cfreset: phiR opens at h14 with phiF closed
alterparam s1=0
alterparam s2=0
alterparam s3=0
alterparam s4=0
alterparam s6=0
alterparam sm=0
alterparam sr=1
alterparam sf=1
alterparam vin_v=0.55
reset
destroy all
optran 0 0 0 5n 10u 0
noise v(xcore.vg, xcore.f) vins dec 20 1k 10g
setplot noise1
strcmp nzok $curplot noise1
if $nzok <> 0
  echo "error: event cfr did not run (operating point or noise analysis failed)"
  quit 1
end
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let tint = $tintv
let topnv = onoise_spectrum[n-1]*1e9
echo "cfr_d10g_nv = $&topnv"
let w = 1 + 0*f
let g = s*w
let acc = 0
let acclf = 0
let k = 0
while k < n - 1
  let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  if f[k+1] < 100.1e3
    let acclf = acc
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let lfp = 100*acclf/acc
let rms = sqrt(acc)*1e6
set cfr = "$&rms"
set tail_cfr = "$&tailp"
echo "cfr_tail_pct = $&tailp"
echo "cfr_lf_pct = $&lfp"
* -- transfer: phiF would open at h6 of a kept MSB (phiM phi6 phiF closed)
alterparam s1=0
alterparam s2=0
alterparam s3=0
alterparam s4=0
alterparam s6=1
alterparam sm=1
alterparam sr=0
alterparam sf=1
alterparam vin_v=0.55
reset
destroy all
optran 0 0 0 5n 20u 5u
noise v(xcore.f, xcore.vg) vins dec 20 1k 10g
setplot noise1
strcmp nzok $curplot noise1
if $nzok <> 0
  echo "error: event tra did not run (operating point or noise analysis failed)"
  quit 1
end
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let tint = $tintv
let topnv = onoise_spectrum[n-1]*1e9
echo "tra_d10g_nv = $&topnv"
let w = 1 + 0*f
let g = s*w
let acc = 0
let acclf = 0
let k = 0
while k < n - 1
  let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  if f[k+1] < 100.1e3
    let acclf = acc
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let lfp = 100*acclf/acc
let rms = sqrt(acc)*1e6
set tra = "$&rms"
set tail_tra = "$&tailp"
echo "tra_tail_pct = $&tailp"
echo "tra_lf_pct = $&lfp"
* -- strobe at h5 of the MSB slot: the op-amp's live noise at VOP
alterparam s1=0
alterparam s2=0
alterparam s3=0
alterparam s4=0
alterparam s6=1
alterparam sm=1
alterparam sr=0
alterparam sf=1
alterparam vin_v=0.55
reset
destroy all
optran 0 0 0 5n 20u 5u
noise v(xcore.vop, vrefm) vins dec 20 1k 10g
setplot noise1
strcmp nzok $curplot noise1
if $nzok <> 0
  echo "error: event stm did not run (operating point or noise analysis failed)"
  quit 1
end
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let tint = $tintv
let topnv = onoise_spectrum[n-1]*1e9
echo "stm_d10g_nv = $&topnv"
let w = (sin(pi*f*tint)/(pi*f*tint))^2
let g = s*w
let acc = 0
let acclf = 0
let k = 0
while k < n - 1
  let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  if f[k+1] < 100.1e3
    let acclf = acc
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let lfp = 100*acclf/acc
let rms = sqrt(acc)*1e6
set stm = "$&rms"
set tail_stm = "$&tailp"
echo "stm_tail_pct = $&tailp"
echo "stm_lf_pct = $&lfp"
let w = 1 + 0*f
let g = s*w
let acc = 0
let acclf = 0
let k = 0
while k < n - 1
  let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  if f[k+1] < 100.1e3
    let acclf = acc
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let lfp = 100*acclf/acc
let rms = sqrt(acc)*1e6
set stmraw = "$&rms"
set tail_stmraw = "$&tailp"
echo "stmraw_tail_pct = $&tailp"
* -- stepback: phiF opens at h14 of a 0 bit (phi3 phi6 phiF closed)
alterparam s1=0
alterparam s2=0
alterparam s3=1
alterparam s4=0
alterparam s6=1
alterparam sm=0
alterparam sr=0
alterparam sf=1
alterparam vin_v=0.55
reset
destroy all
optran 0 0 0 5n 20u 5u
noise v(xcore.f, xcore.vg) vins dec 20 1k 10g
setplot noise1
strcmp nzok $curplot noise1
if $nzok <> 0
  echo "error: event stb did not run (operating point or noise analysis failed)"
  quit 1
end
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let tint = $tintv
let topnv = onoise_spectrum[n-1]*1e9
echo "stb_d10g_nv = $&topnv"
let w = 1 + 0*f
let g = s*w
let acc = 0
let acclf = 0
let k = 0
while k < n - 1
  let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  if f[k+1] < 100.1e3
    let acclf = acc
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let lfp = 100*acclf/acc
let rms = sqrt(acc)*1e6
set stb = "$&rms"
set tail_stb = "$&tailp"
echo "stb_tail_pct = $&tailp"
echo "stb_lf_pct = $&lfp"
* -- c2reset: phi3 opens at h20 (phiR phi6 phi3 closed, phiF open)
alterparam s1=0
alterparam s2=0
alterparam s3=1
alterparam s4=0
alterparam s6=1
alterparam sm=0
alterparam sr=1
alterparam sf=0
alterparam vin_v=0.55
reset
destroy all
optran 0 0 0 5n 20u 5u
noise v(xcore.a, xcore.b) vins dec 20 1k 10g
setplot noise1
strcmp nzok $curplot noise1
if $nzok <> 0
  echo "error: event c2r did not run (operating point or noise analysis failed)"
  quit 1
end
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let tint = $tintv
let topnv = onoise_spectrum[n-1]*1e9
echo "c2r_d10g_nv = $&topnv"
let w = 1 + 0*f
let g = s*w
let acc = 0
let acclf = 0
let k = 0
while k < n - 1
  let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  if f[k+1] < 100.1e3
    let acclf = acc
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let lfp = 100*acclf/acc
let rms = sqrt(acc)*1e6
set c2r = "$&rms"
set tail_c2r = "$&tailp"
echo "c2r_tail_pct = $&tailp"
echo "c2r_lf_pct = $&lfp"
* -- share: phiF opens at h6 of a kept bit (phi2 phi6 phiF closed)
alterparam s1=0
alterparam s2=1
alterparam s3=0
alterparam s4=0
alterparam s6=1
alterparam sm=0
alterparam sr=0
alterparam sf=1
alterparam vin_v=0.55
reset
destroy all
optran 0 0 0 5n 20u 5u
noise v(xcore.f, xcore.vg) vins dec 20 1k 10g
setplot noise1
strcmp nzok $curplot noise1
if $nzok <> 0
  echo "error: event sha did not run (operating point or noise analysis failed)"
  quit 1
end
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let tint = $tintv
let topnv = onoise_spectrum[n-1]*1e9
echo "sha_d10g_nv = $&topnv"
let w = 1 + 0*f
let g = s*w
let acc = 0
let acclf = 0
let k = 0
while k < n - 1
  let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  if f[k+1] < 100.1e3
    let acclf = acc
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let lfp = 100*acclf/acc
let rms = sqrt(acc)*1e6
set sha = "$&rms"
set tail_sha = "$&tailp"
echo "sha_tail_pct = $&tailp"
echo "sha_lf_pct = $&lfp"
* -- strobe at h5 of bit 2
alterparam s1=0
alterparam s2=1
alterparam s3=0
alterparam s4=0
alterparam s6=1
alterparam sm=0
alterparam sr=0
alterparam sf=1
alterparam vin_v=0.55
reset
destroy all
optran 0 0 0 5n 20u 5u
noise v(xcore.vop, vrefm) vins dec 20 1k 10g
setplot noise1
strcmp nzok $curplot noise1
if $nzok <> 0
  echo "error: event sts did not run (operating point or noise analysis failed)"
  quit 1
end
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let tint = $tintv
let topnv = onoise_spectrum[n-1]*1e9
echo "sts_d10g_nv = $&topnv"
let w = (sin(pi*f*tint)/(pi*f*tint))^2
let g = s*w
let acc = 0
let acclf = 0
let k = 0
while k < n - 1
  let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  if f[k+1] < 100.1e3
    let acclf = acc
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let lfp = 100*acclf/acc
let rms = sqrt(acc)*1e6
set sts = "$&rms"
set tail_sts = "$&tailp"
echo "sts_tail_pct = $&tailp"
echo "sts_lf_pct = $&lfp"
let w = 1 + 0*f
let g = s*w
let acc = 0
let acclf = 0
let k = 0
while k < n - 1
  let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  if f[k+1] < 100.1e3
    let acclf = acc
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let lfp = 100*acclf/acc
let rms = sqrt(acc)*1e6
set stsraw = "$&rms"
set tail_stsraw = "$&tailp"
echo "stsraw_tail_pct = $&tailp"
* -- cmp: the comparator's integrating phase, input-referred to VCNP, weighted by sinc^2(pi f Tint) from 10 kHz
* (slower noise is offset drift over a conversion), as bench cmp_noise takes it, with Tint the bench's 14.1 ns
alterparam s1=1
alterparam s2=0
alterparam s3=0
alterparam s4=1
alterparam s6=1
alterparam sm=0
alterparam sr=1
alterparam sf=1
alterparam vin_v=0.55
reset
destroy all
optran 0 0 0 5n 10u 0
noise v(cno) vcnp dec 20 1k 10g
setplot noise1
strcmp nzok $curplot noise1
if $nzok <> 0
  echo "error: event cmp did not run (operating point or noise analysis failed)"
  quit 1
end
let f = frequency
let s = inoise_spectrum^2
let n = length(f)
let tint = $tintv
let w = (sin(pi*f*tint)/(pi*f*tint))^2
let g = s*w
let acc = 0
let k = 0
while k < n - 1
  if f[k] >= 10k
    let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let rms = sqrt(acc)*1e6
set cmpn = "$&rms"
set tail_cmpn = "$&tailp"
echo "cmp_tail_pct = $&tailp"
* -- reference kT/C of 1 pF through a plain resistor
alterparam s1=1
alterparam s2=0
alterparam s3=0
alterparam s4=1
alterparam s6=1
alterparam sm=0
alterparam sr=1
alterparam sf=1
alterparam vin_v=0.55
reset
destroy all
optran 0 0 0 5n 10u 0
noise v(rf) vins dec 20 1k 10g
setplot noise1
strcmp nzok $curplot noise1
if $nzok <> 0
  echo "error: event refr did not run (operating point or noise analysis failed)"
  quit 1
end
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let tint = $tintv
let topnv = onoise_spectrum[n-1]*1e9
echo "refr_d10g_nv = $&topnv"
let w = 1 + 0*f
let g = s*w
let acc = 0
let acclf = 0
let k = 0
while k < n - 1
  let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  if f[k+1] < 100.1e3
    let acclf = acc
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let lfp = 100*acclf/acc
let rms = sqrt(acc)*1e6
set refr = "$&rms"
set tail_refr = "$&tailp"
echo "refr_tail_pct = $&tailp"
echo "refr_lf_pct = $&lfp"
* -- reference kT/C of 1 pF through rppd
alterparam vin_v=0.55
reset
destroy all
optran 0 0 0 5n 10u 0
noise v(rt) vins dec 20 1k 10g
setplot noise1
strcmp nzok $curplot noise1
if $nzok <> 0
  echo "error: event refp did not run (operating point or noise analysis failed)"
  quit 1
end
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let tint = $tintv
let topnv = onoise_spectrum[n-1]*1e9
echo "refp_d10g_nv = $&topnv"
let w = 1 + 0*f
let g = s*w
let acc = 0
let acclf = 0
let k = 0
while k < n - 1
  let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  if f[k+1] < 100.1e3
    let acclf = acc
  end
  let k = k + 1
end
let tailp = 100*g[n-1]*f[n-1]/acc
let lfp = 100*acclf/acc
let rms = sqrt(acc)*1e6
set refp = "$&rms"
set tail_refp = "$&tailp"
echo "refp_tail_pct = $&tailp"
echo "refp_lf_pct = $&lfp"
* -- table
let nsamp = max(max($samp0, $samp1), $samp2)
let nc1 = $c1
let ncfr = $cfr
let ntra = $tra
let nstb = $stb
let nc2r = $c2r
let nsha = $sha
let nstr = max($stm, $sts)
let nstrraw = max($stmraw, $stsraw)
let ncmp = $cmpn
let ktc10 = $refr/sqrt(10)
let rppd_ratio = $refp/$refr
let thermal2 = nsamp^2 + ncfr^2 + nc1^2/3 + 0.5*(ntra^2 + nstb^2) + 9*(nc2r^2 + 0.5*nsha^2 + 0.5*nstb^2)
let ncf = sqrt(thermal2)
let ndec = sqrt(nstr^2 + ncmp^2)
let ntot = sqrt(thermal2 + nstr^2 + ncmp^2)
let events = thermal2/ktc10^2
let nq = 0.289*586
let snr = 20*log10(0.150/(sqrt(ntot^2 + nq^2)*1e-6))
let tailmax = max(max(max(max($tail_samp0, $tail_samp1), max($tail_samp2, $tail_c1)), max(max($tail_cfr, $tail_tra), max(max($tail_stb, $tail_c2r), max($tail_sha, max($tail_stm, $tail_sts))))), $tail_cmpn)
echo "noise table: estimates from .noise (ngspice has no periodic noise analysis), input-referred rms, uV"
echo "n_sample_vin025_uv = $samp0"
echo "n_sample_vin055_uv = $samp1"
echo "n_sample_vin085_uv = $samp2"
echo "n_sample_uv = $&nsamp"
echo "n_cfreset_uv = $&ncfr"
echo "n_c1_uv = $&nc1"
echo "n_transfer_uv = $&ntra"
echo "n_stepback_uv = $&nstb"
echo "n_c2reset_uv = $&nc2r"
echo "n_share_uv = $&nsha"
echo "n_opamp_strobe_msb_uv = $stm"
echo "n_opamp_strobe_bits_uv = $sts"
echo "n_opamp_strobe_unweighted_uv = $&nstrraw"
echo "n_opamp_strobe_uv = $&nstr"
echo "n_cmp_uv = $&ncmp"
echo "n_cf_uv = $&ncf"
echo "n_decision_uv = $&ndec"
echo "ktc_10pf_uv = $&ktc10"
echo "rppd_noise_ratio = $&rppd_ratio"
echo "thermal_count = 21.33"
echo "thermal_events_ktc = $&events"
echo "tail_max_pct = $&tailmax"
* a check that can't pass fails: every integral converged, rppd noisy like a plain resistor. The kit's cap_cmim
* has 55 mohm in series (capacitors_mod.lib): across the parallel units of C2 and CF a white floor of about
* 0.008 nV/rtHz on the terminal voltages, noise of no stored charge, that reaches 2% of an event's power by
* 10 GHz; a falling tail beyond 10 GHz with 5% of the power would be an unconverged integral
if tailmax > 5
  echo "error: a noise integral has not converged at 10 GHz"
  quit 1
end
if abs(rppd_ratio - 1) > 0.05
  echo "error: rppd noise in .noise differs from a plain resistor's"
  quit 1
end
echo "n_total_uv = $&ntot"
echo "snr_db = $&snr"
.endc
.end
