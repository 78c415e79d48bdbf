clock generator: phase edges where each switch turns on or off, non-overlap, power, standby and vwell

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

* eq is an operator in the control language, so that line is named eq_line here
xdut clk en vrail vref strobe pdb rst rstb bot eq_line sampb compb vwell avdd 0 clkgen

* phase lines of the seven-slice array
xlstrobe strobe 0 cparasitic C=160f
xlpdb pdb 0 cparasitic C=110f
xlrst rst 0 cparasitic C=110f
xlrstb rstb 0 cparasitic C=110f
xlbot bot 0 cparasitic C=220f
xleq eq_line 0 cparasitic C=130f
xlsampb sampb 0 cparasitic C=160f
xlcompb compb 0 cparasitic C=160f

* switch thresholds as in the device facts: the gate voltage that passes 100 nA x W/L at |Vds| = 50 mV,
* swept on replicas of the sampler switches that sit on their own bench sources
vsweep sweep 0 0
vwell_rep well_rep 0 {vdd}
vcm_sup cm_sup 0 {vdd}
xcm_diode vcm_rep vcm_rep cm_sup cm_sup sg13_lv_pmos w=8u l=0.5u ng=2
xcm_cross vcm_rep vcm_rep cm_sup cm_sup sg13_lv_pmos w=5.6u l=0.5u ng=2
icm vcm_rep 0 25u

* vcm switch and equaliser, 5/0.5 um with the source on vcm from a replica of the preamp load at 25 uA
vvcm_d vcm_d vcm_rep 0.05
evcm_g vcm_g vcm_rep sweep 0 1
xvcm_rep vcm_d vcm_g vcm_rep 0 sg13_lv_nmos w=5u l=0.5u ng=1

* sample switch, 4/0.18 um, at the top tap (1.175 V) and the bottom tap (1.025 V)
vtap_hi tap_hi 0 1.175
vtap_hi_d tap_hi_d 0 1.125
etap_hi_g tap_hi_g tap_hi sweep 0 -1
xtap_hi tap_hi_d tap_hi_g tap_hi well_rep sg13_lv_pmos w=4u l=0.18u ng=1
vtap_lo tap_lo 0 1.025
vtap_lo_d tap_lo_d 0 0.975
etap_lo_g tap_lo_g tap_lo sweep 0 -1
xtap_lo tap_lo_d tap_lo_g tap_lo well_rep sg13_lv_pmos w=4u l=0.18u ng=1

* compare switch, 4/0.18 um, with the rail at 1.30 V and at 0.95 V
vrail_hi rail_hi 0 1.30
vrail_hi_d rail_hi_d 0 1.25
erail_hi_g rail_hi_g rail_hi sweep 0 -1
xrail_hi rail_hi_d rail_hi_g rail_hi well_rep sg13_lv_pmos w=4u l=0.18u ng=1
vrail_lo rail_lo 0 0.95
vrail_lo_d rail_lo_d 0 0.90
erail_lo_g rail_lo_g rail_lo sweep 0 -1
xrail_lo rail_lo_d rail_lo_g rail_lo well_rep sg13_lv_pmos w=4u l=0.18u ng=1

.save v(clk) v(strobe) v(pdb) v(rst) v(rstb) v(bot) v(eq_line) v(sampb) v(compb) v(vwell) v(avdd)
.save v(vrail) v(vref) i(vavdd) i(vrail_src) i(vref_src)
.save v(vcm_rep) i(vvcm_d) i(vtap_hi_d) i(vtap_lo_d) i(vrail_hi_d) i(vrail_lo_d)

.control
tran 5p 49.5n 0 20p
let half = v(avdd)[0] / 2

* the replica wells go to vwell as it stands just before the measured cycle
meas tran vwell_v find v(vwell) at=43.9n
set vwell_v = "$&vwell_v"

