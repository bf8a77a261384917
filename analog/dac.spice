* dac: C1 (+ 4-bit bridged trim) from C1T to VREFN, C2 from A to B, CF from VG to F; 10 pF each, arrays of one cmim unit.
* Ports: C1T A B VG F (0.25..0.85 V signal nodes), VREFN (0.25 V reference), TRIM3..TRIM0 (static, 0/VDD, TRIM3 MSB),
*        VDD (1.08..1.32 V; no device uses it), VSS. Code = TRIM3..0; code 8: C1 = A's load (C2 with A's plate and wire
*        loads) in the drawn DAC, extracted; this schematic alone, without those loads, has C1 = 0.99 C2 there (ratio
*        -0.96% at tt_27C_1v20, trim_steps on the schematic, steps 0.094% .. 0.107%). Junction areas: kit formulas.
* Budget (R9): 16 codes, each step 0.1% +- 0.02% of C1, monotonic, 1.6% range (-0.8% .. +0.7% about code 8).
.subckt dac C1T A B VG F VREFN TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
* Unit Cu: cap_cmim 20.36u x 20.36u = 621.8 fF of area + 3.3 fF of edge (40 aF/um) = 625 fF; 10 pF = 16 Cu.
* PLUS is the top plate (kit model note). C2's and CF's bottom plates, with their substrate load, sit on their driven nodes.
* C1: 15 Cu from VREFN (top) to C1T (bottom); the trim array below adds 0.84 Cu at code 8 (ideal parts). C1T is the bottom
* plate because it moves at every share and recharge: as a top plate in the interleaved array (layout/dac.py) it faced
* B's and VG's top plates across the column gaps (70 fF to them, extracted); as a bottom plate it lies under its own
* VREFN top plate, and its substrate and shield load (some 40 fF more on C1T) adds to C1 like any load there, which the
* trim's centre (Cfix and Ct below) takes out.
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
* Trim, bridged: Cb = 5 Cu in series from C1T (bottom plates) to the floating node x (top plates); at x, Cfix = one
* cap_cmim 18.0u x 18.0u (486.0 fF + 2.9 fF of edge = 488.9 fF) + 2 Ct to VREFN, 518.0 fF, and 15 switched units
* Ct = cap_cmim 3.065u x 3.065u (14.09 fF + 0.49 fF of edge = 14.58 fF, Cu/42.9).
* Ceff = Cb*Cx/(Cb+Cx); at code 8 Cx = Cfix + 8 Ct = 634.7 fF, Ceff = 527.6 fF (0.84 Cu). Step = Ct*Cb^2/(Cb+Cx)^2
* = 0.69 Ct = 10.0 fF = 0.101% of C1 at code 8; Cb+Cx = 250 .. 265 Ct over the codes keeps steps within 0.096%
* (code 14-15) .. 0.109% (code 0-1) with ideal parts.
* Why these sizes (the trim's centre): the drawn DAC's C1T carries its bottom plates' substrate and shield load and
* its wiring (extraction: C1T-VSS 261 fF, C1T-VREFN 36 fF), and x 73 fF (x-VSS 51, x-VREFN 22), which set C1 over A's
* load at code 8 (ratio_share_c8_pct), with Cfix = 1 Cu + 2 Ct and Ct = 15.63 fF (Cu/40), at +0.90% at tt_27C_1v20,
* +0.82% at ss_m40C_1v08 and ss_85C_1v08, +1.00% at ff_85C_1v32 (trim_steps, extracted, the second drawing), beyond
* the -0.8% that the codes below 8 reach. Cfix's Cu cut to 18.0 um and Ct to 3.065 um take Cx at code 8 down by 147 fF
* (ideal parts), Ceff by 97 fF, about 1% of C1; the smaller Ct (-7%) keeps the step near 10 fF, which the larger share
* Cb/(Cb+Cx) would otherwise have raised by 7%. On this drawing, extracted (layout/dac.py; trim_steps with the dac's
* layout key, four corners, and 8 fixed-seed mismatch samples at tt_27C_1v20 and ff_85C_1v32): ratio_share_c8_pct
* -0.01% at tt_27C_1v20, -0.09% at ss_m40C_1v08 and ss_85C_1v08, +0.10% at ff_85C_1v32 (trim codes 7 to 9 at 0.1% a
* step), with mismatch -0.03 .. +0.03% (tt_27C_1v20) and +0.07 .. +0.13% (ff_85C_1v32); steps 0.092% .. 0.110%,
* monotonic, at the four corners, 0.092% .. 0.111% with mismatch. With Cfix's cap at 18.1 um: +0.03% at tt_27C_1v20,
* -0.06% at ss_m40C_1v08, +0.13% at ff_85C_1v32 (extracted); 18.0 um puts the corners about code 8. Swapping Cb's
* plates instead (its bottom plates' load, some 10 fF a unit by C1T-VSS over 20 plates, from C1T to x, where it counts
* 0.69 times) would take off about 0.15% of the 0.9% (hand estimate, not run). Cfix keeps its two Ct in the trim
* array, so every Ct keeps the neighbours drawn.
* Units of Cu's size on the switches would need Cb+Cx >= 127 units (80 pF) for the same linearity: Cb is 5 Cu and
* Cfix near 1 Cu, the 15 switched ones about Cu/43.
XCB_1 x C1T cap_cmim w=20.36u l=20.36u
XCB_2 x C1T cap_cmim w=20.36u l=20.36u
XCB_3 x C1T cap_cmim w=20.36u l=20.36u
XCB_4 x C1T cap_cmim w=20.36u l=20.36u
XCB_5 x C1T cap_cmim w=20.36u l=20.36u
XCX_1 x VREFN cap_cmim w=18.0u l=18.0u
XCX_2 x VREFN cap_cmim w=3.065u l=3.065u
XCX_3 x VREFN cap_cmim w=3.065u l=3.065u
* Switched units, one instance each (mismatch drawn per unit): bit k = 2^k Ct on node tk, bottom plates on tk.
XT0_1 x t0 cap_cmim w=3.065u l=3.065u
XT1_1 x t1 cap_cmim w=3.065u l=3.065u
XT1_2 x t1 cap_cmim w=3.065u l=3.065u
XT2_1 x t2 cap_cmim w=3.065u l=3.065u
XT2_2 x t2 cap_cmim w=3.065u l=3.065u
XT2_3 x t2 cap_cmim w=3.065u l=3.065u
XT2_4 x t2 cap_cmim w=3.065u l=3.065u
XT3_1 x t3 cap_cmim w=3.065u l=3.065u
XT3_2 x t3 cap_cmim w=3.065u l=3.065u
XT3_3 x t3 cap_cmim w=3.065u l=3.065u
XT3_4 x t3 cap_cmim w=3.065u l=3.065u
XT3_5 x t3 cap_cmim w=3.065u l=3.065u
XT3_6 x t3 cap_cmim w=3.065u l=3.065u
XT3_7 x t3 cap_cmim w=3.065u l=3.065u
XT3_8 x t3 cap_cmim w=3.065u l=3.065u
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
