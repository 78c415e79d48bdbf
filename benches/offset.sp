static offset of the seven comparators: each slice on its own rail feed, thresholds found by successive approximation

.include ../spice/slice.spice
.include ../spice/slice_loaded.spice
.include drivers.spice

* supplies and reference as in the whole-circuit fixture
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vvref vref_s 0 {vref}
rvref vref_s vref 2

* clock and enable
vdrv drv 0 {vdd}
vclk clk_set 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
ven en_set 0 pwl(0 0 6n 0 6.05n {vdd})
xclkdrv clk_set clk drv 0 bench_driver
xendrv en_set en drv 0 bench_driver

* the top level with one rail per slice; the clock generator's rail pin sees mid-range
vcore core_s 0 1.1
rcore core_s core 2
xccore core 0 cparasitic C=100p
xladder vref en tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
xbias en vbn vcm avdd 0 bias
xclkgen clk en core vref strobe pdb rst rstb bot eq sampb compb vwell avdd 0 clkgen
xslice1 rail1 tap1 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en code1 avdd 0 slice_loaded
xslice2 rail2 tap2 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en code2 avdd 0 slice_loaded
xslice3 rail3 tap3 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en code3 avdd 0 slice_loaded
xslice4 rail4 tap4 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en code4 avdd 0 slice_loaded
xslice5 rail5 tap5 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en code5 avdd 0 slice_loaded
xslice6 rail6 tap6 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en code6 avdd 0 slice_loaded
xslice7 rail7 tap7 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en code7 avdd 0 slice_loaded

* wires of the top level and the array, estimated
xwtap1 tap1 0 cparasitic C=20f
xwtap2 tap2 0 cparasitic C=20f
xwtap3 tap3 0 cparasitic C=20f
xwtap4 tap4 0 cparasitic C=20f
xwtap5 tap5 0 cparasitic C=20f
xwtap6 tap6 0 cparasitic C=20f
xwtap7 tap7 0 cparasitic C=20f
xwvbn vbn 0 cparasitic C=60f
xwvcm vcm 0 cparasitic C=60f
xwvref vref 0 cparasitic C=30f
xwsampb sampb 0 cparasitic C=50f
xwcompb compb 0 cparasitic C=50f
xwbot bot 0 cparasitic C=50f
xweq eq 0 cparasitic C=50f
xwpdb pdb 0 cparasitic C=50f
xwrst rst 0 cparasitic C=50f
xwrstb rstb 0 cparasitic C=50f
xwstrobe strobe 0 cparasitic C=50f
xwvwell vwell 0 cparasitic C=40f
xload1 code1 0 cparasitic C=20f
xload2 code2 0 cparasitic C=20f
xload3 code3 0 cparasitic C=20f
xload4 code4 0 cparasitic C=20f
xload5 code5 0 cparasitic C=20f
xload6 code6 0 cparasitic C=20f
xload7 code7 0 cparasitic C=20f