* supply figures, over five whole cycles enabled and two asleep with the clock running
let p_avdd = -v(avdd) * i(vavdd)
let p_all = p_avdd - v(vrail) * i(vrail_src) - v(vref) * i(vref_src)
meas tran power_avdd_w avg p_avdd from=24n to=49n
meas tran power_all_w avg p_all from=24n to=49n
let i_sleep = -(i(vavdd) + i(vrail_src) + i(vref_src))
meas tran standby_a avg i_sleep from=10n to=20n
meas tran vwell_min_v min v(vwell) from=24n to=49.5n
let power_avdd_mw = power_avdd_w * 1e3
let power_mw = power_all_w * 1e3
let standby_ua = standby_a * 1e6
let vwell_dip_mv = (vwell_v - vwell_min_v) * 1e3

* edges of the last whole cycle, clk rising at 44 ns; all levels set after the thresholds are known
let clk_level = half
set clk_level = "$&clk_level"
meas tran clk_t when v(clk)=$clk_level rise=1 td=43.5n
meas tran strobe_t when v(strobe)=$clk_level rise=1 td=43.5n
meas tran strobe_next_t when v(strobe)=$clk_level rise=2 td=43.5n
meas tran pdb_fall_t when v(pdb)=$clk_level fall=1 td=43.5n
meas tran rst_rise_t when v(rst)=$clk_level rise=1 td=43.5n
meas tran rstb_fall_t when v(rstb)=$clk_level fall=1 td=43.5n
meas tran pdb_rise_t when v(pdb)=$clk_level rise=1 td=43.5n
meas tran rst_fall_t when v(rst)=$clk_level fall=1 td=43.5n
meas tran rstb_rise_t when v(rstb)=$clk_level rise=1 td=43.5n
set tran_plot = "$curplot"

* thresholds: the sweep runs at the sleeping operating point with the replica wells at vwell
alter vwell_rep dc = $vwell_v
dc vsweep 0 0.8 1m
meas dc vtn_vcm_v when i(vvcm_d)=-1u
meas dc vtp_tap_hi_v when i(vtap_hi_d)=2.222u
meas dc vtp_tap_lo_v when i(vtap_lo_d)=2.222u
meas dc vtp_rail_hi_v when i(vrail_hi_d)=2.222u
meas dc vtp_rail_lo_v when i(vrail_lo_d)=2.222u
let vcm_v = v(vcm_rep)[0]
let vcm_level = vcm_v + vtn_vcm_v
let tap_hi_level = 1.175 - vtp_tap_hi_v
let tap_lo_level = 1.025 - vtp_tap_lo_v
let rail_hi_level = 1.30 - vtp_rail_hi_v
let rail_lo_level = 0.95 - vtp_rail_lo_v
set vcm_v = "$&vcm_v"
set vcm_level = "$&vcm_level"
set tap_hi_level = "$&tap_hi_level"
set tap_lo_level = "$&tap_lo_level"
set rail_hi_level = "$&rail_hi_level"
set rail_lo_level = "$&rail_lo_level"
setplot $tran_plot

* compare switches off at the rail of 1.30 V and, earliest, of 0.95 V; on again at both
meas tran comp_off_t when v(compb)=$rail_hi_level rise=1 td=43.5n
meas tran comp_off_early_t when v(compb)=$rail_lo_level rise=1 td=43.5n
meas tran comp_on_early_t when v(compb)=$rail_hi_level fall=1 td=43.5n
meas tran comp_on_t when v(compb)=$rail_lo_level fall=1 td=43.5n

* sample switches at the top tap, and off earliest at the bottom tap
meas tran samp_on_t when v(sampb)=$tap_hi_level fall=1 td=43.5n
meas tran samp_off_t when v(sampb)=$tap_hi_level rise=1 td=43.5n
meas tran samp_off_early_t when v(sampb)=$tap_lo_level rise=1 td=43.5n

* vcm switches and equaliser at vcm + vtn
meas tran bot_on_t when v(bot)=$vcm_level rise=1 td=43.5n
meas tran eq_on_t when v(eq_line)=$vcm_level rise=1 td=43.5n
meas tran bot_off_t when v(bot)=$vcm_level fall=1 td=43.5n
meas tran eq_off_t when v(eq_line)=$vcm_level fall=1 td=43.5n

