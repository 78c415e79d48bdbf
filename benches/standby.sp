standby current in sleep with the clock running, with a per-block breakdown, and power per block when running

.include harness.spice

ven en_set 0 0

* rail absent, at its low end and at its high end: one run each, from the operating point at that rail,
* so that nodes left floating in sleep start from their leakage balance
vrailset rail_set 0 dc 0

* the same blocks wired as the top, each on its own sense sources (same netlist as droop_monitor)
vsplit_rail rail split_rail 0
vsplit_vref vref split_vref 0
vsplit_avdd avdd split_avdd 0
vsense_ladder split_vref ladder_vref 0
vsense_bias split_avdd bias_avdd 0
vsense_clk_avdd split_avdd clk_avdd 0
vsense_clk_rail split_rail clk_rail 0
vsense_clk_vref split_vref clk_vref 0
vsense_array_avdd split_avdd array_avdd 0
vsense_array_rail split_rail array_rail 0
xsplit_ladder ladder_vref en s_tap1 s_tap2 s_tap3 s_tap4 s_tap5 s_tap6 s_tap7 avss ladder
xsplit_bias en s_vbn s_vcm bias_avdd avss bias
xsplit_clkgen clk en clk_rail clk_vref s_strobe s_pdb s_rst s_rstb s_bot s_eq s_sampb s_compb s_vwell
+ clk_avdd avss clkgen
xsplit_array array_rail s_tap1 s_tap2 s_tap3 s_tap4 s_tap5 s_tap6 s_tap7 s_vcm s_vbn s_vwell s_sampb s_compb
+ s_bot s_eq s_pdb s_rst s_rstb s_strobe en s_code1 s_code2 s_code3 s_code4 s_code5 s_code6 s_code7
+ array_avdd avss comparator_array

.save i(vavdd) i(vvref) i(vsrail) i(vsplit_avdd) i(vsplit_vref) i(vsense_ladder) i(vsense_bias)
.save i(vsense_clk_avdd) i(vsense_clk_rail) i(vsense_clk_vref) i(vsense_array_avdd) i(vsense_array_rail)
.save v(avdd_s) v(vref_s)

* current drawn by the top alone (source minus the sense copy) over the last 50 ns of 150 ns, uA
.control
* the meas results of each run live in that run's plot, so each total is kept in a variable
alter vrailset dc = 0
tran 50p 150n 0 100p
let avdd = (-i(vavdd) - i(vsplit_avdd)) * 1e6
let vref = (-i(vvref) - i(vsplit_vref)) * 1e6
let rail = i(vsrail) * 1e6
meas tran avdd_0 avg avdd from=100n to=150n
meas tran vref_0 avg vref from=100n to=150n
meas tran rail_0 avg rail from=100n to=150n
let total = abs(avdd_0) + abs(vref_0) + abs(rail_0)
set total_0 = "$&total"

alter vrailset dc = 0.95
tran 50p 150n 0 100p
let avdd = (-i(vavdd) - i(vsplit_avdd)) * 1e6
let vref = (-i(vvref) - i(vsplit_vref)) * 1e6
let rail = i(vsrail) * 1e6
meas tran avdd_095 avg avdd from=100n to=150n
meas tran vref_095 avg vref from=100n to=150n
meas tran rail_095 avg rail from=100n to=150n
let total = abs(avdd_095) + abs(vref_095) + abs(rail_095)
set total_095 = "$&total"

alter vrailset dc = 1.30
tran 50p 150n 0 100p
let avdd = (-i(vavdd) - i(vsplit_avdd)) * 1e6
let vref = (-i(vvref) - i(vsplit_vref)) * 1e6
let rail = i(vsrail) * 1e6
meas tran avdd_130 avg avdd from=100n to=150n
meas tran vref_130 avg vref from=100n to=150n
meas tran rail_130 avg rail from=100n to=150n
let total = abs(avdd_130) + abs(vref_130) + abs(rail_130)
set total_130 = "$&total"

* breakdown per block, at the high rail
let ladder = i(vsense_ladder) * 1e6
let bias = i(vsense_bias) * 1e6
let clkgen_avdd = i(vsense_clk_avdd) * 1e6
let clkgen_rail = i(vsense_clk_rail) * 1e6
let clkgen_vref = i(vsense_clk_vref) * 1e6
let array_avdd = i(vsense_array_avdd) * 1e6
let array_rail = i(vsense_array_rail) * 1e6
meas tran ladder_ua avg ladder from=100n to=150n
meas tran bias_ua avg bias from=100n to=150n
meas tran clkgen_avdd_ua avg clkgen_avdd from=100n to=150n
meas tran clkgen_rail_ua avg clkgen_rail from=100n to=150n
meas tran clkgen_vref_ua avg clkgen_vref from=100n to=150n
meas tran array_avdd_ua avg array_avdd from=100n to=150n
meas tran array_rail_ua avg array_rail from=100n to=150n

* worst of the three rail levels, every source counted by its magnitude
let total_0 = $total_0
let total_095 = $total_095
let total_130 = $total_130
let current_ua = total_0
if total_095 > current_ua
  let current_ua = total_095
end
if total_130 > current_ua
  let current_ua = total_130
end
print total_0 total_095 total_130 current_ua

* running at 200 MS/s with the rail at 1.10 V: power per block over the last six cycles, uW
let supply = v(avdd_s)[0]
let reference = v(vref_s)[0]
set supply = "$&supply"
set reference = "$&reference"
alter ven dc = $supply
alter vrailset dc = 1.10
tran 50p 80n 0 100p
let ladder = i(vsense_ladder) * $reference * 1e6
let bias = i(vsense_bias) * $supply * 1e6
let clkgen = (i(vsense_clk_avdd) * $supply + i(vsense_clk_rail) * 1.10 + i(vsense_clk_vref) * $reference) * 1e6
let array = (i(vsense_array_avdd) * $supply + i(vsense_array_rail) * 1.10) * 1e6
meas tran ladder_uw avg ladder from=50.025n to=80.025n
meas tran bias_uw avg bias from=50.025n to=80.025n
meas tran clkgen_uw avg clkgen from=50.025n to=80.025n
meas tran array_uw avg array from=50.025n to=80.025n
.endc
.end
