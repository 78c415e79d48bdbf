standby current in sleep with the clock running, rail at 0, 0.95 and 1.30 V, with a per-block breakdown

.include harness.spice

ven en_set 0 0

* rail absent, at its low end, at its high end: 150 ns each
vrailset rail_set 0 pwl(0 0 150n 0 150.5n 0.95 300n 0.95 300.5n 1.30)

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

.tran 50p 450n 0 100p
.save i(vavdd) i(vvref) i(vsrail) i(vsplit_avdd) i(vsplit_vref) i(vsense_ladder) i(vsense_bias) i(vsense_clk_avdd) i(vsense_clk_rail)
.save i(vsense_clk_vref) i(vsense_array_avdd) i(vsense_array_rail) v(rail)

* last 50 ns of each rail level: current drawn by the top alone (source minus the sense copy), uA
.meas tran avdd_0 avg par('(-i(vavdd) - i(vsplit_avdd))*1e6') from=100n to=150n
.meas tran vref_0 avg par('(-i(vvref) - i(vsplit_vref))*1e6') from=100n to=150n
.meas tran rail_0 avg par('i(vsrail)*1e6') from=100n to=150n
.meas tran avdd_095 avg par('(-i(vavdd) - i(vsplit_avdd))*1e6') from=250n to=300n
.meas tran vref_095 avg par('(-i(vvref) - i(vsplit_vref))*1e6') from=250n to=300n
.meas tran rail_095 avg par('i(vsrail)*1e6') from=250n to=300n
.meas tran avdd_130 avg par('(-i(vavdd) - i(vsplit_avdd))*1e6') from=400n to=450n
.meas tran vref_130 avg par('(-i(vvref) - i(vsplit_vref))*1e6') from=400n to=450n
.meas tran rail_130 avg par('i(vsrail)*1e6') from=400n to=450n

* worst of the three rail levels, every source counted by its magnitude
.meas tran total_0 param='abs(avdd_0) + abs(vref_0) + abs(rail_0)'
.meas tran total_095 param='abs(avdd_095) + abs(vref_095) + abs(rail_095)'
.meas tran total_130 param='abs(avdd_130) + abs(vref_130) + abs(rail_130)'
.meas tran current_ua param='max(total_0, max(total_095, total_130))'

* breakdown per block at the high rail
.meas tran ladder_ua avg par('i(vsense_ladder)*1e6') from=400n to=450n
.meas tran bias_ua avg par('i(vsense_bias)*1e6') from=400n to=450n
.meas tran clkgen_avdd_ua avg par('i(vsense_clk_avdd)*1e6') from=400n to=450n
.meas tran clkgen_rail_ua avg par('i(vsense_clk_rail)*1e6') from=400n to=450n
.meas tran clkgen_vref_ua avg par('i(vsense_clk_vref)*1e6') from=400n to=450n
.meas tran array_avdd_ua avg par('i(vsense_array_avdd)*1e6') from=400n to=450n
.meas tran array_rail_ua avg par('i(vsense_array_rail)*1e6') from=400n to=450n
.end
