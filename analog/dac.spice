* dac: C1 (+ 4-bit bridged trim) from C1T to VREFN, C2 from A to B, CF from VG to F; 10 pF each, arrays of one cmim unit.
* Ports: C1T A B VG F (0.25..0.85 V signal nodes), VREFN (0.25 V reference), TRIM3..TRIM0 (static, 0/VDD, TRIM3 MSB),
*        VDD (1.08..1.32 V; no device uses it), VSS. Code = TRIM3..0; code 8: C1 = C2 with ideal parts. Junction areas: kit formulas.
* Budget (R9): 16 codes, each step 0.1% +- 0.02% of C1, monotonic, 1.6% range (-0.8% .. +0.7% about code 8).
.subckt dac C1T A B VG F VREFN TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
* Unit Cu: cap_cmim 20.36u x 20.36u = 621.8 fF of area + 3.3 fF of edge (40 aF/um) = 625 fF; 10 pF = 16 Cu.
* PLUS is the top plate (kit model note); the bottom plate and its substrate load sit on the driven node of each capacitor.
* C1: 15 Cu from C1T (top) to VREFN (bottom); the trim array below adds 1 Cu at code 8 (ideal parts).
XC1_01 C1T VREFN cap_cmim w=20.36u l=20.36u
XC1_02 C1T VREFN cap_cmim w=20.36u l=20.36u
XC1_03 C1T VREFN cap_cmim w=20.36u l=20.36u
XC1_04 C1T VREFN cap_cmim w=20.36u l=20.36u
XC1_05 C1T VREFN cap_cmim w=20.36u l=20.36u
XC1_06 C1T VREFN cap_cmim w=20.36u l=20.36u
XC1_07 C1T VREFN cap_cmim w=20.36u l=20.36u
XC1_08 C1T VREFN cap_cmim w=20.36u l=20.36u
XC1_09 C1T VREFN cap_cmim w=20.36u l=20.36u
XC1_10 C1T VREFN cap_cmim w=20.36u l=20.36u
XC1_11 C1T VREFN cap_cmim w=20.36u l=20.36u
XC1_12 C1T VREFN cap_cmim w=20.36u l=20.36u
XC1_13 C1T VREFN cap_cmim w=20.36u l=20.36u
XC1_14 C1T VREFN cap_cmim w=20.36u l=20.36u
XC1_15 C1T VREFN cap_cmim w=20.36u l=20.36u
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
* 0.090% .. 0.102% with the switch junctions and the estimated loads below (trim_steps, four corners). Units of Cu's size
* on the switches would need Cb+Cx >= 127 units (80 pF) for the same linearity: Cb and Cfix are Cu units, the 15 switched ones Cu/40.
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
* Estimated wire and plate loads (kit magic extraction tech: Metal5, the MIM bottom plate, 7.136 aF/um2 and 27.5 aF/um to
* substrate). A 4 x 4 array of Cu bottom plates at 22 um pitch: 7700 um2 -> 55 fF, 350 um of edge -> 10 fF.
XPA A VSS cparasitic c=65f
XPF F VSS cparasitic c=65f
XPR VREFN VSS cparasitic c=65f
* C1T: Cb bottom plates (5 Cu: 2400 um2 -> 17 fF, 150 um of edge -> 4 fF) + 100 um of top-plate route to the switches, 10 fF.
XPC C1T VSS cparasitic c=31f
* B, VG: 100 um of top-plate route each (about 0.1 fF/um with neighbours).
XPB B VSS cparasitic c=10f
XPG VG VSS cparasitic c=10f
* x: 50 um of top-plate route across the trim array.
XPX x VSS cparasitic c=5f
* tk: 0.36 fF a Ct bottom plate (17.6 um2 at 7.1 aF/um2 + half of 16.8 um of edge at 27.5 aF/um), times 2^k.
XPT0 t0 VSS cparasitic c=0.36f
XPT1 t1 VSS cparasitic c=0.72f
XPT2 t2 VSS cparasitic c=1.44f
XPT3 t3 VSS cparasitic c=2.88f
.ends dac
