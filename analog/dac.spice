* dac: C1 (+ 4-bit bridged trim) from C1T to VREFN, C2 from A to B, CF from VG to F; 10 pF each, arrays of one cmim unit.
* Ports: C1T A B VG F (0.25..0.85 V signal nodes), VREFN (0.25 V reference), TRIM3..TRIM0 (static, 0/VDD, TRIM3 MSB),
*        VDD (1.08..1.32 V; no device uses it), VSS. Code = TRIM3..0; code 8: C1 = C2 with ideal parts. Junction areas: kit formulas.
* Budget (R9): 16 codes, each step 0.1% +- 0.02% of C1, monotonic, 1.6% range (-0.8% .. +0.7% about code 8).
.subckt dac C1T A B VG F VREFN TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
* Unit Cu: cap_cmim 20.36u x 20.36u = 621.8 fF of area + 3.3 fF of edge (40 aF/um) = 625 fF; 10 pF = 16 Cu.
* PLUS is the top plate (kit model note). C2's and CF's bottom plates, with their substrate load, sit on their driven nodes.
* C1: 15 Cu from VREFN (top) to C1T (bottom); the trim array below adds 1 Cu at code 8 (ideal parts). C1T is the bottom
* plate because it moves at every share and recharge: as a top plate in the interleaved array (layout/dac.py) it faced
* B's and VG's top plates across the column gaps (70 fF to them, extracted); as a bottom plate it lies under its own
* VREFN top plate, and its substrate and shield load (some 40 fF more on C1T) adds to C1 like any load there, which the
* trim absorbs.
XC1_01 VREFN C1T cap_cmim w=20.36u l=20.36u
XC1_02 VREFN C1T cap_cmim w=20.36u l=20.36u
XC1_03 VREFN C1T cap_cmim w=20.36u l=20.36u
XC1_04 VREFN C1T cap_cmim w=20.36u l=20.36u
XC1_05 VREFN C1T cap_cmim w=20.36u l=20.36u
XC1_06 VREFN C1T cap_cmim w=20.36u l=20.36u
XC1_07 VREFN C1T cap_cmim w=20.36u l=20.36u
XC1_08 VREFN C1T cap_cmim w=20.36u l=20.36u
XC1_09 VREFN C1T cap_cmim w=20.36u l=20.36u
XC1_10 VREFN C1T cap_cmim w=20.36u l=20.36u
XC1_11 VREFN C1T cap_cmim w=20.36u l=20.36u
XC1_12 VREFN C1T cap_cmim w=20.36u l=20.36u
XC1_13 VREFN C1T cap_cmim w=20.36u l=20.36u
XC1_14 VREFN C1T cap_cmim w=20.36u l=20.36u
XC1_15 VREFN C1T cap_cmim w=20.36u l=20.36u
* C2: 16 Cu, top plate on B (floats at the bottom-plate sampling instant), bottom plate on A (switched, driven).
XC2_01 B A cap_cmim w=20.36u l=20.36u
XC2_02 B A cap_cmim w=20.36u l=20.36u
XC2_03 B A cap_cmim w=20.36u l=20.36u
XC2_04 B A cap_cmim w=20.36u l=20.36u
XC2_05 B A cap_cmim w=20.36u l=20.36u
XC2_06 B A cap_cmim w=20.36u l=20.36u
XC2_07 B A cap_cmim w=20.36u l=20.36u
XC2_08 B A cap_cmim w=20.36u l=20.36u
XC2_09 B A cap_cmim w=20.36u l=20.36u
XC2_10 B A cap_cmim w=20.36u l=20.36u
XC2_11 B A cap_cmim w=20.36u l=20.36u
XC2_12 B A cap_cmim w=20.36u l=20.36u
XC2_13 B A cap_cmim w=20.36u l=20.36u
XC2_14 B A cap_cmim w=20.36u l=20.36u
XC2_15 B A cap_cmim w=20.36u l=20.36u
XC2_16 B A cap_cmim w=20.36u l=20.36u
* CF: 16 Cu, top plate on VG (op-amp input: its load lowers the feedback factor), bottom plate on F (op-amp side).
XCF_01 VG F cap_cmim w=20.36u l=20.36u
XCF_02 VG F cap_cmim w=20.36u l=20.36u
XCF_03 VG F cap_cmim w=20.36u l=20.36u
XCF_04 VG F cap_cmim w=20.36u l=20.36u
XCF_05 VG F cap_cmim w=20.36u l=20.36u
XCF_06 VG F cap_cmim w=20.36u l=20.36u
XCF_07 VG F cap_cmim w=20.36u l=20.36u
XCF_08 VG F cap_cmim w=20.36u l=20.36u
XCF_09 VG F cap_cmim w=20.36u l=20.36u
XCF_10 VG F cap_cmim w=20.36u l=20.36u
XCF_11 VG F cap_cmim w=20.36u l=20.36u
XCF_12 VG F cap_cmim w=20.36u l=20.36u
XCF_13 VG F cap_cmim w=20.36u l=20.36u
XCF_14 VG F cap_cmim w=20.36u l=20.36u
XCF_15 VG F cap_cmim w=20.36u l=20.36u
XCF_16 VG F cap_cmim w=20.36u l=20.36u
* Trim, bridged: Cb = 5 Cu in series from C1T (bottom plates) to the floating node x (top plates); at x, Cfix =
* 1 Cu + 2 Ct to VREFN and 15 switched units Ct = Cu/40 (cap_cmim 3.175u x 3.175u = 15.12 fF + 0.51 fF of edge = 15.63 fF).
* Ceff = Cb*Cx/(Cb+Cx); at code 8 Cx = 1 Cu + 10 Ct = 1.25 Cu, Ceff = 1 Cu. Step = Ct*Cb^2/(Cb+Cx)^2 = 0.64 Ct = 10.0 fF
* = 0.100% of C1 at code 8; Cb+Cx = 250 Ct keeps steps within 0.095% (code 14-15) .. 0.106% (code 0-1) with ideal parts,
* 0.090% .. 0.102% with the switch junctions and the estimated loads (trim_steps, four corners, before the layout).
* Extracted layout (layout/dac.py; trim_steps with the dac's layout key, tt_27C_1v20, ss_m40C_1v08, ff_85C_1v32): steps
* 0.091% .. 0.108%, monotonic, on the first drawing and again on the second (C1T on C1's bottom plates, shields);
* with 8 fixed-seed mismatch samples at each of those corners 0.091% .. 0.110% (first drawing; not rerun on the second).
* The second drawing's C1T load moves C1's share over A's load at code 8 from +0.63% to +0.90% at tt_27C_1v20
* (ratio_share_c8_pct; +0.82% at ss_m40C_1v08, +1.00% at ff_85C_1v32), against the trim's -0.8% below code 8.
* Units of Cu's size on the switches would need Cb+Cx >= 127 units (80 pF) for the same linearity: Cb and Cfix are Cu
* units, the 15 switched ones Cu/40.
XCB_1 x C1T cap_cmim w=20.36u l=20.36u
XCB_2 x C1T cap_cmim w=20.36u l=20.36u
XCB_3 x C1T cap_cmim w=20.36u l=20.36u
XCB_4 x C1T cap_cmim w=20.36u l=20.36u
XCB_5 x C1T cap_cmim w=20.36u l=20.36u
XCX_1 x VREFN cap_cmim w=20.36u l=20.36u
XCX_2 x VREFN cap_cmim w=3.175u l=3.175u
XCX_3 x VREFN cap_cmim w=3.175u l=3.175u
* Switched units, one instance each (mismatch drawn per unit): bit k = 2^k Ct on node tk, bottom plates on tk.
XT0_1 x t0 cap_cmim w=3.175u l=3.175u
XT1_1 x t1 cap_cmim w=3.175u l=3.175u
XT1_2 x t1 cap_cmim w=3.175u l=3.175u
XT2_1 x t2 cap_cmim w=3.175u l=3.175u
XT2_2 x t2 cap_cmim w=3.175u l=3.175u
XT2_3 x t2 cap_cmim w=3.175u l=3.175u
XT2_4 x t2 cap_cmim w=3.175u l=3.175u
XT3_1 x t3 cap_cmim w=3.175u l=3.175u
XT3_2 x t3 cap_cmim w=3.175u l=3.175u
XT3_3 x t3 cap_cmim w=3.175u l=3.175u
XT3_4 x t3 cap_cmim w=3.175u l=3.175u
XT3_5 x t3 cap_cmim w=3.175u l=3.175u
XT3_6 x t3 cap_cmim w=3.175u l=3.175u
XT3_7 x t3 cap_cmim w=3.175u l=3.175u
XT3_8 x t3 cap_cmim w=3.175u l=3.175u
* Static switches tk to VREFN: Vgs = VDD - 0.25 V >= 0.83 V when on (Ron of kohms, irrelevant to a static trim);
* widths 0.3u * 2^k so that each bit's off-state junction residual scales with its units, as its bottom plates do.
XS0 t0 TRIM0 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS1 t1 TRIM1 VREFN VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XS2 t2 TRIM2 VREFN VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XS3 t3 TRIM3 VREFN VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
* x keeper: an off NMOS (gate at VSS, Vgs = -0.25 V) whose leakage gives the capacitor-only node x its DC level (VREFN);
* its subthreshold conductance (nS-scale at most) is small against 2*pi*f*(Cb + Cx) = 2.5 uS at 100 kHz.
XK x VSS VREFN VSS sg13_lv_nmos w=0.15u l=0.13u
* Wire and plate loads: none here. The estimates that stood here (A, F, VREFN 65 fF; C1T 31 fF; B, VG 10 fF; x 5 fF;
* t0..t3 0.36..2.88 fF) were removed when the block was drawn (layout/dac.py): the extraction of build/gds/dac.gds
* (signoff/layout_dac.toml) gives them now, to the benches of a configuration whose dac entry has the layout key; a
* bench that simulates this schematic sees no wire or plate load.
.ends dac
