whole droop monitor from sleep: wake-up, thresholds 5 mV either side, range ends, overdrive recovery

.include harness.spice

* enable rises mid-cycle at 21 ns
ven en_set 0 pwl(0 0 21n 0 21.05n {vdd})

* rail steps 50 ps after the sampling instant (3.0 ns after clk rises), 100 ps edges
* held at 1.105 V through wake-up, then each threshold from below and above,
* the range ends, and 150 mV overdrives followed by 5 mV of the opposite sign
vrailset rail_set 0 pwl(0 1.105
+ 67.95n 1.105 68.05n 1.020
+ 72.95n 1.020 73.05n 1.030
+ 77.95n 1.030 78.05n 1.045
+ 82.95n 1.045 83.05n 1.055
+ 87.95n 1.055 88.05n 1.070
+ 92.95n 1.070 93.05n 1.080
+ 97.95n 1.080 98.05n 1.095
+ 102.95n 1.095 103.05n 1.105
+ 107.95n 1.105 108.05n 1.120
+ 112.95n 1.120 113.05n 1.130
+ 117.95n 1.130 118.05n 1.145
+ 122.95n 1.145 123.05n 1.155
+ 127.95n 1.155 128.05n 1.170
+ 132.95n 1.170 133.05n 1.180
+ 137.95n 1.180 138.05n 1.300
+ 142.95n 1.300 143.05n 0.950
+ 147.95n 0.950 148.05n 1.180
+ 152.95n 1.180 153.05n 1.170
+ 157.95n 1.170 158.05n 1.155
+ 162.95n 1.155 163.05n 1.145
+ 167.95n 1.145 168.05n 1.130
+ 172.95n 1.130 173.05n 1.120
+ 177.95n 1.120 178.05n 1.105
+ 182.95n 1.105 183.05n 1.095
+ 187.95n 1.095 188.05n 1.080
+ 192.95n 1.080 193.05n 1.070
+ 197.95n 1.070 198.05n 1.055
+ 202.95n 1.055 203.05n 1.045
+ 207.95n 1.045 208.05n 1.030
+ 212.95n 1.030 213.05n 1.020
+ 217.95n 1.020 218.05n 1.180
+ 222.95n 1.180 223.05n 1.020
+ 227.95n 1.020 228.05n 1.180
+ 232.95n 1.180 233.05n 1.255
+ 237.95n 1.255 238.05n 1.095
+ 242.95n 1.095 243.05n 0.950
+ 247.95n 0.950 248.05n 1.105
+ 252.95n 1.105 253.05n 1.180
+ 257.95n 1.180 258.05n 1.080
+ 262.95n 1.080 263.05n 1.300
+ 267.95n 1.300 268.05n 1.170
+ 272.95n 1.170 273.05n 0.950
+ 277.95n 0.950 278.05n 1.030)

.tran 10p 291n 0 50p
.save v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.save i(vavdd) i(vvref) i(vsrail) v(avdd) v(vref)
.save v(xdut.xarray.xslice1.xp) v(xdut.xarray.xslice1.xn) v(xdut.xarray.xslice4.xp) v(xdut.xarray.xslice4.xn)
.save v(xdut.xarray.xslice1.p1p) v(xdut.xarray.xslice1.p1n) v(xdut.xarray.xslice4.p1p) v(xdut.xarray.xslice4.p1n)
.save v(xdut.xarray.xslice4.p2p) v(xdut.xarray.xslice4.p2n)

* power over the 40 cycles of the sequence, every supply and the rail
.meas tran p_avdd avg par('-v(avdd)*i(vavdd)') from=65.025n to=265.025n
.meas tran p_vref avg par('-v(vref)*i(vvref)') from=65.025n to=265.025n
.meas tran p_rail avg par('v(rail)*i(vsrail)') from=65.025n to=265.025n
.meas tran power_mw param='(p_avdd+p_vref+p_rail)*1000'

* reset residue: xp - xn just before the equaliser opens after 275 mV (comparator 1 at 1.300 V)
* and 155 mV (comparator 4 at 1.255 V) cycles, and preamp 1's outputs as its reset releases
.meas tran res_275 find par('abs(v(xdut.xarray.xslice1.xp) - v(xdut.xarray.xslice1.xn))') at=142.96n
.meas tran res_155 find par('abs(v(xdut.xarray.xslice4.xp) - v(xdut.xarray.xslice4.xn))') at=237.96n
.meas tran residue_uv param='max(res_275, res_155) * 1e6'
.meas tran reset_p1_275 find par('abs(v(xdut.xarray.xslice1.p1p) - v(xdut.xarray.xslice1.p1n))') at=142.57n
.meas tran reset_p1_155 find par('abs(v(xdut.xarray.xslice4.p1p) - v(xdut.xarray.xslice4.p1n))') at=237.57n
.meas tran reset_p1_mv param='max(reset_p1_275, reset_p1_155) * 1000'

* preamp chain gain at the strobe, comparator 4 with the rail 5 mV above its threshold
.meas tran chain_gain find par('(v(xdut.xarray.xslice4.p2p) - v(xdut.xarray.xslice4.p2n))
+ / (v(rail) - vref * 44 / 48)') at=105.125n

.control
run
linearize v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
set wr_singlescale
set wr_vecnames
wrdata monitor.txt v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc
.end
