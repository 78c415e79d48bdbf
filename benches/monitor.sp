whole droop monitor from sleep: wake-up, thresholds 5 mV either side, range ends, overdrive recovery

.include harness.spice

* code timing needs no tighter tolerance than 1e-3, which halves the run: against 1e-4 every code,
* decision and wake-up time read the same at each corner (design notes, simulation cost). With the
* default solver at 1e-3 one ff_hot run stopped on a time step too small, so the decks solve with KLU
.option reltol=1e-3 klu

* enable rises mid-cycle at 21 ns
ven en_set 0 pwl(0 0 21n 0 21.05n {vdd})

* held at 1.105 V through wake-up, then each threshold from below and above and the range ends, with
* the rail stepping 2.0 ns after the clock source rises (1.93 ns after the clk pin), just after the
* sampling instant at tt. Then 150 mV overdrives followed by 5 mV of the opposite sign, stepped 1.0 ns
* after the clock source, once the previous code is out, so that the rail has settled through its 2 ohm
* and 100 pF before the sample; one 100 mV droop among them again lands just after the sampling instant.
* Edges are 100 ps.
vrailset rail_set 0 pwl(0 1.105
+ 66.95n 1.105 67.05n 1.020
+ 71.95n 1.020 72.05n 1.030
+ 76.95n 1.030 77.05n 1.045
+ 81.95n 1.045 82.05n 1.055
+ 86.95n 1.055 87.05n 1.070
+ 91.95n 1.070 92.05n 1.080
+ 96.95n 1.080 97.05n 1.095
+ 101.95n 1.095 102.05n 1.105
+ 106.95n 1.105 107.05n 1.120
+ 111.95n 1.120 112.05n 1.130
+ 116.95n 1.130 117.05n 1.145
+ 121.95n 1.145 122.05n 1.155
+ 126.95n 1.155 127.05n 1.170
+ 131.95n 1.170 132.05n 1.180
+ 136.95n 1.180 137.05n 1.300
+ 141.95n 1.300 142.05n 0.950
+ 146.95n 0.950 147.05n 1.180
+ 151.95n 1.180 152.05n 1.170
+ 156.95n 1.170 157.05n 1.155
+ 161.95n 1.155 162.05n 1.145
+ 166.95n 1.145 167.05n 1.130
+ 171.95n 1.130 172.05n 1.120
+ 176.95n 1.120 177.05n 1.105
+ 181.95n 1.105 182.05n 1.095
+ 186.95n 1.095 187.05n 1.080
+ 191.95n 1.080 192.05n 1.070
+ 196.95n 1.070 197.05n 1.055
+ 201.95n 1.055 202.05n 1.045
+ 206.95n 1.045 207.05n 1.030
+ 211.95n 1.030 212.05n 1.020
+ 215.95n 1.020 216.05n 1.180
+ 220.95n 1.180 221.05n 1.020
+ 225.95n 1.020 226.05n 1.180
+ 230.95n 1.180 231.05n 1.255
+ 235.95n 1.255 236.05n 1.095
+ 240.95n 1.095 241.05n 0.950
+ 245.95n 0.950 246.05n 1.105
+ 250.95n 1.105 251.05n 1.180
+ 256.95n 1.180 257.05n 1.080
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

* differences and phase copies for the measures; eq is an operator in the control language, and the
* array is the extracted one, whose flat netlist names an inner net xsliceK_net
bx1 x1_diff 0 v = 'v(xdut.xarray.xslice1_xp) - v(xdut.xarray.xslice1_xn)'
bx4 x4_diff 0 v = 'v(xdut.xarray.xslice4_xp) - v(xdut.xarray.xslice4_xn)'
bp1 p1_diff 0 v = 'v(xdut.xarray.xslice1_p1p) - v(xdut.xarray.xslice1_p1n)'
bp4 p4_diff 0 v = 'v(xdut.xarray.xslice4_p1p) - v(xdut.xarray.xslice4_p1n)'
bq4 q4_diff 0 v = 'v(xdut.xarray.xslice4_p2p) - v(xdut.xarray.xslice4_p2n)'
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