* successive approximation, one decision a clock: from the ideal threshold against the VREF pin, each
* code moves its rail 16 mV, 8 mV and so on down to 62.5 uV, so nine decisions bound the threshold
* within 62.5 uV over +-32 mV. The rail moves 1.25 ns after the clock source rises, once the code of
* the previous compare phase is valid and while the compare switches are open. The search must not
* start earlier, because VCM is still recovering from the end of the wake boost and an earlier search
* sees different thresholds.
.param tfirst=45n ncycles=9 cacc=1p
vwindow window 0 pulse(0 1 {tfirst + 1.25n} 20p 20p 200p 5n)
bstep step 0 v = '(time > tfirst) * (time < tfirst + ncycles * 5n) * 16m * pow(0.5, floor((time - tfirst) / 5n))'
bacc1 0 acc1 i = '{cacc} * v(step) * v(window) / 220p * (v(code1) > {vdd} / 2 ? -1 : 1)'
bacc2 0 acc2 i = '{cacc} * v(step) * v(window) / 220p * (v(code2) > {vdd} / 2 ? -1 : 1)'
bacc3 0 acc3 i = '{cacc} * v(step) * v(window) / 220p * (v(code3) > {vdd} / 2 ? -1 : 1)'
bacc4 0 acc4 i = '{cacc} * v(step) * v(window) / 220p * (v(code4) > {vdd} / 2 ? -1 : 1)'
bacc5 0 acc5 i = '{cacc} * v(step) * v(window) / 220p * (v(code5) > {vdd} / 2 ? -1 : 1)'
bacc6 0 acc6 i = '{cacc} * v(step) * v(window) / 220p * (v(code6) > {vdd} / 2 ? -1 : 1)'
bacc7 0 acc7 i = '{cacc} * v(step) * v(window) / 220p * (v(code7) > {vdd} / 2 ? -1 : 1)'
cacc1 acc1 0 {cacc}
cacc2 acc2 0 {cacc}
cacc3 acc3 0 {cacc}
cacc4 acc4 0 {cacc}
cacc5 acc5 0 {cacc}
cacc6 acc6 0 {cacc}
cacc7 acc7 0 {cacc}
racc1 acc1 0 1e12
racc2 acc2 0 1e12
racc3 acc3 0 1e12
racc4 acc4 0 1e12
racc5 acc5 0 1e12
racc6 acc6 0 1e12
racc7 acc7 0 1e12

* rail feeds: 2 ohm and 10 pF each
brail1 rail1_s 0 v = 'v(vref) * 41 / 48 + v(acc1)'
brail2 rail2_s 0 v = 'v(vref) * 42 / 48 + v(acc2)'
brail3 rail3_s 0 v = 'v(vref) * 43 / 48 + v(acc3)'
brail4 rail4_s 0 v = 'v(vref) * 44 / 48 + v(acc4)'
brail5 rail5_s 0 v = 'v(vref) * 45 / 48 + v(acc5)'
brail6 rail6_s 0 v = 'v(vref) * 46 / 48 + v(acc6)'
brail7 rail7_s 0 v = 'v(vref) * 47 / 48 + v(acc7)'
rrail1 rail1_s rail1 2
rrail2 rail2_s rail2 2
rrail3 rail3_s rail3 2
rrail4 rail4_s rail4 2
rrail5 rail5_s rail5 2
rrail6 rail6_s rail6 2
rrail7 rail7_s rail7 2
xcrail1 rail1 0 cparasitic C=10p
xcrail2 rail2 0 cparasitic C=10p
xcrail3 rail3 0 cparasitic C=10p
xcrail4 rail4 0 cparasitic C=10p
xcrail5 rail5 0 cparasitic C=10p
xcrail6 rail6 0 cparasitic C=10p
xcrail7 rail7 0 cparasitic C=10p

* KLU takes about a fifth off the run. A decision that lies within some 20 uV of a step can fall the other
* way with it, but over the 20 samples the 3-sigma figures moved by less than 0.1 mV
.option klu
.tran 10p 87n 0 50p
.save v(acc1) v(acc2) v(acc3) v(acc4) v(acc5) v(acc6) v(acc7) v(code1) v(code4) v(code7) v(step) v(window)
+ v(rail4) v(tap4) v(vref)

* each threshold after the ninth decision, against the VREF pin
.meas tran a1 find v(acc1) at=86.6n
.meas tran a2 find v(acc2) at=86.6n
.meas tran a3 find v(acc3) at=86.6n
.meas tran a4 find v(acc4) at=86.6n
.meas tran a5 find v(acc5) at=86.6n
.meas tran a6 find v(acc6) at=86.6n
.meas tran a7 find v(acc7) at=86.6n
.meas tran c1_mv param='a1 * 1000'
.meas tran c2_mv param='a2 * 1000'
.meas tran c3_mv param='a3 * 1000'
.meas tran c4_mv param='a4 * 1000'
.meas tran c5_mv param='a5 * 1000'
.meas tran c6_mv param='a6 * 1000'
.meas tran c7_mv param='a7 * 1000'
.end
