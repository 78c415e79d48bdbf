bias generator under 14 switched preamp tails and seven sampler kicks

.subckt driver in out vhigh vlow
xmn out in vlow vlow sg13_lv_nmos w=2u l=0.13u ng=1
xmp out in vhigh vhigh sg13_lv_pmos w=4u l=0.13u ng=1
.ends driver

* supplies, ramped from zero in the start-up run and steady in the clocked run
.param supply_start=0 clock_start=10u
vsupply supply 0 pwl(0 {supply_start*vdd} 1u {vdd})
rsupply supply avdd 0.5
vbias_supply avdd avdd_bias 0
vwell well 0 1.32
rwell well vwell 2
vrail_source rail_source 0 1.30
rrail rail_source rail 2
vtap_source tap_source 0 1.025
rtap tap_source tap 100

* enable through a kit inverter, low from 1.10 us to 1.20 us
ven en_in 0 pwl(0 0 1.1u 0 1.10005u {vdd} 1.2u {vdd} 1.20005u 0)
xen_driver en_in en avdd 0 driver

* phases through kit inverters, held with the preamps on until the clock starts
vpdb pdb_in 0 pulse(0 {vdd} {clock_start+0.45e-9} 50p 50p 2.05n 5n)
vrst rst_in 0 pulse({vdd} 0 {clock_start+0.45e-9} 50p 50p 2.05n 5n)
vrstb rstb_in 0 pulse(0 {vdd} {clock_start+0.45e-9} 50p 50p 2.05n 5n)
vbot bot_in 0 pulse({vdd} 0 {clock_start+0.45e-9} 50p 50p 2.40n 5n)
veq eq_in 0 pulse({vdd} 0 {clock_start+0.45e-9} 50p 50p 2.45n 5n)
vsampb sampb_in 0 pulse(0 1.32 {clock_start+0.45e-9} 50p 50p 2.55n 5n)
vcompb compb_in 0 pulse(1.32 0 {clock_start+0.35e-9} 50p 50p 2.75n 5n)
xpdb_driver pdb_in pdb avdd 0 driver
xrst_driver rst_in rst avdd 0 driver
xrstb_driver rstb_in rstb avdd 0 driver
xbot_driver bot_in bot avdd 0 driver
xeq_driver eq_in eq avdd 0 driver
xsampb_driver sampb_in sampb vwell 0 driver
xcompb_driver compb_in compb vwell 0 driver

* device under test
xbias en vbn vcm avdd_bias 0 bias
xwvbn vbn 0 cparasitic C=60f
xwvcm vcm 0 cparasitic C=60f

* fourteen preamps with inputs at vcm, tail current of the first sensed at its source
vtail_sense avss_sensed 0 0
xpre1 vcm vcm out1p out1n vbn pdb rst rstb avdd avss_sensed preamp
xpre2 vcm vcm out2p out2n vbn pdb rst rstb avdd 0 preamp
xpre3 vcm vcm out3p out3n vbn pdb rst rstb avdd 0 preamp
xpre4 vcm vcm out4p out4n vbn pdb rst rstb avdd 0 preamp
xpre5 vcm vcm out5p out5n vbn pdb rst rstb avdd 0 preamp
xpre6 vcm vcm out6p out6n vbn pdb rst rstb avdd 0 preamp
xpre7 vcm vcm out7p out7n vbn pdb rst rstb avdd 0 preamp
xpre8 vcm vcm out8p out8n vbn pdb rst rstb avdd 0 preamp
xpre9 vcm vcm out9p out9n vbn pdb rst rstb avdd 0 preamp
xpre10 vcm vcm out10p out10n vbn pdb rst rstb avdd 0 preamp
xpre11 vcm vcm out11p out11n vbn pdb rst rstb avdd 0 preamp
xpre12 vcm vcm out12p out12n vbn pdb rst rstb avdd 0 preamp
xpre13 vcm vcm out13p out13n vbn pdb rst rstb avdd 0 preamp
xpre14 vcm vcm out14p out14n vbn pdb rst rstb avdd 0 preamp
xwout1p out1p 0 cparasitic C=5f
xwout1n out1n 0 cparasitic C=5f
xwout2p out2p 0 cparasitic C=5f
xwout2n out2n 0 cparasitic C=5f
xwout3p out3p 0 cparasitic C=5f
xwout3n out3n 0 cparasitic C=5f
xwout4p out4p 0 cparasitic C=5f
xwout4n out4n 0 cparasitic C=5f
xwout5p out5p 0 cparasitic C=5f
xwout5n out5n 0 cparasitic C=5f
xwout6p out6p 0 cparasitic C=5f
xwout6n out6n 0 cparasitic C=5f
xwout7p out7p 0 cparasitic C=5f
xwout7n out7n 0 cparasitic C=5f
xwout8p out8p 0 cparasitic C=5f
xwout8n out8n 0 cparasitic C=5f
xwout9p out9p 0 cparasitic C=5f
xwout9n out9n 0 cparasitic C=5f
xwout10p out10p 0 cparasitic C=5f
xwout10n out10n 0 cparasitic C=5f
xwout11p out11p 0 cparasitic C=5f
xwout11n out11n 0 cparasitic C=5f
xwout12p out12p 0 cparasitic C=5f
xwout12n out12n 0 cparasitic C=5f
xwout13p out13p 0 cparasitic C=5f
xwout13n out13n 0 cparasitic C=5f
xwout14p out14p 0 cparasitic C=5f
xwout14n out14n 0 cparasitic C=5f

