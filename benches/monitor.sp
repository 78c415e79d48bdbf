whole droop monitor from sleep: wake-up, thresholds 5 mV either side, range ends, overdrive recovery

.include harness.spice

* enable rises mid-cycle at 21 ns
ven en_set 0 pwl(0 0 21n 0 21.05n {vdd})

* held at 1.105 V through wake-up, then each threshold from below and above and the range ends, with
* the rail stepping 3.15 ns after the clock source rises (3.08 ns after the clk pin), just after the
* sampling instant at tt. Then 150 mV overdrives followed by 5 mV of the opposite sign, stepped 1.0 ns
* after the clock source, once the previous code is out, so that the rail has settled through its 2 ohm
* and 100 pF before the sample; one 100 mV droop among them again lands just after the sampling instant.
* Edges are 100 ps.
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
+ 215.95n 1.020 216.05n 1.180
+ 220.95n 1.180 221.05n 1.020
+ 225.95n 1.020 226.05n 1.180
+ 230.95n 1.180 231.05n 1.255
+ 235.95n 1.255 236.05n 1.095
+ 240.95n 1.095 241.05n 0.950
+ 245.95n 0.950 246.05n 1.105
+ 250.95n 1.105 251.05n 1.180
+ 258.10n 1.180 258.20n 1.080
+ 260.95n 1.080 261.05n 1.300
+ 265.95n 1.300 266.05n 1.170
+ 270.95n 1.170 271.05n 0.950
+ 275.95n 0.950 276.05n 1.030)

.save v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.save i(vavdd) i(vvref) i(vsrail) v(vref) v(vref_s) v(avdd_s) v(avdd_power) v(vref_power) v(rail_power)
.save v(x1_diff) v(x4_diff) v(p1_diff) v(p4_diff) v(q4_diff) v(sample_phase) v(reset_phase) v(strobe_phase)

* power over the 40 cycles of the sequence: every supply, the reference and the rail
bavddpower avdd_power 0 v = '-v(avdd_s) * i(vavdd)'
bvrefpower vref_power 0 v = '-v(vref_s) * i(vvref)'
brailpower rail_power 0 v = 'v(rail) * i(vsrail)'

* differences and phase copies for the measures; eq is an operator in the control language
bx1 x1_diff 0 v = 'v(xdut.xarray.xslice1.xp) - v(xdut.xarray.xslice1.xn)'
bx4 x4_diff 0 v = 'v(xdut.xarray.xslice4.xp) - v(xdut.xarray.xslice4.xn)'
bp1 p1_diff 0 v = 'v(xdut.xarray.xslice1.p1p) - v(xdut.xarray.xslice1.p1n)'
bp4 p4_diff 0 v = 'v(xdut.xarray.xslice4.p1p) - v(xdut.xarray.xslice4.p1n)'
bq4 q4_diff 0 v = 'v(xdut.xarray.xslice4.p2p) - v(xdut.xarray.xslice4.p2n)'
bsample sample_phase 0 v = 'v(xdut.eq)'
breset reset_phase 0 v = 'v(xdut.rst)'
bstrobe strobe_phase 0 v = 'v(xdut.strobe)'

.control
* the operating point of the sleeping circuit fails at ss_cold, so the run starts from all nodes at
* zero: the supplies step up at 0 ns and the monitor sleeps for 21 ns before it is enabled
tran 10p 291n 0 50p uic
let half = v(avdd_s)[0] / 2

* power over whole cycles
meas tran p_avdd avg v(avdd_power) from=65.025n to=265.025n
meas tran p_vref avg v(vref_power) from=65.025n to=265.025n
meas tran p_rail avg v(rail_power) from=65.025n to=265.025n
let power_mw = (p_avdd + p_vref + p_rail) * 1000

* reset residue: xp - xn at the sampling instant after 275 mV (comparator 1 at 1.300 V) and
* 155 mV (comparator 4 at 1.255 V) cycles, and preamp 1's outputs as its reset releases
meas tran res_275 find v(x1_diff) when v(sample_phase)=$&half fall=1 td=141n
meas tran res_155 find v(x4_diff) when v(sample_phase)=$&half fall=1 td=236n
meas tran reset_p1_275 find v(p1_diff) when v(reset_phase)=$&half fall=1 td=141n
meas tran reset_p1_155 find v(p4_diff) when v(reset_phase)=$&half fall=1 td=236n
let residue_uv = abs(res_275) * 1e6
if abs(res_155) * 1e6 > residue_uv
  let residue_uv = abs(res_155) * 1e6
end
let reset_p1_mv = abs(reset_p1_275) * 1000
if abs(reset_p1_155) * 1000 > reset_p1_mv
  let reset_p1_mv = abs(reset_p1_155) * 1000
end

* preamp chain gain at the strobe, comparator 4 with the rail 5 mV above its threshold
meas tran vref_source avg v(vref_s) from=65.025n to=265.025n
meas tran vref_pin avg v(vref) from=65.025n to=265.025n
meas tran strobe_p2 find v(q4_diff) when v(strobe_phase)=$&half rise=1 td=105n
meas tran strobe_rail find v(rail) when v(strobe_phase)=$&half rise=1 td=105n
let chain_gain = strobe_p2 / (strobe_rail - vref_pin * 44 / 48)
let vref_drop_mv = (vref_source - vref_pin) * 1000

echo "power_mw = $&power_mw"
echo "residue_uv = $&residue_uv"
echo "reset_p1_mv = $&reset_p1_mv"
echo "chain_gain = $&chain_gain"
echo "vref_drop_mv = $&vref_drop_mv"

* codes and rail for the checker, on a 10 ps grid
linearize v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vref)
set wr_singlescale
set wr_vecnames
wrdata monitor.txt v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vref)
.endc
.end
