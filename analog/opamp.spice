* opamp: two-stage Miller op-amp, cascoded NMOS input pair, PMOS second stage, Cc with nulling rppd
* Ports: INP (+, at VREFM 0.55 V), INN (-, virtual ground VG), OUT (VOP, 0.25-0.85 V),
*        VBN (bias from cell bias: I(MN1)/3 per 4u/2u finger), VDD (1.08-1.32 V), VSS (0 V)
* Budget: <= 160 uA; GBW >= 15 MHz into ~6 pF; gain >= 66 dB at ss_m40C_1v08; PM >= 60 deg as
*         integrator, >= 45 deg in unity gain into C2 (10 pF); tail Vds >= Vdsat + 50 mV at ss_m40C_1v08.
* Junction areas (as/ad/ps/pd) come from the kit's pre-layout formulas (left at 0, z1/z2 defaults).
.subckt opamp INP INN OUT VBN VDD VSS
* M1/M2: input pair, separate instances (own mismatch draws); L = 2u from the Vth(L) sweep
*        at ss_m40C_1v08 (bench vth_l: vth 0.51 V at 0.13u, 0.37 V at 0.5u, 0.31 V at 2u, 0.29 V at 4u);
*        W = 120u in 10u fingers: ~0.3-0.5 uA/um, gm/Id ~ 20-27, gm ~ 0.86-1.05 mS each (GBW ~ gm/Cc).
XM1 S1  INP TAIL VSS sg13_lv_nmos w=120u l=2u ng=12
XM2 S2  INN TAIL VSS sg13_lv_nmos w=120u l=2u ng=12
* M1C/M2C: NMOS cascodes; the kit's NMOS has gds/Id ~ 0.5 /V at any L (0.49 at 2u, 0.36 at 6u, tt),
*          so without them the first stage gives only ~30 (29.5 dB; failures.d/opamp.md).
XM1C X  VCN S1 VSS sg13_lv_nmos w=60u l=1u ng=6
XM2C D2 VCN S2 VSS sg13_lv_nmos w=60u l=1u ng=6
* M3/M4: PMOS mirror load, L = 2u (gds/Id 0.05 /V), W = 80u: Vsg ~ 0.55 V at 40-65 uA leaves X room
*        above the cascodes at 1.08 V.
XM3 D2  D2  VDD VDD sg13_lv_pmos w=80u l=2u ng=8
XM4 X   D2  VDD VDD sg13_lv_pmos w=80u l=2u ng=8
* M8/M9: cascode bias; M8 = 1/10 of M3 (~4 uA), M9 a diode from VCN to TAIL, so that
*        Vds(M1) = Vgs(M9) - Vgs(M1C) ~ 0.12 V tracks the tail node over corners.
XM8 VCN D2  VDD VDD sg13_lv_pmos w=6u l=2u ng=1
XM9 VCN VCN TAIL VSS sg13_lv_nmos w=1u l=2u ng=1
* M5: tail, 112 fingers of 4u/2u, each 1/3 of the bias cell's MN1: ~74 uA at ss_m40C_1v08 for
*     gm1 ~ 1.1 mS there (gm/Id ~ 28), GBW >= 15 MHz with Cc at +10% (cap wcs).
XM5 TAIL VBN VSS VSS sg13_lv_nmos w=448u l=2u ng=112
* M6: second stage PMOS, W/L = 60u/1u: gm6 ~ 0.55-0.65 mS at 34-55 uA puts p2 = gm6/CL near the
*     op-amp's unity-gain frequency, above 2x the integrator loop's crossover.
XM6 OUT X   VDD VDD sg13_lv_pmos w=60u l=1u ng=6
* M7: second-stage sink, 40 fingers of 4u/2u: ~34 uA at ss_m40C_1v08, ~55 uA at tt; gm6 sets p2 and,
*     with Rz, the unity-gain frequency of the loaded op-amp (28 fingers gave 11.5 MHz at ss_m40C_1v08).
XM7 OUT G7 VSS VSS sg13_lv_nmos w=160u l=2u ng=40
XCB X G7 cap_cmim w=36.5u l=36.5u
XRB G7 VBN VSS rhigh w=0.5u l=340u
* Cc: 9 pF Miller cap, cap_cmim 77.46u x 77.46u = 6000 um2 x 1.5 fF/um2 (noise budget 2kT/(beta*Cc)).
XCC OUT Z cap_cmim w=63.25u l=63.25u
* Rz: nulling resistor, rppd 1u x 12u = 12 sq x 260 ohm + heads = 3.2 kohm ~ (1/gm6)(1 + CL/Cc):
*     its zero sits near p2 with the unity-gain load (10 pF).
XRZ Z X VSS rppd w=1u l=8u
* Wire loads (estimates): X ~40 um of metal 2 at 0.1 fF/um; TAIL ~30 um; OUT ~60 um inside the cell.
XCWX X VSS cparasitic c=4f
XCWT TAIL VSS cparasitic c=3f
XCWO OUT VSS cparasitic c=6f
.ends opamp
