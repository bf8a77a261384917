* comparator: StrongARM latch with a NOR SR latch; Q = 1 when INP > INN at the rising edge of CLK, held to the next.
* Ports: INP = VOP (0.25..0.85 V, near 0.55 V at a decision), INN = VREFM (0.55 V), CLK = STROBE (0/VDD, 250 ns high),
*        Q (0/VDD, to a logic input), VDD (1.08..1.32 V), VSS. Resets while CLK is low. Junction areas: kit pre-layout formulas.
* Budget: noise <= 40 uV rms (estimate from .noise), offset <= 10 mV, decision <= 50 ns at 1 mV at ss_m40C_1v08, <= 5 uW at 156 kHz.
.subckt comparator INP INN CLK Q VDD VSS
* Clock buffer: CLK sees one inv_1-size gate; CLKI (4 x inv_1) drives the tail and the four reset gates.
XMC1N clkb CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMC1P clkb CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMC2N clki clkb VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XMC2P clki clkb VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
* Tail switch: triode when CLKI = VDD; its 2u/0.5u limits the pair to 103 uA a side at tt_27C_1v20 (tail node 0.19 V,
* integrating-phase operating point of cmp_noise) instead of the milliamps a grounded source would pass.
XMT t clki VSS VSS sg13_lv_nmos w=2u l=0.5u
* Input pair: L = 1u (long-L; at ss_m40C_1v08, W = 10u and Vgs = Vds = 0.5 V pass 115, 92 and 60 uA at L = 0.5, 1 and 2u:
* a flat threshold, and 0.55 V of common mode leaves the pair in saturation); W*L = 40 um2 each; offset sigma of the whole
* comparator 2.3 mV at tt_27C_1v20, 3.2 mV at ff_85C_1v32 (8 samples each, cmp_offset). Separate instances, own draws.
XM1 p INP t VSS sg13_lv_nmos w=40u l=1u ng=8
XM2 n INN t VSS sg13_lv_nmos w=40u l=1u ng=8
* Integration capacitors: input-referred noise^2 = 4kT*gamma/(gm*Tint) with gm*Tint = (gm/Id)*C*dV, independent of current;
* 3.0 pF each (44.7 um square) give Tint 19.6 ns at tt and 14.1 ns at ff_85C_1v32, an estimated 32 uV rms there
* (2 pF gave 37.6 uV). cmim top plate on the integrating node, bottom plate on VSS.
XCP p VSS cap_cmim w=44.7u l=44.7u
XCN n VSS cap_cmim w=44.7u l=44.7u
* Latch: NMOS cross-coupled pair on p/n, PMOS cross-coupled pair to VDD; min-L for a regeneration tau well under 1 ns.
XM3 xp xn p VSS sg13_lv_nmos w=2u l=0.13u
XM4 xn xp n VSS sg13_lv_nmos w=2u l=0.13u
XM5 xp xn VDD VDD sg13_lv_pmos w=2u l=0.13u
XM6 xn xp VDD VDD sg13_lv_pmos w=2u l=0.13u
* Reset: xp/xn and p/n to VDD while CLK is low; 4u on p/n recharges 3 pF within the 1.25 us of CLK low in cmp_offset
* (a conversion leaves 6 us). Power is mostly these 2 x 3 pF recharged each strobe: 1.1 to 1.7 uW at 156 kHz (cmp_delay).
XM7 xp clki VDD VDD sg13_lv_pmos w=1u l=0.13u
XM8 xn clki VDD VDD sg13_lv_pmos w=1u l=0.13u
XM9 p clki VDD VDD sg13_lv_pmos w=4u l=0.13u
XM10 n clki VDD VDD sg13_lv_pmos w=4u l=0.13u
* Output inverters (inv_1 sizes): xp and xn each see one identical gate whatever the latch holds (no memory of the last decision).
XMSN s xp VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMSP s xp VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMRN r xn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMRP r xn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* NOR SR latch (nor2_1 sizes): s = 1 (xp low, INP > INN) sets Q; r = 1 resets it; s = r = 0 while CLK is low holds.
XMQN1 Q r VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMQN2 Q qb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMQP1 q1 r VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMQP2 Q qb q1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMBN1 qb s VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMBN2 qb Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMBP1 b1 s VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMBP2 qb Q b1 VDD sg13_lv_pmos w=1.12u l=0.13u
* Estimated wire loads: p/n 5 fF (50 um of Metal2 from the pair to its capacitor at about 0.1 fF/um with neighbours);
* xp/xn 2 fF (20 um to the latch and the output inverter).
XWP p VSS cparasitic c=5f
XWN n VSS cparasitic c=5f
XWXP xp VSS cparasitic c=2f
XWXN xn VSS cparasitic c=2f
* clki: 10 fF (100 um of route to the tail and the four reset gates).
XWCK clki VSS cparasitic c=10f
.ends comparator
