* adc_frame: the whole ADC around adc_core for the whole-ADC benches: the
* bench reference, the 2 MHz clock, reset, mode and the sequencer RTL by
* d_cosim. Included by adc_dc, adc_osr and the conversions of adc_trim;
* each sets .param vin_v (or its own VIN source), mode_v, trim_code.
* Power-up: the supply and the bench reference ramp from 0 V in 1 us (the
* benches start with uic, from all nodes at 0 V, so no operating point is
* needed); RST_N is released at 1 us and the sequencer's 20 clearing cycles
* cover the bias start-up. Reference: VREFM 0.55 V and VREFN 0.25 V through
* 20 ohm each (a bench reference buffer's output), fixed over supply. Clock:
* 2 MHz, 2 ns edges, through 50 ohm. Supply through 1 ohm.
.include $ROOT/analog/adc_core.spice
.include $ROOT/benches/sar_seq_cosim.inc
* time step capped at 0.2 ns for 40 ns after each strobe edge (near-threshold decisions; the file says why)
.include $ROOT/benches/strobe_steps.inc
VSUP vsup 0 pwl(0 0 1u {vdd})
RSUP vsup vdd 1
VREFMS vrefm_s 0 pwl(0 0 1u 0.55)
RREFM vrefm_s vrefm 20
VREFNS vrefn_s 0 pwl(0 0 1u 0.25)
RREFN vrefn_s vrefn 20
VCLKS clk_s 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
RCLK clk_s clk 50
VRSTS rst_s 0 pwl(0 0 1u 0 1.002u {vdd})
RRST rst_s rst_n 50
VMODES mode_s 0 {mode_v*vdd}
RMODE mode_s mode 50
* trim pins, static: code trim_code, TRIM3 the MSB, each through 50 ohm (a logic output)
VT3 trim3_s 0 {vdd*floor(trim_code/8)}
RT3 trim3_s trim3 50
VT2 trim2_s 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
RT2 trim2_s trim2 50
VT1 trim1_s 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
RT1 trim1_s trim1 50
VT0 trim0_s 0 {vdd*(trim_code-2*floor(trim_code/2))}
RT0 trim0_s trim0 50
xcore vin vrefm vrefn p1 p2 p3 p4 p6 pm pr pf strobe trim3 trim2 trim1 trim0 q vdd 0 adc_core
xseq clk rst_n mode q p1 p2 p3 p4 p6 pm pr pf strobe d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc vdd sar_seq_cosim
* the sequencer's outputs load a logic input each (a standard cell's pin, ~3 fF)
CLD9 d9 0 3f
CLD0 d0 0 3f
CLEOC eoc 0 3f
