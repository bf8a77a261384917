* vth_l: NMOS threshold against channel length at the op-amp input's bias (choice of the pair's L)
* Each device: W = 10u, gate at VREFM = 0.55 V, source at 0.25 V (the tail node, through 10 ohm),
* drain at 0.55 V (the cascode node), bulk at VSS; prints the model's vth at each L and the L chosen.
* Run at ss_m40C_1v08 (R3); the other corners print the same figures for the record.
.param vrefm=0.55 vtail=0.25 vcas=0.55
VG g0 0 {vrefm}
RG g0 g 50
VS s0 0 {vtail}
RS s0 s 10
VD d0 0 {vcas}
RD d0 d 10
XL1 d g s 0 sg13_lv_nmos w=10u l=0.13u
XL2 d g s 0 sg13_lv_nmos w=10u l=0.25u
XL3 d g s 0 sg13_lv_nmos w=10u l=0.5u
XL4 d g s 0 sg13_lv_nmos w=10u l=1u
XL5 d g s 0 sg13_lv_nmos w=10u l=2u
XL6 d g s 0 sg13_lv_nmos w=10u l=4u
.control
set num_threads=1
op
let v013 = @n.xl1.nsg13_lv_nmos[vth]
let v025 = @n.xl2.nsg13_lv_nmos[vth]
let v05 = @n.xl3.nsg13_lv_nmos[vth]
let v1 = @n.xl4.nsg13_lv_nmos[vth]
let v2 = @n.xl5.nsg13_lv_nmos[vth]
let v4 = @n.xl6.nsg13_lv_nmos[vth]
echo "vth_l0p13_v = $&v013"
echo "vth_l0p25_v = $&v025"
echo "vth_l0p5_v = $&v05"
echo "vth_l1_v = $&v1"
echo "vth_l2_v = $&v2"
echo "vth_l4_v = $&v4"
* L chosen for the input pair: 1u takes all but ~45 mV of the fall of vth with L (0.33 V against
* 0.29 V at 4u, ss_m40C_1v08); the pair runs in weak inversion, where W/L sets gm/Id, so 1u gives
* four times the W/L of 2u at the same gate area (240u/1u against 120u/2u). The tail keeps its margin
* (opamp_ac tail_margin_mv 151 at ss_m40C_1v08).
let lch = 1
echo "l_chosen_um = $&lch"
.endc
.end