* seven samplers kicking vcm, rail 0.275 V above the tap for the largest charge
xs1 rail tap x1p x1n vcm vwell sampb compb bot eq avdd 0 sampler
xs2 rail tap x2p x2n vcm vwell sampb compb bot eq avdd 0 sampler
xs3 rail tap x3p x3n vcm vwell sampb compb bot eq avdd 0 sampler
xs4 rail tap x4p x4n vcm vwell sampb compb bot eq avdd 0 sampler
xs5 rail tap x5p x5n vcm vwell sampb compb bot eq avdd 0 sampler
xs6 rail tap x6p x6n vcm vwell sampb compb bot eq avdd 0 sampler
xs7 rail tap x7p x7n vcm vwell sampb compb bot eq avdd 0 sampler
xwx1p x1p 0 cparasitic C=35f
xwx1n x1n 0 cparasitic C=35f
xwx2p x2p 0 cparasitic C=35f
xwx2n x2n 0 cparasitic C=35f
xwx3p x3p 0 cparasitic C=35f
xwx3n x3n 0 cparasitic C=35f
xwx4p x4p 0 cparasitic C=35f
xwx4n x4n 0 cparasitic C=35f
xwx5p x5p 0 cparasitic C=35f
xwx5n x5n 0 cparasitic C=35f
xwx6p x6p 0 cparasitic C=35f
xwx6n x6n 0 cparasitic C=35f
xwx7p x7p 0 cparasitic C=35f
xwx7n x7n 0 cparasitic C=35f

.control
save v(avdd) v(vbn) v(vcm) i(vbias_supply) @n.xpre1.xm4.nsg13_lv_nmos[ids]

* start-up run: supply ramp, then sleep, then an enable step, preamps held on
tran 100p 1.3u
let tail = @n.xpre1.xm4.nsg13_lv_nmos[ids]
meas tran supply_v find v(avdd) at=1.09u
meas tran tail_ua find tail at=1.09u
meas tran tail_after_step find tail at=1.299u
meas tran vbn_v find v(vbn) at=1.09u
meas tran vcm_v find v(vcm) at=1.09u
meas tran sleep_current avg i(vbias_supply) from=1.16u to=1.2u

* last time outside 1% of the settled current after the ramp ends and after the enable step
let outside = abs(tail - tail_ua) gt 0.01*tail_ua
let ramp_window = (time ge 1u) and (time le 1.09u)
let step_window = (time ge 1.2u) and (time le 1.3u)
let ramp_ns = (vecmax(outside*ramp_window*time) - 1u)*1e9
let step_ns = (vecmax(outside*step_window*time) - 1.2u)*1e9
let startup_ns = step_ns
if ramp_ns gt step_ns
  let startup_ns = ramp_ns
end
if startup_ns lt 0
  let startup_ns = 0
end
let standby_ua = 1e6*sleep_current
let tail_step_pct = 100*(tail_after_step - tail_ua)/tail_ua
let tail_ua = 1e6*tail_ua
print ramp_ns step_ns startup_ns tail_step_pct standby_ua vbn_v vcm_v tail_ua

* clocked run from the operating point, thirty cycles
alterparam supply_start=1
alterparam clock_start=1n
reset
save v(avdd) v(vbn) v(vcm) i(vbias_supply) @n.xpre1.xm4.nsg13_lv_nmos[ids]
tran 20p 151n
let clocked_tail = @n.xpre1.xm4.nsg13_lv_nmos[ids]
meas tran clocked_supply find v(avdd) at=0.9n
meas tran tail_dc find clocked_tail at=0.9n
meas tran vcm_dc find v(vcm) at=0.9n
let dev315 = 0
let dev510 = 0
let vcm_dev = 0
let vcm_kick = 0
foreach cycle 27 28 29
  let t290 = 1n + $cycle*5n - 5n + 2.90n
  let t295 = t290 + 0.05n
  let t315 = t290 + 0.25n
  let t510 = t290 + 2.2n
  meas tran i315 find clocked_tail at=$&t315
  meas tran i510 find clocked_tail at=$&t510
  meas tran v290 find v(vcm) at=$&t290
  meas tran v295 find v(vcm) at=$&t295
  if abs(i315 - tail_dc) gt dev315
    let dev315 = abs(i315 - tail_dc)
  end
  if abs(i510 - tail_dc) gt dev510
    let dev510 = abs(i510 - tail_dc)
  end
  if abs(v290 - vcm_dc) gt vcm_dev
    let vcm_dev = abs(v290 - vcm_dc)
  end
  if abs(v295 - vcm_dc) gt vcm_kick
    let vcm_kick = abs(v295 - vcm_dc)
  end
end
let tail_dev_315_pct = 100*dev315/tail_dc
let tail_dev_510_pct = 100*dev510/tail_dc
let vcm_err_mv = 1e3*vcm_dev
let vcm_kick_mv = 1e3*vcm_kick
meas tran bias_current avg i(vbias_supply) from=141n to=151n
let power_mw = 1e3*bias_current*clocked_supply
print tail_dev_315_pct tail_dev_510_pct vcm_err_mv vcm_kick_mv power_mw
.endc
.end
