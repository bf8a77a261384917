* cmp_noise: comparator input-referred noise, an estimate from .noise of the integrating phase over its integration time
* Estimate: the StrongARM integrates the pair's drain-current difference on p/n for Tint after CLK rises; with the
* input-referred density S(f) of that phase (from .noise, CLK high, p/n held 0.25 V below VDD and xp/xn at VDD through
* noiseless 1 ohm holds, output the held current difference), sigma^2 = integral of S(f)*sinc^2(pi*f*Tint) from 10 kHz
* (slower noise is offset drift over a conversion) to 10 GHz. Tint is measured in a transient after the holds are
* released, at +1 mV: CLK rise (50%) to xp, the side that falls first, 0.3 V below VDD (the PMOS latch pair starting to conduct).
* Source resistors are noiseless here: the op-amp's and the reference's noise are counted in their own budgets.
.param vdd=1.2
.param vcm=0.55 od=1m
VDD vdd 0 {vdd}
VSS vss 0 0
* CLK starts high (integrating phase for .noise), is low 100..500 ns (reset), rises at 500 ns for the Tint transient
VCLK clks 0 PULSE({vdd} 0 100n 2n 2n 400n 10u)
RCLK clks clk 200
* STROBE route from the sequencer: 200 um, 20 fF
CCLK clk 0 20f
VREF vrefm 0 {vcm}
RINN vrefm inn 500 noisy=0
VOP vops 0 PWL(0 {vcm} 50n {vcm} 60n {vcm+od}) AC 1
RINP vops inp 500 noisy=0
XDUT inp inn clk q vdd vss comparator
XLN ld q vss vss sg13_lv_nmos w=0.42u l=0.13u
XLP ld q vdd vdd sg13_lv_pmos w=0.42u l=0.13u
* holds of the integrating-phase operating point (released, 1e15 ohm, for the transient)
VHP hp 0 {vdd-0.25}
VHN hn 0 {vdd-0.25}
VHX hx 0 {vdd}
RHP hp xdut.p 1 noisy=0
RHN hn xdut.n 1 noisy=0
RHXP hx xdut.xp 1 noisy=0
RHXN hx xdut.xn 1 noisy=0
* output: (I(VHP) - I(VHN)) * 1 ohm
HNP no1 0 VHP 1
HNN no no1 VHN -1
.control
set num_threads=1
option sparse
noise v(no) vop dec 40 1k 10g
* back to the transient plot for Tint after the holds are released
alter rhp = 1e15
alter rhn = 1e15
alter rhxp = 1e15
alter rhxn = 1e15
tran 0.05n 700n
let vh = 0.5*v(vdd)[0]
let vx = v(vdd)[0] - 0.3
let tc = -1
let tp = -1
meas tran tc when v(clk)=$&vh rise=1 td=400n
meas tran tp when v(xdut.xp)=$&vx fall=1 td=400n
let tint = tp - tc
set tintv = "$&tint"
setplot noise1
let tint = $tintv
let f = frequency
let s = inoise_spectrum^2
let n = length(f)
let x = pi*f*tint
let w = (sin(x)/x)^2
let g = s*w
let k = 0
let acc = 0
let s10 = -1
while k < n - 1
  if f[k] >= 10k
    let acc = acc + 0.5*(g[k] + g[k+1])*(f[k+1] - f[k])
  end
  if s10 < 0
    if f[k] >= 10e6
      let s10 = inoise_spectrum[k]
    end
  end
  let k = k + 1
end
let noise_uv = sqrt(acc)*1e6
* white-noise check: density at 10 MHz over 2*Tint
let white_uv = s10/sqrt(2*tint)*1e6
let tint_ns = tint*1e9
let sd_nv = s10*1e9
echo "tint_ns = $&tint_ns"
echo "density_10mhz_nv = $&sd_nv"
echo "noise_white_uv = $&white_uv"
if tint > 0
  echo "noise_uv = $&noise_uv"
end
.endc
.end
