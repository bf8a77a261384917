* switches: the eight switches of the DAC with their drivers (phi4 VIN-A, phiM VREFM-A, phi3 VREFN-A, phi2 C1T-A,
* phi1 C1T-VREFM, phi6 B-VG, phiF F-VOP as a T through the held node FM, phiR VOP-VG); P1..PF close at VDD
* (1.08..1.32 V); signal nodes 0.25..0.85 V.
* Budget: Ron at ss_m40C_1v08 phiM phi2 phi6 phiF <= 400, phiR <= 2k, phi3 <= 10k, phi1 phi4 <= 20k ohm; gate to
* source or drain <= 1.65 V. Junction areas from the kit's pre-layout formulas; history in docs/failures.md.
*
* Lifted gate: off, MC charges Cb's top Y to VDD and MXL holds its bottom X at VSS; on, MT joins Y to the gate G and
* MXS joins X to LS, so G = LS + k*VDD, k = Cb/(Cb + gate load) = 0.73 at ss_m40C, 0.67 at ff_85C. LS is VREFM (VOP
* may sit at a rail when phiF or phiR closes, so tracking it would pass 2 V), node A for phi4 (G - A = k*VDD).
* MT's gate p follows X while on (MPS) and sits at VDD while off (MPH); phiM and phi1, which have no dummy, take b_s
* instead (MT's Vsg then Y, the lifted level against 0 V). MGC cascodes the pull-down MGD.
* Drivers: b_s = not Ps (PMOS gate, pull-downs), d_s = Ps buffered (starts the bootstrap, the dummy's off phase).
* Dummies: half W (phiR's NMOS a little less, the trail's a little more), S = D on the node, gate lifted on the
* opposite phase: phi6 on B, phiF on F, phiR on VG, phi2 on C1T and A (phi6's VG side is driven in unity gain when
* phi6 opens); phiF's series switch has plain (not lifted) half dummies on FM.
.subckt switches VIN VREFM VREFN A B C1T VG F VOP P1 P2 P3 P4 P6 PM PR PF VDD VSS
*
* ---- phi4: VIN-A, Ron <= 20 kohm (sampling, 11 h = 2.75 us into 10 pF: 13.7 tau at 20 kohm); lifted from A ----------
* N: 1u: 4.4 kohm worst over VIN at ss_m40C_1v08 (Vgs = k*VDD = 0.79 V; switch_ron with MXS4 stacked); P: 0.5u
XMN4 VIN g_4 A VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP4 VIN b_4 A VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* drivers: minimum inverters (load: one 0.5u PMOS gate and the bootstrap's 1u pull-downs, under 5 fF)
XNI4A b_4 P4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI4A b_4 P4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNI4B d_4 b_4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI4B d_4 b_4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* bootstrap: MC/MXL recharge Cb in < 5 ns of the 250 ns off phase; MT/MXS 1-2u settle G in ~1 ns; Cb = 30 fF for k = 0.73
XMC4  y_4 g_4 VDD y_4 sg13_lv_pmos w=1u l=0.13u ng=1
XMXL4 x_4 b_4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* MXS as a stack of two 1u/0.13u: off (gate at 0, X held at VSS) one device leaked 0.68 nA out of A at ff_85C_1v32 (.op of
* this block), 35 uV a microsecond on A while it floats after phi3; the stack leaks about 0.19 nA, near the 0.27 nA that
* phi2's lifted A-side dummy lets in through its gate. A longer L leaks more here (0.3u: 3.9 nA, 1u: 6.1 nA)
XMXS4 x_4 g_4 s_4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMXS4B s_4 g_4 A VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMT4  g_4 p_4 y_4 y_4 sg13_lv_pmos w=2u l=0.13u ng=1
XMPS4 p_4 d_4 x_4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPH4 p_4 d_4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMGC4 g_4 VDD q_4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMGD4 q_4 b_4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCB4  y_4 x_4 cap_cmim w=4.5u l=4.5u
*
* ---- phiM: VREFM-A, Ron <= 400 ohm (MSB transfer); lifted from VREFM -------------------------------------------------
* N: 7u: 315 ohm at 0.55 V at ss_m40C_1v08 (Vgs = k*VDD = 0.79 V; switch_ron); P: 1.4u, a fifth, helps at tt/ff only
XMNM VREFM g_m A VSS sg13_lv_nmos w=7u l=0.13u ng=1
XMPM VREFM b_m A VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
XNIMA b_m PM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPIMA b_m PM VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* bootstrap as phi4; Cb = 69 fF for k = 0.73 with the 7u gate (about 20 fF) and the bootstrap's own 12 fF
XMCM  y_m g_m VDD y_m sg13_lv_pmos w=1u l=0.13u ng=1
XMXLM x_m b_m VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMXSM x_m g_m VREFM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMTM  g_m b_m y_m y_m sg13_lv_pmos w=2u l=0.13u ng=1
XMGCM g_m VDD q_m VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMGDM q_m b_m VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCBM  y_m x_m cap_cmim w=6.8u l=6.8u
*
* ---- phi3: VREFN-A, plain NMOS, Ron <= 10 kohm (block budget); the integrator's step-back sets it lower ---------
* N: 4u, about 600 ohm at 0.25 V (Vgs = VDD - 0.25 = 0.83 V at ss_m40C_1v08); a PMOS would be off at 0.25 V.
*    The MSB step-back moves A by 0.3 V through this switch into C2 (10 pF): integrator_settling (0.29 mV 200 ns
*    after the edge) needs tau <= ~25 ns, so Ron well under 2.5 kohm at the slow corners; 1u (2.4 kohm, tau ~39 ns
*    read on A at ss_m40C_1v08) left 3.7 mV there (integ_step).
XMN3 VREFN d_3 A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XNI3A b_3 P3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI3A b_3 P3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* last driver 1u/2u: it drives the 4u gate and the dummy's inverter
XNI3B d_3 b_3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPI3B d_3 b_3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* dummy on A: N 1.8u, S = D = A; gate e_3 = not d_3, so the dummy closes only after the switch has opened. What phi3's
* opening leaves on A stays there until a stepped-back slot's phi3 returns A to VREFN with phiF closed, so it lands
* on CF as that slot's error (bit_cycle step_err_uv). Half size (2u) left +37 uV, 2.5u +122 uV, 3u +210 uV at
* tt_27C_1v20 (scratch copies of bit_cycle): about 170 uV per um, zero near 1.8u.
XDN3 A e_3 A VSS sg13_lv_nmos w=1.8u l=0.13u ng=1
XNI3C e_3 d_3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI3C e_3 d_3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
*
* ---- phi2: C1T-A, Ron <= 400 ohm (charge sharing); lifted from VREFM (charge for the bootstrap comes from VREFM,
* never from the floating C1T-A pair) ---------------------------------------------------------------------------------
* N: 7u: 293 ohm worst (0.55 V) at ss_m40C_1v08; P: 1.4u
XMN2 C1T g_2 A VSS sg13_lv_nmos w=7u l=0.13u ng=1
XMP2 C1T b_2 A VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
XNI2A b_2 P2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPI2A b_2 P2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNI2B d_2 b_2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI2B d_2 b_2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMC2  y_2 g_2 VDD y_2 sg13_lv_pmos w=1u l=0.13u ng=1
XMXL2 x_2 b_2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMXS2 x_2 g_2 VREFM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMT2  g_2 p_2 y_2 y_2 sg13_lv_pmos w=2u l=0.13u ng=1
XMPS2 p_2 d_2 x_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPH2 p_2 d_2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMGC2 g_2 VDD q_2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMGD2 q_2 b_2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCB2  y_2 x_2 cap_cmim w=6.8u l=6.8u
* dummies on C1T and on A: N 3.5u and P 0.7u each (half of the switch on each side), S = D on the node, gate lifted
* from VREFM while phi2 is open. C1T keeps the charge of phi2's opening into the next bit, and the floating C1T-A pair
* lends the channel charge while phi2 is closed: a half dummy on each side returns it at closing and takes it at opening.
XDN2C C1T e_2 C1T VSS sg13_lv_nmos w=3.5u l=0.13u ng=1
XDP2C C1T d_2 C1T VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
XDN2A A e_2 A VSS sg13_lv_nmos w=3.5u l=0.13u ng=1
XDP2A A d_2 A VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
XEC2  ye_2 e_2 VDD ye_2 sg13_lv_pmos w=1u l=0.13u ng=1
XEXL2 xe_2 d_2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEXS2 xe_2 e_2 VREFM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XET2  e_2 pe_2 ye_2 ye_2 sg13_lv_pmos w=2u l=0.13u ng=1
XEPS2 pe_2 b_2 xe_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XEPH2 pe_2 b_2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XEGC2 e_2 VDD qe_2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEGD2 qe_2 d_2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEB2  ye_2 xe_2 cap_cmim w=6.2u l=6.2u
*
* ---- phi1: C1T-VREFM, Ron <= 20 kohm (charges C1 to V0 over 12 h); lifted from VREFM --------------------------------
* N: 0.5u: 7.9 kohm at 0.55 V at ss_m40C_1v08; P: 0.5u
XMN1 C1T g_1 VREFM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 C1T b_1 VREFM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNI1A b_1 P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI1A b_1 P1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMC1  y_1 g_1 VDD y_1 sg13_lv_pmos w=1u l=0.13u ng=1
XMXL1 x_1 b_1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMXS1 x_1 g_1 VREFM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMT1  g_1 b_1 y_1 y_1 sg13_lv_pmos w=2u l=0.13u ng=1
XMGC1 g_1 VDD q_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMGD1 q_1 b_1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCB1  y_1 x_1 cap_cmim w=4.5u l=4.5u
*
* ---- phi6: B-VG, Ron <= 400 ohm (in series with every transfer); lifted from VREFM; half-size dummy on B -------------
* N: 7u: 310 ohm at 0.55 V at ss_m40C_1v08; P: 1.4u
XMN6 B g_6 VG VSS sg13_lv_nmos w=7u l=0.13u ng=1
XMP6 B b_6 VG VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
XNI6A b_6 P6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPI6A b_6 P6 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNI6B d_6 b_6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI6B d_6 b_6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMC6  y_6 g_6 VDD y_6 sg13_lv_pmos w=1u l=0.13u ng=1
XMXL6 x_6 b_6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMXS6 x_6 g_6 VREFM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMT6  g_6 p_6 y_6 y_6 sg13_lv_pmos w=2u l=0.13u ng=1
XMPS6 p_6 d_6 x_6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPH6 p_6 d_6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMGC6 g_6 VDD q_6 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMGD6 q_6 b_6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCB6  y_6 x_6 cap_cmim w=6.8u l=6.8u
* dummy on B: N 3.5u and P 0.7u (half of the switch), S = D = B; its gate lifted from VREFM while phi6 is open
XDN6 B e_6 B VSS sg13_lv_nmos w=3.5u l=0.13u ng=1
XDP6 B d_6 B VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
XEC6  ye_6 e_6 VDD ye_6 sg13_lv_pmos w=1u l=0.13u ng=1
XEXL6 xe_6 d_6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEXS6 xe_6 e_6 VREFM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XET6  e_6 pe_6 ye_6 ye_6 sg13_lv_pmos w=2u l=0.13u ng=1
XEPS6 pe_6 b_6 xe_6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XEPH6 pe_6 b_6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XEGC6 e_6 VDD qe_6 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEGD6 qe_6 d_6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEB6  ye_6 xe_6 cap_cmim w=5.3u l=5.3u
*
* ---- phiF: F-VOP as a T: the main and its trail from F to a middle node FM, a series switch from FM to VOP ---------
* F floats from the trail's opening until phiR opens at h21 (kept h6-h21, stepped back h14-h21), and phiR's closing
* takes VOP from the residue to VG meanwhile: each fF between F and a node that moves in that time moves CF's charge by
* C times the move, 1e-4 of the residue a slot (bit_cycle on the extracted block, tt_27C_1v20: 5.2 fF of F to VOP,
* about 3 fF of it the source and drain strips of the main and the trail, gave 75.6 / 55.5 uV kept / stepped). F now
* faces only FM across those strips, and FM is held: the series switch opens after the trail, and FM keeps the level
* it had at that instant on XCMV until phiF closes again (h22), after phiR has opened. A shunt from FM to VREFM would
* move FM from the residue to VREFM while F floats, the same move as VOP's (docs/failures.md, layout).
* Ron <= 400 ohm F to VOP at 0.25..0.85 V through the main and the series switch in series.
* main: N 14u (two 7u fingers, twice the single switch's) carries 0.25 and 0.55 V; P 16u (two 8u fingers) carries
* 0.85 V, where the NMOS has 0.5 V of Vgs. Wide single fingers model badly here: at ss_m40C, 0.85 V, one 32u PMOS
* finger gave 685 ohm against 357 for one 16u and 165 for 32u as four fingers (.op of the devices alone), so the
* schematic gives each device the fingers it is drawn with. A 32u P (four fingers) first: with its 16u dummy, 74u of
* p+ on F leaked +45 to +55 uV into kept slots 3 to 10 at ss_85C_1v08 (bit_cycle, extracted, XLPF 7u); at 16u, F
* holds 42u of p+ as before.
XMNF F g_f FM VSS sg13_lv_nmos w=14u l=0.13u ng=2
XMPF F b_f FM VDD sg13_lv_pmos w=16u l=0.13u ng=2
* drivers: the 16u PMOS gate is about 35 fF: first inverter 2u/4u
XNIFA b_f PF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPIFA b_f PF VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XNIFB d_f b_f VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPIFB d_f b_f VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* bootstrap as phi2's; Cb = 115 fF for k = 0.73 with the 14u gate (about 34 fF) and the bootstrap's own
XMCF  y_f g_f VDD y_f sg13_lv_pmos w=1u l=0.13u ng=1
XMXLF x_f b_f VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMXSF x_f g_f VREFM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMTF  g_f p_f y_f y_f sg13_lv_pmos w=2u l=0.13u ng=1
XMPSF p_f d_f x_f VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPHF p_f d_f VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMGCF g_f VDD q_f VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMGDF q_f b_f VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCBF  y_f x_f cap_cmim w=8.7u l=8.7u
* the main's charge on F's side, what its dummy leaves, leaves through the trailing switch (phiF trail, below), which
* opens about 170 ns later (delay RC), while the op-amp, the trail and CF settle the kick out. Only the trail's charge
* stays on F; its own dummy (below) takes that back.
* dummy of the main on F: N 3.5u and P 8u, S = D = F (half the main's P, a quarter of its N): it cuts the kick on
* F that the trail and the loop settle out before the trail opens. Its lifted gate tunnels into F while F floats, more
* the lower F sits (a 7u device at ff, 85 C, gate at 1.43 V, .op: 206 pA at F = 0.55 V, 101 pA at 0.65 V): the 7u
* dummy read kept slots from -69.2 (slot 1, F at 0.65 V) to -3.6 uV and stepped from -38.7 to +0.8 uV at ff_85C_1v32,
* 3.5u -28.7 to +26.5 and -16.3 to +18.9 uV (bit_cycle, extracted); tt_27C_1v20 moved under 2 uV
XDNF F e_f F VSS sg13_lv_nmos w=3.5u l=0.13u ng=1
XDPF F d_f F VDD sg13_lv_pmos w=8u l=0.13u ng=1
XECF  ye_f e_f VDD ye_f sg13_lv_pmos w=1u l=0.13u ng=1
XEXLF xe_f d_f VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEXSF xe_f e_f VREFM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XETF  e_f pe_f ye_f ye_f sg13_lv_pmos w=2u l=0.13u ng=1
XEPSF pe_f b_f xe_f VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XEPHF pe_f b_f VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XEGCF e_f VDD qe_f VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEGDF qe_f d_f VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEBF  ye_f xe_f cap_cmim w=5.3u l=5.3u
* phiF trail: N 2u and P 5u, lifted from VREFM; F to FM, in parallel with the main. Its Ron (~1.7 kohm at
* ss_m40C) is in series with CF while the main is open. 1u/2.5u left a step of +49 uV on CF at slot 1 (F at 0.65 V),
* 2u/5u +23 uV (bit_cycle waveforms, tt_27C_1v20, the single switch to VOP)
XMNFT F g_t FM VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPFT F b_t FM VDD sg13_lv_pmos w=5u l=0.13u ng=1
* delay: min inverter into 200 kohm (rppd 0.5u x 384u, 768 squares x 260 ohm) and 1 pF (cmim 12.5u x 53.2u, 1002.8 fF
* with its edge, as the 25.8u square it was: tall, so that the delay's slice is narrower); RC = 200 ns,
* the inverter after the RC switches near 0.7 RC: the trail opens ~150-190 ns after the main, before phi2 or phiM (h7)
* and phiR (h15) follow at 250 ns
XNIDA n_t PF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPIDA n_t PF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* rppd drawn in 16 stripes (15 bends) so that it stands 24 um tall beside the trail: the PCell's l per stripe, with
* b and ps as drawn; the model's length (b+1)*l + b*(2*weff/kappa + ps) = 384.0 um, the 200 kohm of one 384 um stripe
XRDT  n_t r_t VSS rppd w=0.5u l=23.32u b=15 ps=0.18u
XCDT  r_t VSS cap_cmim w=12.5u l=53.2u
XNITS m_t r_t VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPITS m_t r_t VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNITA b_t m_t VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPITA b_t m_t VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNITB d_t b_t VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPITB d_t b_t VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* bootstrap as phi4's; Cb = 37.5 fF for k = 0.73 with the 2u gate
XMCT  y_t g_t VDD y_t sg13_lv_pmos w=1u l=0.13u ng=1
XMXLT x_t b_t VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMXST x_t g_t VREFM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMTT  g_t p_t y_t y_t sg13_lv_pmos w=2u l=0.13u ng=1
XMPST p_t d_t x_t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPHT p_t d_t VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMGCT g_t VDD q_t VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMGDT q_t b_t VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCBT  y_t x_t cap_cmim w=5u l=5u
* dummy of the trail on F: N 1.12u and P 2.5u, S = D = F; its NMOS gate lifted from VREFM while the trail is open.
* With the trail to VOP, 0.88u (1u returned +22 uV on CF a slot at tt_27C_1v20). In the T, 0.88u left -22 uV on F at
* the trail's opening (bit_cycle waveforms, extracted, tt_27C_1v20); 1.02u and 1.12u moved every slot by +14 and
* +24 uV: 1.12u puts tt's worst kept slots at -15.9 (slot 1, where A's 0.3 V step couples into F) and +14.9 uV
XDNT F e_t F VSS sg13_lv_nmos w=1.12u l=0.13u ng=1
XDPT F d_t F VDD sg13_lv_pmos w=2.5u l=0.13u ng=1
XECT  ye_t e_t VDD ye_t sg13_lv_pmos w=1u l=0.13u ng=1
XEXLT xe_t d_t VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEXST xe_t e_t VREFM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XETT  e_t pe_t ye_t ye_t sg13_lv_pmos w=2u l=0.13u ng=1
XEPST pe_t b_t xe_t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XEPHT pe_t b_t VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XEGCT e_t VDD qe_t VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEGDT qe_t d_t VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEBT  ye_t xe_t cap_cmim w=4.5u l=4.5u
*
* ---- phiF series: FM-VOP, the T's third switch; lifted from VREFM -------------------------------------------------
* On while PF or the trail's d_t is high: it closes with the main (b_v falls through the NOR's 4u NMOS on PF, b_f
* through the main's 2u inverter) and opens two gates after the trail's b_t rises (d_t falls, then the NOR's PMOS
* pull b_v up), so FM still follows VOP when the trail cuts F loose and then holds that level. Gates through 0.9 V
* (bit_cycle waveforms, extracted, tt_27C_1v20, MSB slot): g_v 30 ps before g_f at closing, 1.1 ns after g_t at opening
* N 14u as the main, P 48u (the wider PMOS carries 0.85 V, and its charge lands on FM, not F)
XMNV FM g_v VOP VSS sg13_lv_nmos w=14u l=0.13u ng=2
XMPV FM b_v VOP VDD sg13_lv_pmos w=48u l=0.13u ng=6
* b_v = not (PF or d_t): NMOS 4u on PF (the 48u PMOS gate and the bootstrap), 0.5u on d_t (b_v is already
* low whenever d_t rises); PMOS stack 4u + 4u
XNVA b_v PF VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XNVB b_v d_t VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPVA o_v PF VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XPVB b_v d_t o_v VDD sg13_lv_pmos w=4u l=0.13u ng=1
XNIVB d_v b_v VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPIVB d_v b_v VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* bootstrap as the main's; Cb 115 fF (the 48u PMOS gate is driven by b_v, not lifted)
XMCV  y_v g_v VDD y_v sg13_lv_pmos w=1u l=0.13u ng=1
XMXLV x_v b_v VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMXSV x_v g_v VREFM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMTV  g_v p_v y_v y_v sg13_lv_pmos w=2u l=0.13u ng=1
XMPSV p_v d_v x_v VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPHV p_v d_v VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMGCV g_v VDD q_v VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMGDV q_v b_v VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCBV  y_v x_v cap_cmim w=8.7u l=8.7u
* dummies on FM: P 24u (gate d_v) and N 7u (gate b_v), S = D = FM, half of the series switch: its opening put +38 mV
* on FM without them (the 48u PMOS's channel and b_v's 1.2 V step through its overlap; bit_cycle waveforms,
* schematic, tt_27C_1v20), which F-FM (7.9 fF in the drawing) would carry onto CF
XDPV FM d_v FM VDD sg13_lv_pmos w=24u l=0.13u ng=3
XDNV FM b_v FM VSS sg13_lv_nmos w=7u l=0.13u ng=1
* FM's hold capacitor: the series switch's opening leaves part of its charge on FM, and FM's move until h21 is charge
* on CF through F-FM (the strips of the main and the trail): 300 fF
XCMV  FM VSS cap_cmim w=14.1u l=14.1u
*
* ---- phiR: VOP-VG, Ron <= 2 kohm (unity-gain reset); lifted from VREFM; half-size dummy on VG -------------------------
* N: 2.5u: 1.0 kohm at 0.55 V at ss_m40C_1v08; P: 1u
XMNR VOP g_r VG VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XMPR VOP b_r VG VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNIRA b_r PR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPIRA b_r PR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNIRB d_r b_r VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPIRB d_r b_r VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCR  y_r g_r VDD y_r sg13_lv_pmos w=1u l=0.13u ng=1
XMXLR x_r b_r VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMXSR x_r g_r VREFM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMTR  g_r p_r y_r y_r sg13_lv_pmos w=2u l=0.13u ng=1
XMPSR p_r d_r x_r VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPHR p_r d_r VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMGCR g_r VDD q_r VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMGDR q_r b_r VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCBR  y_r x_r cap_cmim w=5.3u l=5.3u
* dummy on VG: N 1.18u and P 0.5u, S = D = VG. N below half: VG floats (about 1 pF) while VOP is driven, so VG takes
* less than half of the channel; 1.25u left -12 uV on CF a slot at tt_27C_1v20 (bit_cycle waveforms)
XDNR VG e_r VG VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
XDPR VG d_r VG VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XECR  ye_r e_r VDD ye_r sg13_lv_pmos w=1u l=0.13u ng=1
XEXLR xe_r d_r VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEXSR xe_r e_r VREFM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XETR  e_r pe_r ye_r ye_r sg13_lv_pmos w=2u l=0.13u ng=1
XEPSR pe_r b_r xe_r VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XEPHR pe_r b_r VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XEGCR e_r VDD qe_r VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEGDR qe_r d_r VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEBR  ye_r xe_r cap_cmim w=4.5u l=4.5u
*
* ---- junction balance of A and C1T (they share charge: an imbalance is a C1/C2 ratio error) ------------------------
* A holds NMOS junctions of 17u (phi4 1u + its MXS 1u, phiM 7u, phi3 1u, phi2 7u) and PMOS of 3.3u (0.5 + 1.4 + 1.4);
* C1T holds 7.5u NMOS (phi2 7u, phi1 0.5u) and 1.9u PMOS; phi2's dummies add 2 x 3.5u N and 2 x 0.7u P to each side.
* Off devices with S = D = C1T add 2 x 4.75u NMOS and 2 x 0.7u PMOS junction (no channel path: no leakage off C1T).
* phi3 at 4u with its 1.8u dummy (S = D = A) adds 3u + 2 x 1.3u NMOS junction on A over the 1u cut: XJN1 takes
* 2 x 2.8u more (5.25u -> 8.05u) to keep the balance.
XJN1 C1T VSS C1T VSS sg13_lv_nmos w=8.05u l=0.13u ng=1
XJP1 C1T VDD C1T VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
*
* ---- leakage balance of F ----------------------------------------------------------------------------------------
* F floats for 8 to 16 h a slot. The p+ junctions on F (42u: phiF P 16u, its dummy 2 x 8u, trail 5u, its dummy
* 2 x 2.5u) leak from the N-well at VDD into F: 105 pA at ss_85C_1v08, 185 pA at ff_85C_1v32 (.op of this block), +31 to
* +37 uV on CF in kept slots (bit_cycle at ss_85C_1v08). A PMOS with its N-well on F and S = D = VSS turns the same kind
* of p+ junction the other way (off: gate on its well, no channel). Only 4u: 18u cancelled the junction leak (kept slots
* within 9 uV at ss_85C) but took kept slots at ff_85C_1v32 from -20 to -85 uV, where the lifted dummy gates droop and
* their coupling into F dominates (docs/failures.md, switches)
XLPF VSS F VSS F sg13_lv_pmos w=4u l=0.13u ng=1
*
* ---- wire and plate loads ------------------------------------------------------------------------------------
* None here: the block is drawn (layout/switches.py) and signoff's extraction gives them. The estimates that stood here
* were A, C1T 15 fF; B, VG, F, VOP 10 fF; g_m g_2 g_6 g_f 3 fF.
.ends switches
