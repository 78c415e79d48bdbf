whole droop monitor from sleep: wake-up, thresholds 5 mV either side, range ends, overdrive recovery

.include harness.spice

* enable rises mid-cycle at 21 ns
ven en_set 0 pwl(0 0 21n 0 21.05n {vdd})

* rail steps 3.15 ns after the clock source rises (3.08 ns after the clk pin), just after the
* sampling instant at tt, with 100 ps edges
* held at 1.105 V through wake-up, then each threshold from below and above,
* the range ends, and 150 mV overdrives followed by 5 mV of the opposite sign
vrailset rail_set 0 pwl(0 1.105
+ 68.10n 1.105 68.20n 1.020
+ 73.10n 1.020 73.20n 1.030
+ 78.10n 1.030 78.20n 1.045
+ 83.10n 1.045 83.20n 1.055
+ 88.10n 1.055 88.20n 1.070
+ 93.10n 1.070 93.20n 1.080
+ 98.10n 1.080 98.20n 1.095
+ 103.10n 1.095 103.20n 1.105
+ 108.10n 1.105 108.20n 1.120
+ 113.10n 1.120 113.20n 1.130
+ 118.10n 1.130 118.20n 1.145
+ 123.10n 1.145 123.20n 1.155
+ 128.10n 1.155 128.20n 1.170
+ 133.10n 1.170 133.20n 1.180
+ 138.10n 1.180 138.20n 1.300
+ 143.10n 1.300 143.20n 0.950
+ 148.10n 0.950 148.20n 1.180
+ 153.10n 1.180 153.20n 1.170
+ 158.10n 1.170 158.20n 1.155
+ 163.10n 1.155 163.20n 1.145
+ 168.10n 1.145 168.20n 1.130
+ 173.10n 1.130 173.20n 1.120
+ 178.10n 1.120 178.20n 1.105
+ 183.10n 1.105 183.20n 1.095
+ 188.10n 1.095 188.20n 1.080
+ 193.10n 1.080 193.20n 1.070
+ 198.10n 1.070 198.20n 1.055
+ 203.10n 1.055 203.20n 1.045
+ 208.10n 1.045 208.20n 1.030
+ 213.10n 1.030 213.20n 1.020
+ 218.10n 1.020 218.20n 1.180
+ 223.10n 1.180 223.20n 1.020
+ 228.10n 1.020 228.20n 1.180
+ 233.10n 1.180 233.20n 1.255
+ 238.10n 1.255 238.20n 1.095
+ 243.10n 1.095 243.20n 0.950
+ 248.10n 0.950 248.20n 1.105
+ 253.10n 1.105 253.20n 1.180
+ 258.10n 1.180 258.20n 1.080
+ 263.10n 1.080 263.20n 1.300
+ 268.10n 1.300 268.20n 1.170
+ 273.10n 1.170 273.20n 0.950
+ 278.10n 0.950 278.20n 1.030)

.tran 10p 291n 0 50p
.save v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.save i(vavdd) i(vvref) i(vsrail) v(vref) v(vref_s) v(avdd_power) v(vref_power) v(rail_power)
.save v(x1_diff) v(x4_diff) v(p1_diff) v(p4_diff) v(q4_diff) v(xdut.eq) v(xdut.rst) v(xdut.strobe)

* power over the 40 cycles of the sequence: every supply, the reference and the rail
bavddpower avdd_power 0 v = '-v(avdd_s) * i(vavdd)'
bvrefpower vref_power 0 v = '-v(vref_s) * i(vvref)'
brailpower rail_power 0 v = 'v(rail) * i(vsrail)'
.meas tran p_avdd avg v(avdd_power) from=65.025n to=265.025n
.meas tran p_vref avg v(vref_power) from=65.025n to=265.025n
.meas tran p_rail avg v(rail_power) from=65.025n to=265.025n
.meas tran power_mw param='(p_avdd + p_vref + p_rail) * 1000'

* reset residue: xp - xn at the sampling instant after 275 mV (comparator 1 at 1.300 V) and
* 155 mV (comparator 4 at 1.255 V) cycles, and preamp 1's outputs as its reset releases
bx1 x1_diff 0 v = 'v(xdut.xarray.xslice1.xp) - v(xdut.xarray.xslice1.xn)'
bx4 x4_diff 0 v = 'v(xdut.xarray.xslice4.xp) - v(xdut.xarray.xslice4.xn)'
bp1 p1_diff 0 v = 'v(xdut.xarray.xslice1.p1p) - v(xdut.xarray.xslice1.p1n)'
bp4 p4_diff 0 v = 'v(xdut.xarray.xslice4.p1p) - v(xdut.xarray.xslice4.p1n)'
bq4 q4_diff 0 v = 'v(xdut.xarray.xslice4.p2p) - v(xdut.xarray.xslice4.p2n)'
.meas tran res_275 find v(x1_diff) when v(xdut.eq)='vdd/2' fall=1 td=141n
.meas tran res_155 find v(x4_diff) when v(xdut.eq)='vdd/2' fall=1 td=236n
.meas tran residue_uv param='max(abs(res_275), abs(res_155)) * 1e6'
.meas tran reset_p1_275 find v(p1_diff) when v(xdut.rst)='vdd/2' fall=1 td=141n
.meas tran reset_p1_155 find v(p4_diff) when v(xdut.rst)='vdd/2' fall=1 td=236n
.meas tran reset_p1_mv param='max(abs(reset_p1_275), abs(reset_p1_155)) * 1000'

* preamp chain gain at the strobe, comparator 4 with the rail 5 mV above its threshold
.meas tran strobe_p2 find v(q4_diff) when v(xdut.strobe)='vdd/2' rise=1 td=105n
.meas tran strobe_rail find v(rail) when v(xdut.strobe)='vdd/2' rise=1 td=105n
.meas tran chain_gain param='strobe_p2 / (strobe_rail - vref_pin * 44 / 48)'

* drop of the reference pin under the ladder current
.meas tran vref_source avg v(vref_s) from=65.025n to=265.025n
.meas tran vref_pin avg v(vref) from=65.025n to=265.025n
.meas tran vref_drop_mv param='(vref_source - vref_pin) * 1000'

.control
run
linearize v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vref)
set wr_singlescale
set wr_vecnames
wrdata monitor.txt v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vref)
.endc
.end
