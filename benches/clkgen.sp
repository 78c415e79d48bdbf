clock generator: phase edges, non-overlap, power, standby and vwell

.param vrail=1.3

* supplies, rail and reference through their source impedances
vavdd avdd 0 {vdd}
vrail_src rail_src 0 {vrail}
rrail rail_src vrail 2
xcrail vrail 0 cparasitic C=100p
vref_src ref_src 0 {vref}
rref ref_src vref 20

* stimulus drivers on their own supply, so the figures cover the block alone
vdrive drive 0 {vdd}
vclk_src clk_src 0 pulse(0 {vdd} 4n 50p 50p 2.45n 5n)
ven_src en_src 0 pwl(0 0 20n 0 20.05n {vdd})
xclk1n clk_mid clk_src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xclk1p clk_mid clk_src drive drive sg13_lv_pmos w=2u l=0.13u ng=1
xclk2n clk clk_mid 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xclk2p clk clk_mid drive drive sg13_lv_pmos w=8u l=0.13u ng=2
xen1n en_mid en_src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xen1p en_mid en_src drive drive sg13_lv_pmos w=1u l=0.13u ng=1
xen2n en en_mid 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xen2p en en_mid drive drive sg13_lv_pmos w=1u l=0.13u ng=1

xdut clk en vrail vref strobe pdb rst rstb bot eq sampb compb vwell avdd 0 clkgen

* phase lines of the seven-slice array
xlstrobe strobe 0 cparasitic C=160f
xlpdb pdb 0 cparasitic C=110f
xlrst rst 0 cparasitic C=110f
xlrstb rstb 0 cparasitic C=110f
xlbot bot 0 cparasitic C=220f
xleq eq 0 cparasitic C=130f
xlsampb sampb 0 cparasitic C=160f
xlcompb compb 0 cparasitic C=160f

.tran 5p 49.5n

* edges of the last whole cycle, clk rising at 44 ns
.meas tran clk_t when v(clk)='vdd/2' rise=1 td=43.5n
.meas tran strobe_rise_t when v(strobe)='vdd/2' rise=1 td=43.5n
.meas tran strobe_fall_t when v(strobe)='vdd/2' fall=1 td=43.5n
.meas tran compb_rise_t when v(compb)='vdd/2' rise=1 td=43.5n
.meas tran compb_fall_t when v(compb)='vdd/2' fall=1 td=43.5n
.meas tran sampb_rise_t when v(sampb)='vdd/2' rise=1 td=43.5n
.meas tran sampb_fall_t when v(sampb)='vdd/2' fall=1 td=43.5n
.meas tran pdb_rise_t when v(pdb)='vdd/2' rise=1 td=43.5n
.meas tran pdb_fall_t when v(pdb)='vdd/2' fall=1 td=43.5n
.meas tran rst_rise_t when v(rst)='vdd/2' rise=1 td=43.5n
.meas tran rst_fall_t when v(rst)='vdd/2' fall=1 td=43.5n
.meas tran rstb_rise_t when v(rstb)='vdd/2' rise=1 td=43.5n
.meas tran rstb_fall_t when v(rstb)='vdd/2' fall=1 td=43.5n
.meas tran bot_rise_t when v(bot)='vdd/2' rise=1 td=43.5n
.meas tran bot_fall_t when v(bot)='vdd/2' fall=1 td=43.5n
.meas tran eq_rise_t when v(eq)='vdd/2' rise=1 td=43.5n
.meas tran eq_fall_t when v(eq)='vdd/2' fall=1 td=43.5n

.meas tran strobe_rise_ns param='(strobe_rise_t - clk_t)*1e9'
.meas tran strobe_fall_ns param='(strobe_fall_t - clk_t)*1e9'
.meas tran compb_rise_ns param='(compb_rise_t - clk_t)*1e9'
.meas tran compb_fall_ns param='(compb_fall_t - clk_t)*1e9'
.meas tran sampb_rise_ns param='(sampb_rise_t - clk_t)*1e9'
.meas tran sampb_fall_ns param='(sampb_fall_t - clk_t)*1e9'
.meas tran pdb_rise_ns param='(pdb_rise_t - clk_t)*1e9'
.meas tran pdb_fall_ns param='(pdb_fall_t - clk_t)*1e9'
.meas tran rst_rise_ns param='(rst_rise_t - clk_t)*1e9'
.meas tran rst_fall_ns param='(rst_fall_t - clk_t)*1e9'
.meas tran rstb_rise_ns param='(rstb_rise_t - clk_t)*1e9'
.meas tran rstb_fall_ns param='(rstb_fall_t - clk_t)*1e9'
.meas tran bot_rise_ns param='(bot_rise_t - clk_t)*1e9'
.meas tran bot_fall_ns param='(bot_fall_t - clk_t)*1e9'
.meas tran eq_rise_ns param='(eq_rise_t - clk_t)*1e9'
.meas tran eq_fall_ns param='(eq_fall_t - clk_t)*1e9'

* positive means the sample and compare switches never conduct together
.meas tran gap_comp_samp_ns param='(sampb_fall_t - compb_rise_t)*1e9'
.meas tran gap_samp_comp_ns param='(compb_fall_t - sampb_rise_t)*1e9'

* supply figures
.meas tran power_w avg par('-(v(avdd)*i(vavdd) + v(vrail)*i(vrail_src) + v(vref)*i(vref_src))') from=24n to=49n
.meas tran power_mw param='power_w*1e3'
.meas tran standby_a avg par('-(i(vavdd) + i(vrail_src) + i(vref_src))') from=10n to=20n
.meas tran standby_ua param='standby_a*1e6'
.meas tran vwell_min_v min v(vwell) from=24n to=49.5n

.end
