power sequencing: each supply absent in turn with the others up, enable low, clock running

.include top.spice

* 0-100 ns analog supply absent, 100-300 ns reference absent, 300-500 ns core rail absent
* the first case starts from the operating point, and its pin currents are flat after 40 ns. The other two
* follow a ramp, and their currents still drift 190 ns after it, so each keeps its 200 ns
vavdd avdd_s 0 pwl(0 0 90n 0 100n {vdd})
ravdd avdd_s avdd 1
vavss avss 0 0
vvref vref_s 0 pwl(0 1.2 90n 1.2 100n 0 290n 0 300n 1.2)
rvref vref_s vref 2
vrailset rail_set 0 pwl(0 1.3 290n 1.3 300n 0)
rrail rail_set rail 2
xcrail rail avss cparasitic C=100p
vsrail rail vrail 0

* the clock keeps running from the processor's side; enable is held low
vdrv drv 0 {vdd}
vclk clk_set 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
xclkdrv clk_set clk drv avss bench_driver
ven en 0 0

xdut avdd avss vrail vref clk en code1 code2 code3 code4 code5 code6 code7 droop_monitor

.tran 50p 500n 0 100p
.save i(vavdd) i(vvref) i(vsrail) v(avdd) v(vref) v(rail) v(xdut.vwell)
.save v(xdut.tap1) v(xdut.tap7) v(xdut.xarray.xslice1_xp) v(xdut.xarray.xslice1_xn)
.save v(xdut.xarray.xslice1_xsampler_topp) v(xdut.xarray.xslice7_xsampler_topp)

* current into each pin over the 50 ns before the next supply moves, so that no ramp charges the
* decoupling in the window, uA
.meas tran avdd_no_avdd avg par('-i(vavdd)*1e6') from=40n to=90n
.meas tran vref_no_avdd avg par('-i(vvref)*1e6') from=40n to=90n
.meas tran rail_no_avdd avg par('i(vsrail)*1e6') from=40n to=90n
.meas tran avdd_no_vref avg par('-i(vavdd)*1e6') from=240n to=290n
.meas tran vref_no_vref avg par('-i(vvref)*1e6') from=240n to=290n
.meas tran rail_no_vref avg par('i(vsrail)*1e6') from=240n to=290n
.meas tran avdd_no_rail avg par('-i(vavdd)*1e6') from=450n to=500n
.meas tran vref_no_rail avg par('-i(vvref)*1e6') from=450n to=500n
.meas tran rail_no_rail avg par('i(vsrail)*1e6') from=450n to=500n
.meas tran pin_current_ua param='max(max(max(abs(avdd_no_avdd), abs(vref_no_avdd)), max(abs(rail_no_avdd),
+ abs(avdd_no_vref))), max(max(abs(vref_no_vref), abs(rail_no_vref)),
+ max(abs(avdd_no_rail), max(abs(vref_no_rail), abs(rail_no_rail)))))'

* p+ diffusions against the switch wells at vwell, n+ bottom plates against the substrate
.meas tran fb_avdd max par('v(avdd) - v(xdut.vwell)') from=1n to=500n
.meas tran fb_vref max par('v(vref) - v(xdut.vwell)') from=1n to=500n
.meas tran fb_rail max par('v(rail) - v(xdut.vwell)') from=1n to=500n
.meas tran fb_tap max par('max(v(xdut.tap1), v(xdut.tap7)) - v(xdut.vwell)') from=1n to=500n
.meas tran fb_top max par('max(v(xdut.xarray.xslice1_xsampler_topp), v(xdut.xarray.xslice7_xsampler_topp))
+ - v(xdut.vwell)') from=1n to=500n
.meas tran fb_bottom max par('-min(v(xdut.xarray.xslice1_xp), v(xdut.xarray.xslice1_xn))') from=1n to=500n
.meas tran forward_bias_v param='max(max(max(fb_avdd, fb_vref), max(fb_rail, fb_tap)), max(fb_top, fb_bottom))'
.end
