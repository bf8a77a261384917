* bias: constant-gm (beta-multiplier) reference with an rppd resistor and a start-up
* Ports: VBN (NMOS gate bias, ~0.3-0.4 V, for the op-amp's tail and sink: I(MN1)/3 per 4u/2u finger)
*        VDD (1.08-1.32 V), VSS (0 V)
* Budget: <= 12 uA at every corner; 95% of final current within 10 us of a supply ramp from 0 V.
* Junction areas (as/ad/ps/pd) come from the kit's pre-layout formulas (left at 0, z1/z2 defaults).
.subckt bias VBN VDD VSS
* MN1: diode, the unit that the op-amp mirrors: 12u/2u in three 4u fingers at ~4.5 uA (0.75 uA/sq,
*      weak inversion, the same density as the op-amp's input pair, so that the pair's gm tracks 1/R);
*      L = 2u and 4u fingers as the op-amp's tail and sink, so VBN copies by finger count.
XMN1 VBN VBN VSS VSS sg13_lv_nmos w=12u l=2u ng=3
* MN2a-d: K = 4 units of MN1 (gm1 = 2(1-1/sqrt(K))/R in strong inversion, I = n*Vt*ln(K)/R in weak);
*         four separate instances so that each draws its own mismatch.
XMN2A NP VBN NR VSS sg13_lv_nmos w=12u l=2u ng=3
XMN2B NP VBN NR VSS sg13_lv_nmos w=12u l=2u ng=3
XMN2C NP VBN NR VSS sg13_lv_nmos w=12u l=2u ng=3
XMN2D NP VBN NR VSS sg13_lv_nmos w=12u l=2u ng=3
* R1: rppd, 1u wide x 70u = 70 squares x 260 ohm = 18.2 kohm (+2 x 35 ohm heads): sets I ~ 3.9 uA a
*     branch at tt (I ~ n*Vt*ln(K)/R, PTAT): <= 5.8 uA a branch at ff_85C_1v32, inside 12 uA in all.
XR1 NR VSS VSS rppd w=1u l=70u
* MP1/MP2: PMOS mirror 1:1, L = 2u for output resistance (supply rejection of the branch current),
*          W = 8u keeps Vsg ~ 0.55 V at 4 uA so MN2 stays saturated at 1.08 V, -40 C.
XMP1 VBN NP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMP2 NP NP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
* Start-up: MS1 (weak, always-on pull-up, 0.15u/30u: ~0.25 uA at ff_85C_1v32) and MS2 (gate VBN) sense
* whether the reference runs; with VBN at 0 V node ST is high and MS3 pulls NP low, turning the PMOS
* mirror on. Once VBN > ~0.3 V, MS2 (2u/1u, sinks >> MS1's current) holds ST near VSS and MS3 is off.
XMS1 ST VSS VDD VDD sg13_lv_pmos w=0.15u l=30u ng=1
XMS2 ST VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMS3 NP ST VSS VSS sg13_lv_nmos w=1u l=1u ng=1
* Wire loads (estimates): VBN runs ~150 um to the op-amp (0.1 fF/um on metal 2); NP ~20 um.
XCW1 VBN VSS cparasitic c=15f
XCW2 NP VSS cparasitic c=3f
.ends bias
