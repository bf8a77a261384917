* bias: constant-gm (beta-multiplier) reference with an rppd resistor, NMOS cascodes and a start-up
* Ports: VBN (NMOS gate bias, ~0.17-0.31 V, for the op-amp's tail and sink: I(MN1)/3 per 4u/2u finger)
*        VDD (1.08-1.32 V), VSS (0 V)
* Budget: <= 12 uA at every corner; 95% of final current within 10 us of a supply ramp from 0 V.
* Junction areas (as/ad/ps/pd) come from the kit's pre-layout formulas (left at 0, z1/z2 defaults).
.subckt bias VBN VDD VSS
* MN1: diode, the unit that the op-amp mirrors: 12u/2u in three 4u fingers at ~2.6 uA (tt; 0.22 uA/um,
*      weak inversion, the same density as the op-amp's input pair, so that the pair's gm tracks 1/R);
*      L = 2u and 4u fingers as the op-amp's tail and sink, so VBN copies by finger count.
XMN1 VBN VBN VSS VSS sg13_lv_nmos w=12u l=2u ng=3
* MN2a-d: K = 4 units of MN1 (gm1 = 2(1-1/sqrt(K))/R in strong inversion, I = n*Vt*ln(K)/R in weak);
*         four separate instances so that each draws its own mismatch.
XMN2A ND2 VBN NR VSS sg13_lv_nmos w=12u l=2u ng=3
XMN2B ND2 VBN NR VSS sg13_lv_nmos w=12u l=2u ng=3
XMN2C ND2 VBN NR VSS sg13_lv_nmos w=12u l=2u ng=3
XMN2D ND2 VBN NR VSS sg13_lv_nmos w=12u l=2u ng=3
* R1: rppd, 1u wide x 70u = 70 squares x 260 ohm = 18.2 kohm (+2 x 35 ohm heads): sets I ~ 2.6 uA a
*     branch at tt (I ~ n*Vt*ln(K)/R, PTAT), 1.8 uA at ss_m40C_1v08, 3.7 uA at ff_85C_1v32.
XR1 NR VSS VSS rppd w=1u l=70u
* MNC1/MNC2: NMOS cascodes, 4u/1u (weak inversion at 2-4 uA). The kit's NMOS has gds/Id ~ 0.5 /V:
*            uncascoded, MN2's drain followed VDD and its current rose ~8% from 1.08 to 1.32 V
*            (ff_85C, opamp_ac idd_ua 270 to 291). MNC1 is a diode on MN1, MNC2 copies its gate, so
*            MN2's drain sits near VBN, as MN1's: idd_ua 160 to 163 over the same supply range.
*            Headroom at ss_m40C_1v08: VCB 0.68 V leaves MP1 0.40 V, NP 0.58 V leaves MNC2 0.28 V.
XMNC1 VCB VCB VBN VSS sg13_lv_nmos w=4u l=1u ng=1
XMNC2 NP VCB ND2 VSS sg13_lv_nmos w=4u l=1u ng=1
* MP1/MP2: PMOS mirror 1:1, L = 2u for output resistance (supply rejection of the branch current),
*          W = 8u keeps Vsg ~ 0.5 V at 2-4 uA so the cascoded branches stay saturated at 1.08 V, -40 C.
XMP1 VCB NP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMP2 NP NP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
* Start-up: MS1 (weak, always-on pull-up, 0.15u/30u: ~0.25 uA at ff_85C_1v32) and MS2 (gate VCB) sense
* whether the reference runs; with VCB at 0 V node ST is high and MS3 pulls NP low, turning the PMOS
* mirror on. Once the reference runs, MS2 (2u/1u at VCB 0.41-0.71 V, sinks >> MS1's current) holds ST
* within 2 mV of VSS and MS3 is off (<= 11 nA, opamp_ac's operating point at the four corners). Gated
* from VBN (0.30 V at ss_m40C) MS2 lost to MS1 at 1.32 V, -40 C: ST 0.35 V, MS3 0.43 uA, bias +47%.
XMS1 ST VSS VDD VDD sg13_lv_pmos w=0.15u l=30u ng=1
XMS2 ST VCB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMS3 NP ST VSS VSS sg13_lv_nmos w=1u l=1u ng=1
* Wire loads (estimates): VBN runs ~150 um to the op-amp (0.1 fF/um on metal 2); NP ~20 um.
XCW1 VBN VSS cparasitic c=15f
XCW2 NP VSS cparasitic c=3f
.ends bias
