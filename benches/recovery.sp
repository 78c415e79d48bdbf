one slice after large overdrives: 150 mV and 200 mV, then 5 mV of the opposite sign

.include ../spice/slice.spice
.include ../spice/slice_loaded.spice
.include drivers.spice

vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vvref vref_s 0 {vref}
rvref vref_s vref 2

vdrv drv 0 {vdd}
vclk clk_set 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
ven en_set 0 pwl(0 0 6n 0 6.05n {vdd})
xclkdrv clk_set clk drv 0 bench_driver
xendrv en_set en drv 0 bench_driver

* comparator 4 on the real ladder, bias and clock generator
xladder vref en tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
xbias en vbn vcm avdd 0 bias
xclkgen clk en rail vref strobe pdb rst rstb bot eq sampb compb vwell avdd 0 clkgen
xslice rail tap4 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en code avdd 0 slice_loaded
xload code 0 cparasitic C=20f

* the other six slices' sampling capacitors on their taps and the lines, as loads
xctap1 tap1 0 cparasitic C=220f
xctap2 tap2 0 cparasitic C=220f
xctap3 tap3 0 cparasitic C=220f
xctap5 tap5 0 cparasitic C=220f
xctap6 tap6 0 cparasitic C=220f
xctap7 tap7 0 cparasitic C=220f
xwsampb sampb 0 cparasitic C=120f
xwcompb compb 0 cparasitic C=120f
xwbot bot 0 cparasitic C=150f
xweq eq 0 cparasitic C=100f
xwpdb pdb 0 cparasitic C=150f
xwrst rst 0 cparasitic C=100f
xwrstb rstb 0 cparasitic C=120f
xwstrobe strobe 0 cparasitic C=120f

* rail against the VREF pin: +5, -5, +150, -5, -150, +5, +200, -5, -150, +5 mV about the threshold, one a clock from 45 ns,
* stepped 1.9 ns after the clock source rises, 100 ps edges, through 2 ohm and 10 pF
vofs overdrive 0 pwl(0 {+5m}
+ 51.90n {+5m} 52.00n {-5m}
+ 56.90n {-5m} 57.00n {+150m}
+ 61.90n {+150m} 62.00n {-5m}
+ 66.90n {-5m} 67.00n {-150m}
+ 71.90n {-150m} 72.00n {+5m}
+ 76.90n {+5m} 77.00n {+200m}
+ 81.90n {+200m} 82.00n {-5m}
+ 86.90n {-5m} 87.00n {-150m}
+ 91.90n {-150m} 92.00n {+5m})
brailset rail_set 0 v = 'v(vref) * 44 / 48 + v(overdrive)'
rrail rail_set rail 2
xcrail rail 0 cparasitic C=10p

* the operating point of the sleeping circuit fails at ss_cold, so the run starts from all nodes at zero
.tran 10p 101n 0 50p uic
.save v(rail) v(code) v(vref) v(avdd)

* each code 1.0 ns after the clock source that strobes it; a high code belongs to a rail above
* the threshold
.meas tran supply find v(avdd) at=50n
.meas tran code0 find v(code) at=51.0n
.meas tran code1 find v(code) at=56.0n
.meas tran code2 find v(code) at=61.0n
.meas tran code3 find v(code) at=66.0n
.meas tran code4 find v(code) at=71.0n
.meas tran code5 find v(code) at=76.0n
.meas tran code6 find v(code) at=81.0n
.meas tran code7 find v(code) at=86.0n
.meas tran code8 find v(code) at=91.0n
.meas tran code9 find v(code) at=96.0n
.meas tran errors param='(code0 < supply / 2) + (code1 > supply / 2) + (code2 < supply / 2)
+ + (code3 > supply / 2) + (code4 > supply / 2) + (code5 < supply / 2)
+ + (code6 < supply / 2) + (code7 > supply / 2) + (code8 > supply / 2)
+ + (code9 < supply / 2)'
.end