* preamps off at the first of their three lines, awake when pdb rises
let pd_on_t = pdb_fall_t
if rst_rise_t < pd_on_t
  let pd_on_t = rst_rise_t
end
if rstb_fall_t < pd_on_t
  let pd_on_t = rstb_fall_t
end
let pd_off_t = pdb_rise_t

* the reset is held until the compare switches are on, so it ends at the later of its two lines
let reset_off_t = rst_fall_t
if rstb_rise_t > reset_off_t
  let reset_off_t = rstb_rise_t
end

* event times after clk rises through half its swing; compare on is the later crossing, at 0.95 V
let t_strobe_ns = (strobe_t - clk_t) * 1e9
let t_comp_off_ns = (comp_off_t - clk_t) * 1e9
let t_samp_on_ns = (samp_on_t - clk_t) * 1e9
let t_pd_on_ns = (pd_on_t - clk_t) * 1e9
let t_bot_on_ns = (bot_on_t - clk_t) * 1e9
let t_eq_on_ns = (eq_on_t - clk_t) * 1e9
let t_pd_off_ns = (pd_off_t - clk_t) * 1e9
let t_bot_off_ns = (bot_off_t - clk_t) * 1e9
let t_eq_off_ns = (eq_off_t - clk_t) * 1e9
let t_samp_off_ns = (samp_off_t - clk_t) * 1e9
let t_comp_on_ns = (comp_on_t - clk_t) * 1e9

* gaps, each against the crossing that makes it smallest
let gap_strobe_comp_ns = (comp_off_early_t - strobe_t) * 1e9
let gap_comp_samp_ns = (samp_on_t - comp_off_t) * 1e9
let gap_strobe_pd_ns = (pd_on_t - strobe_t) * 1e9
let gap_wake_eq_ns = (eq_off_t - pd_off_t) * 1e9
let gap_compare_reset_ns = (reset_off_t - comp_on_t) * 1e9
let gap_bot_eq_ns = (eq_off_t - bot_off_t) * 1e9
let gap_eq_samp_ns = (samp_off_early_t - eq_off_t) * 1e9
let gap_samp_comp_ns = (comp_on_early_t - samp_off_t) * 1e9
let compare_phase_ns = (strobe_next_t - comp_on_t) * 1e9

echo "vcm_v = $vcm_v"
echo "t_strobe_ns = $&t_strobe_ns"
echo "t_comp_off_ns = $&t_comp_off_ns"
echo "t_samp_on_ns = $&t_samp_on_ns"
echo "t_pd_on_ns = $&t_pd_on_ns"
echo "t_bot_on_ns = $&t_bot_on_ns"
echo "t_eq_on_ns = $&t_eq_on_ns"
echo "t_pd_off_ns = $&t_pd_off_ns"
echo "t_bot_off_ns = $&t_bot_off_ns"
echo "t_eq_off_ns = $&t_eq_off_ns"
echo "t_samp_off_ns = $&t_samp_off_ns"
echo "t_comp_on_ns = $&t_comp_on_ns"
echo "gap_strobe_comp_ns = $&gap_strobe_comp_ns"
echo "gap_comp_samp_ns = $&gap_comp_samp_ns"
echo "gap_strobe_pd_ns = $&gap_strobe_pd_ns"
echo "gap_wake_eq_ns = $&gap_wake_eq_ns"
echo "gap_compare_reset_ns = $&gap_compare_reset_ns"
echo "gap_bot_eq_ns = $&gap_bot_eq_ns"
echo "gap_eq_samp_ns = $&gap_eq_samp_ns"
echo "gap_samp_comp_ns = $&gap_samp_comp_ns"
echo "compare_phase_ns = $&compare_phase_ns"
echo "power_avdd_mw = $&power_avdd_mw"
echo "power_mw = $&power_mw"
echo "standby_ua = $&standby_ua"
echo "vwell_dip_mv = $&vwell_dip_mv"
.endc
.end
