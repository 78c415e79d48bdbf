whole droop monitor from sleep: wake-up, thresholds 5 mV either side, range ends, overdrive recovery

.include harness.spice

* enable rises mid-cycle at 21 ns
ven en_set 0 pwl(0 0 21n 0 21.05n {vdd})

* rail steps 3.5 ns after clk rises, after the sampling instant at every corner and close to the
* start of the compare phase, with 100 ps edges
* held at 1.105 V through wake-up, then each threshold from below and above,
* the range ends, and 150 mV overdrives followed by 5 mV of the opposite sign
vrailset rail_set 0 pwl(0 1.105
+ 68.45n 1.105 68.55n 1.020
+ 73.45n 1.020 73.55n 1.030
+ 78.45n 1.030 78.55n 1.045
+ 83.45n 1.045 83.55n 1.055
+ 88.45n 1.055 88.55n 1.070
+ 93.45n 1.070 93.55n 1.080
+ 98.45n 1.080 98.55n 1.095
+ 103.45n 1.095 103.55n 1.105
+ 108.45n 1.105 108.55n 1.120
+ 113.45n 1.120 113.55n 1.130
+ 118.45n 1.130 118.55n 1.145
+ 123.45n 1.145 123.55n 1.155
+ 128.45n 1.155 128.55n 1.170
+ 133.45n 1.170 133.55n 1.180
+ 138.45n 1.180 138.55n 1.300
+ 143.45n 1.300 143.55n 0.950
+ 148.45n 0.950 148.55n 1.180
+ 153.45n 1.180 153.55n 1.170
+ 158.45n 1.170 158.55n 1.155
+ 163.45n 1.155 163.55n 1.145
+ 168.45n 1.145 168.55n 1.130
+ 173.45n 1.130 173.55n 1.120
+ 178.45n 1.120 178.55n 1.105
+ 183.45n 1.105 183.55n 1.095
+ 188.45n 1.095 188.55n 1.080
+ 193.45n 1.080 193.55n 1.070
+ 198.45n 1.070 198.55n 1.055
+ 203.45n 1.055 203.55n 1.045
+ 208.45n 1.045 208.55n 1.030
+ 213.45n 1.030 213.55n 1.020
+ 218.45n 1.020 218.55n 1.180
+ 223.45n 1.180 223.55n 1.020
+ 228.45n 1.020 228.55n 1.180
+ 233.45n 1.180 233.55n 1.255
+ 238.45n 1.255 238.55n 1.095
+ 243.45n 1.095 243.55n 0.950
+ 248.45n 0.950 248.55n 1.105
+ 253.45n 1.105 253.55n 1.180
+ 258.45n 1.180 258.55n 1.080
+ 263.45n 1.080 263.55n 1.300
+ 268.45n 1.300 268.55n 1.170
+ 273.45n 1.170 273.55n 0.950
+ 278.45n 0.950 278.55n 1.030)

.tran 10p 291n 0 50p
.save v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.save i(vavdd) i(vvref) i(vsrail) v(avdd) v(vref) v(rail_power)
.save v(xdut.xarray.xslice1.xp) v(xdut.xarray.xslice1.xn) v(xdut.xarray.xslice4.xp) v(xdut.xarray.xslice4.xn)
.save v(xdut.xarray.xslice1.p1p) v(xdut.xarray.xslice1.p1n) v(xdut.xarray.xslice4.p1p) v(xdut.xarray.xslice4.p1n)
.save v(xdut.xarray.xslice4.p2p) v(xdut.xarray.xslice4.p2n) v(xdut.eq) v(xdut.rst) v(xdut.strobe)

* power over the 40 cycles of the sequence, every supply and the rail; the supplies are steady,
* so their power is the set voltage times the mean current (the drop in the feed resistors is counted)
.meas tran i_avdd avg i(vavdd) from=65.025n to=265.025n
.meas tran i_vref avg i(vvref) from=65.025n to=265.025n
brailpower rail_power 0 v = 'v(rail) * i(vsrail)'
.meas tran p_rail avg v(rail_power) from=65.025n to=265.025n
.meas tran power_mw param='(-vdd * i_avdd - vref * i_vref + p_rail) * 1000'

* reset residue: xp - xn at the sampling instant after 275 mV (comparator 1 at 1.300 V) and
* 155 mV (comparator 4 at 1.255 V) cycles, and preamp 1's outputs as its reset releases
.meas tran teq_275 when v(xdut.eq)='vdd/2' fall=1 td=141n
.meas tran teq_155 when v(xdut.eq)='vdd/2' fall=1 td=236n
.meas tran res_275 find v(xdut.xarray.xslice1.xp, xdut.xarray.xslice1.xn) at=teq_275
.meas tran res_155 find v(xdut.xarray.xslice4.xp, xdut.xarray.xslice4.xn) at=teq_155
.meas tran residue_uv param='max(abs(res_275), abs(res_155)) * 1e6'
.meas tran trst_275 when v(xdut.rst)='vdd/2' fall=1 td=141n
.meas tran trst_155 when v(xdut.rst)='vdd/2' fall=1 td=236n
.meas tran reset_p1_275 find v(xdut.xarray.xslice1.p1p, xdut.xarray.xslice1.p1n) at=trst_275
.meas tran reset_p1_155 find v(xdut.xarray.xslice4.p1p, xdut.xarray.xslice4.p1n) at=trst_155
.meas tran reset_p1_mv param='max(abs(reset_p1_275), abs(reset_p1_155)) * 1000'

* preamp chain gain at the strobe, comparator 4 with the rail 5 mV above its threshold
.meas tran tstrobe when v(xdut.strobe)='vdd/2' rise=1 td=105n
.meas tran strobe_p2 find v(xdut.xarray.xslice4.p2p, xdut.xarray.xslice4.p2n) at=tstrobe
.meas tran strobe_rail find v(rail) at=tstrobe
.meas tran chain_gain param='strobe_p2 / (strobe_rail - vref * 44 / 48)'

.control
run
linearize v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
set wr_singlescale
set wr_vecnames
wrdata monitor.txt v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc
.end
