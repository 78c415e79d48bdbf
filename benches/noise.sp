input-referred noise of comparator 4 in its compare phase, an estimate from .noise

* static compare phase from the clock generator: rail switch and tap switch of c_n closed, bottom
* plates floating, preamps on and out of reset, latch precharged. The bottom plates are held at vcm by 1 Gohm,
* whose noise integrates to kT/C on each plate and stands for the noise frozen when the
* equaliser opens. ngspice has no periodic noise analysis, so this is a steady-state estimate.

vavdd avdd 0 {vdd}
vavss avss 0 0
vvref vref_s 0 {vref}
rvref vref_s vref 2
ven en 0 {vdd}
xladder vref en tap1 tap2 tap3 tap4 tap5 tap6 tap7 avss ladder
xbias en vbn vcm avdd avss bias

* rail at the threshold of comparator 4, the noise input
vrail rail_s 0 dc 1.1 ac 1
rrail rail_s rail 2
xcrail rail avss cparasitic C=100p

* clock generator held in its compare phase: clock low, enabled
.include drivers.spice
vdrv drv 0 {vdd}
vclk clk_set 0 0
xclkdrv clk_set clk drv avss bench_driver
xclkgen clk en rail vref strobe pdb rst rstb bot eq sampb compb vwell avdd avss clkgen

* comparator 4 as in the array
xsampler rail tap4 xp xn vcm vwell sampb compb bot eq avdd avss sampler
rhold_p xp vcm 1G
rhold_n xn vcm 1G
xpre1 xp xn p1p p1n vbn pdb rst rstb avdd avss preamp
xpre2 p1p p1n p2p p2n vbn pdb rst rstb avdd avss preamp
xlatch p2p p2n strobe en code avdd avss latch
xwxp xp avss cparasitic C=5f
xwxn xn avss cparasitic C=5f
xwp1p p1p avss cparasitic C=5f
xwp1n p1n avss cparasitic C=5f
xwp2p p2p avss cparasitic C=5f
xwp2n p2n avss cparasitic C=5f
xload code avss cparasitic C=20f

.control
op
ac lin 1 1meg 1meg
let alpha = mag(v(xp) - v(xn))
let gain = mag(v(p2p) - v(p2n))
echo "alpha = $&alpha"
echo "chain_gain_1mhz = $&gain"
noise v(p2p, p2n) vrail dec 10 10m 100g
let input_rms_mv = onoise_total / ac1.gain * 1000
echo "input_rms_mv = $&input_rms_mv"
.endc
.end
