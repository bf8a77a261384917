* opamp: two-stage Miller op-amp, cascoded NMOS input pair, PMOS second stage, Cc with nulling rppd
* Ports: INP (+, at VREFM 0.55 V), INN (-, virtual ground VG), OUT (VOP, 0.25-0.85 V),
*        VBN (bias from cell bias: I(MN1)/3 per 4u/2u finger), VDD (1.08-1.32 V), VSS (0 V)
* Budget: <= 160 uA (<= 172 uA with the bias at every corner); GBW >= 15 MHz into ~6 pF; gain >= 66 dB
*         at ss_m40C_1v08; PM >= 60 deg as integrator, >= 45 deg in unity gain into C2 (10 pF);
*         tail Vds >= Vdsat + 50 mV at ss_m40C_1v08.
* Second cut: the bias is PTAT (constant gm), so the current at ff_85C_1v32 is ~2.4x that at
* ss_m40C_1v08 while GBW must hold at the slow corners with Cc at +10%: every device that sets gm
* runs in weak inversion (gm/Id near its limit), and Cc is 5 pF (docs/failures.md, op-amp).
* Junction areas (as/ad/ps/pd) come from the kit's pre-layout formulas (left at 0, z1/z2 defaults).
.subckt opamp INP INN OUT VBN VDD VSS
* M1/M2: input pair, separate instances (own mismatch draws); W/L = 240u/1u in 10u fingers keeps the
*        pair in weak inversion at every corner: gm/Id 37 /V at ss_m40C_1v08 (21 uA each, 0.76 mS),
*        22 /V at ff_85C_1v32 (53 uA); at 2/3 of the bias diode MN1's current density (~0.15 against
*        0.22 uA/um at tt), both in weak inversion, so gm follows 1/R. L = 1u from the Vth(L) sweep at
*        ss_m40C_1v08 (bench vth_l: 0.33 V at 1u, 0.31 V at 2u); the gate area is the first cut's
*        (240 um2, same offset spread), W/L four times it. 160u/1u gave 5% less GBW and left integ_step
*        3.99 mV against 3.72 mV at ss_m40C_1v08. Tail margin 151 mV there.
XM1 S1  INP TAIL VSS sg13_lv_nmos w=240u l=1u ng=24
XM2 S2  INN TAIL VSS sg13_lv_nmos w=240u l=1u ng=24
* M1C/M2C: NMOS cascodes; the kit's NMOS has gds/Id ~ 0.5 /V at any L (0.49 at 2u, 0.36 at 6u, tt),
*          so without them the first stage gives only ~30 (29.5 dB; docs/failures.md, op-amp).
XM1C X  VCN S1 VSS sg13_lv_nmos w=60u l=1u ng=6
XM2C D2 VCN S2 VSS sg13_lv_nmos w=60u l=1u ng=6
* M3/M4: PMOS mirror load, L = 2u (gds/Id 0.05 /V), W = 80u leaves X room above the cascodes at
*        1.08 V (X at 0.64 V at ss_m40C_1v08, opamp_ac operating point).
XM3 D2  D2  VDD VDD sg13_lv_pmos w=80u l=2u ng=8
XM4 X   D2  VDD VDD sg13_lv_pmos w=80u l=2u ng=8
* M8/M9: cascode bias; M8 sources 2/78 of the tail's current (1-3 uA), M9 a diode from VCN to TAIL,
*        so that Vds(M1) = Vgs(M9) - Vgs(M1C) tracks the tail node over corners. M8's current returns
*        through M9 into the tail, so it is taken from the pair: kept small.
* M10/M11: M8's gate from VBN (M10: two fingers of the tail's 4u/2u, mirrored by the diode M11 = M8).
*        M8 first took its gate from D2, and VCN turned on the cascodes that feed D2: a state with no
*        current, left only by leakage (VCN at 0.12-0.21 V for 8 us and more in a unity-gain start-up
*        of the extracted op-amp at ss_m40C_1v08; docs/failures.md, layout). From VBN, M8 conducts as
*        soon as the bias cell has started, whatever the pair does.
XM10 VCP VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XM11 VCP VCP VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XM8 VCN VCP VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XM9 VCN VCN TAIL VSS sg13_lv_nmos w=1u l=2u ng=1
* M5: tail, 78 fingers of 4u/2u, each 1/3 of the bias cell's MN1: 43 uA at ss_m40C_1v08, 72 uA at tt,
*     108 uA at ff_85C_1v32: the count that the 172 uA at ff_85C_1v32 allows with the bias and the
*     sink (opamp_ac idd_ua 164 there).
XM5 TAIL VBN VSS VSS sg13_lv_nmos w=312u l=2u ng=78
* M6: second stage PMOS, W/L = 240u/1u: weak inversion, gm6 0.65 mS at 22 uA (ss_m40C_1v08, gm/Id 30)
*     puts p2 = gm6/CL near 19 MHz with the integrator's ~5.5 pF (by hand); 60u/1u ran at gm/Id 10
*     at ss_85C_1v08 (first cut), 240u/1u at 19 there.
XM6 OUT X   VDD VDD sg13_lv_pmos w=240u l=1u ng=24
* M7: second-stage sink, 31 fingers of 4u/2u: 22 uA at ss_m40C_1v08, 33 uA at tt, 47 uA at ff_85C_1v32;
*     sets M6's current (gm6, p2). XCB/XRB couple X onto its gate above their RC corner, so a falling
*     VOP (X rising) drives M7 beyond its quiescent current: the sink is class AB on transients.
XM7 OUT G7 VSS VSS sg13_lv_nmos w=124u l=2u ng=31
XCB X G7 cap_cmim w=36.5u l=36.5u
* XRB: drawn bent into ten stripes (b = 9) of 33.39u: the model's leff = 10 x 33.39u + 9 bends
*      (2 weff/kappa + ps = 0.677u each) = 340.0u, the straight 340u of the schematic before the
*      layout, so its resistance is unchanged (layout/opamp.py).
XRB G7 VBN VSS rhigh w=0.5u l=33.39u b=9 ps=0.18u
* Cc: 5 pF Miller cap, cap_cmim 57.74u x 57.74u = 3334 um2 x 1.5 fF/um2: opamp_ac gbw_mhz 18.5 at
*     ss_m40C_1v08 with Cc at +10%; 6 pF missed 15 MHz within the 172 uA (docs/failures.md, op-amp). Its
*     sampled noise 2kT/(beta*Cc) is ~66 uV at 85 C, beta 0.45 (hand estimate; .noise gives the figure).
XCC OUT Z cap_cmim w=57.74u l=57.74u
* Rz: nulling resistor, rppd 1u x 9.5u = 9.5 sq x 260 ohm + heads ~ 2.5 kohm, above 1/gm6
*     (1.2-1.6 kohm): unity-gain PM into C2 >= 49.8 deg (8u: 45.8 deg at ff_85C_1v32 with a 160u
*     pair). A larger Rz puts a pole-zero doublet under the loop's crossover and slows the
*     integrator's settling (docs/failures.md, op-amp).
XRZ Z X VSS rppd w=1u l=9.5u
* Wire loads: the estimates that stood here (X 4 fF, TAIL 3 fF, OUT 6 fF) are removed; the
* extraction of layout/opamp.py gives them now (signoff/layout_opamp.toml).
.ends opamp
