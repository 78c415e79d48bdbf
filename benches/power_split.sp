current of each block in sleep and power of each block when running

.include top.spice
.include feeds.spice

ven en_set 0 0
vrailset rail_set 0 dc 1.30

* the blocks of droop_monitor with its wires, each block on its own sense sources
vsense_ladder vref ladder_vref 0
vsense_bias avdd bias_avdd 0
vsense_clk_avdd avdd clk_avdd 0
vsense_clk_rail vrail clk_rail 0
vsense_clk_vref vref clk_vref 0
vsense_array_avdd avdd array_avdd 0
vsense_array_rail vrail array_rail 0
xladder ladder_vref en tap1 tap2 tap3 tap4 tap5 tap6 tap7 avss ladder
xbias en vbn vcm bias_avdd avss bias
xclkgen clk en clk_rail clk_vref strobe pdb rst rstb bot eq sampb compb vwell clk_avdd avss clkgen
xarray array_rail tap1 tap2 tap3 tap4 tap5 tap6 tap7 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en
+ code1 code2 code3 code4 code5 code6 code7 array_avdd avss comparator_array
xwrail vrail avss cparasitic C=30f
xwvref vref avss cparasitic C=30f
xwtap1 tap1 avss cparasitic C=20f
xwtap2 tap2 avss cparasitic C=20f
xwtap3 tap3 avss cparasitic C=20f
xwtap4 tap4 avss cparasitic C=20f
xwtap5 tap5 avss cparasitic C=20f
xwtap6 tap6 avss cparasitic C=20f
xwtap7 tap7 avss cparasitic C=20f
xwvbn vbn avss cparasitic C=20f
xwvcm vcm avss cparasitic C=20f

.save v(avdd_s) v(vref_s) i(vsense_ladder) i(vsense_bias) i(vsense_clk_avdd) i(vsense_clk_rail)
.save i(vsense_clk_vref) i(vsense_array_avdd) i(vsense_array_rail)

.control
* asleep with the rail at 1.30 V, from the operating point: current of each block over six cycles
* from 30 ns, uA
tran 50p 60n 0 100p
let ladder = i(vsense_ladder) * 1e6
let bias = i(vsense_bias) * 1e6
let clkgen_avdd = i(vsense_clk_avdd) * 1e6
let clkgen_rail = i(vsense_clk_rail) * 1e6
let clkgen_vref = i(vsense_clk_vref) * 1e6
let array_avdd = i(vsense_array_avdd) * 1e6
let array_rail = i(vsense_array_rail) * 1e6
meas tran ladder_ua avg ladder from=30n to=60n
meas tran bias_ua avg bias from=30n to=60n
meas tran clkgen_avdd_ua avg clkgen_avdd from=30n to=60n
meas tran clkgen_rail_ua avg clkgen_rail from=30n to=60n
meas tran clkgen_vref_ua avg clkgen_vref from=30n to=60n
meas tran array_avdd_ua avg array_avdd from=30n to=60n
meas tran array_rail_ua avg array_rail from=30n to=60n

* running at 200 MS/s with the rail at 1.10 V: power of each block over the last six cycles, uW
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
