bias generator with seven clocked slices as its load

.include drivers.spice

* supplies
.param ramp=1 clocked=0 enable_time=5n
vsupply supply 0 pwl(0 {(1-ramp)*vdd} 1u {vdd})
rsupply supply avdd 0.5
vbias_supply avdd avdd_bias 0
vwell well 0 1.32
rwell well vwell 2
vrail_source rail_source 0 1.30
rrail rail_source rail 2
vtap_source tap_source 0 1.025
rtap tap_source tap 100

* enable follows the supply in the ramp run and falls at 1.10 us for the sleep current,
* in the clocked run it steps up at enable_time
ven en_in 0 pwl(0 {clocked*vdd} {enable_time} {clocked*vdd} {enable_time+50p} 0 1.1u 0 1.10005u {vdd})
xen_driver en_in en avdd 0 bench_inverter

* phases held as at 2.6 ns of the cycle in the ramp run (preamps on, bottom plates on vcm),
* and running from their sleep values at enable_time in the clocked run; the preamps are
* powered from 1.45 ns to 5.45 ns after each clock edge
.param t0=enable_time
vpdb pdb_in 0 pulse({clocked*vdd} 0 {t0+1.45n} 50p 50p 3.95n 5n)
vrst rst_in 0 pulse({vdd} {(1-clocked)*vdd} {t0+0.45n} 50p 50p 2.05n 5n)
vrstb rstb_in 0 pulse(0 {clocked*vdd} {t0+0.45n} 50p 50p 2.05n 5n)
vbot bot_in 0 pulse({clocked*vdd} 0 {t0+0.45n} 50p 50p 2.40n 5n)
veq eq_in 0 pulse({clocked*vdd} 0 {t0+0.45n} 50p 50p 2.45n 5n)
vsampb sampb_in 0 pulse({(1-clocked)*1.32} 1.32 {t0+0.45n} 50p 50p 2.55n 5n)
vcompb compb_in 0 pulse(0 {clocked*1.32} {t0+3.15n} 50p 50p 2.15n 5n)
xpdb_driver pdb_in pdb avdd 0 bench_inverter
xrst_driver rst_in rst avdd 0 bench_inverter
xrstb_driver rstb_in rstb avdd 0 bench_inverter
xbot_driver bot_in bot avdd 0 bench_inverter
xeq_driver eq_in eq avdd 0 bench_inverter
xsampb_driver sampb_in sampb vwell 0 bench_inverter
xcompb_driver compb_in compb vwell 0 bench_inverter

* phase lines along the array
xwsampb sampb 0 cparasitic C=50f
xwcompb compb 0 cparasitic C=50f
xwbot bot 0 cparasitic C=50f
xweq eq 0 cparasitic C=50f
xwpdb pdb 0 cparasitic C=50f
xwrst rst 0 cparasitic C=50f
xwrstb rstb 0 cparasitic C=50f

* device under test
xbias en vbn vcm avdd_bias 0 bias
xwvbn vbn 0 cparasitic C=60f
xwvcm vcm 0 cparasitic C=60f

* seven slices, each latch replaced by its estimated input load
* slice 1 has the tap on both plates and is the one sensed. The other six see the rail 0.275 V
* above the tap, which gives the largest kick into vcm.
vtail_sense avss_sensed 0 0
xs1 tap tap x1p x1n vcm vwell sampb compb bot eq avdd 0 sampler
xpa1 x1p x1n a1p a1n vbn pdb rst rstb avdd avss_sensed preamp
xpb1 a1p a1n b1p b1n vbn pdb rst rstb avdd 0 preamp
xwx1p x1p 0 cparasitic C=5f
xwx1n x1n 0 cparasitic C=5f
xwa1p a1p 0 cparasitic C=5f
xwa1n a1n 0 cparasitic C=5f
xwb1p b1p 0 cparasitic C=20f
xwb1n b1n 0 cparasitic C=20f
xs2 rail tap x2p x2n vcm vwell sampb compb bot eq avdd 0 sampler
xpa2 x2p x2n a2p a2n vbn pdb rst rstb avdd 0 preamp
xpb2 a2p a2n b2p b2n vbn pdb rst rstb avdd 0 preamp
xwx2p x2p 0 cparasitic C=5f
xwx2n x2n 0 cparasitic C=5f
xwa2p a2p 0 cparasitic C=5f
xwa2n a2n 0 cparasitic C=5f
xwb2p b2p 0 cparasitic C=20f
xwb2n b2n 0 cparasitic C=20f
xs3 rail tap x3p x3n vcm vwell sampb compb bot eq avdd 0 sampler
xpa3 x3p x3n a3p a3n vbn pdb rst rstb avdd 0 preamp
xpb3 a3p a3n b3p b3n vbn pdb rst rstb avdd 0 preamp
xwx3p x3p 0 cparasitic C=5f
xwx3n x3n 0 cparasitic C=5f
xwa3p a3p 0 cparasitic C=5f
xwa3n a3n 0 cparasitic C=5f
xwb3p b3p 0 cparasitic C=20f
xwb3n b3n 0 cparasitic C=20f
xs4 rail tap x4p x4n vcm vwell sampb compb bot eq avdd 0 sampler
xpa4 x4p x4n a4p a4n vbn pdb rst rstb avdd 0 preamp
xpb4 a4p a4n b4p b4n vbn pdb rst rstb avdd 0 preamp
xwx4p x4p 0 cparasitic C=5f
xwx4n x4n 0 cparasitic C=5f
xwa4p a4p 0 cparasitic C=5f
xwa4n a4n 0 cparasitic C=5f
xwb4p b4p 0 cparasitic C=20f
xwb4n b4n 0 cparasitic C=20f
xs5 rail tap x5p x5n vcm vwell sampb compb bot eq avdd 0 sampler
xpa5 x5p x5n a5p a5n vbn pdb rst rstb avdd 0 preamp
xpb5 a5p a5n b5p b5n vbn pdb rst rstb avdd 0 preamp
xwx5p x5p 0 cparasitic C=5f
xwx5n x5n 0 cparasitic C=5f
xwa5p a5p 0 cparasitic C=5f
xwa5n a5n 0 cparasitic C=5f
xwb5p b5p 0 cparasitic C=20f
xwb5n b5n 0 cparasitic C=20f
xs6 rail tap x6p x6n vcm vwell sampb compb bot eq avdd 0 sampler
xpa6 x6p x6n a6p a6n vbn pdb rst rstb avdd 0 preamp
xpb6 a6p a6n b6p b6n vbn pdb rst rstb avdd 0 preamp
xwx6p x6p 0 cparasitic C=5f
xwx6n x6n 0 cparasitic C=5f
xwa6p a6p 0 cparasitic C=5f
xwa6n a6n 0 cparasitic C=5f
xwb6p b6p 0 cparasitic C=20f
xwb6n b6n 0 cparasitic C=20f
xs7 rail tap x7p x7n vcm vwell sampb compb bot eq avdd 0 sampler
xpa7 x7p x7n a7p a7n vbn pdb rst rstb avdd 0 preamp
xpb7 a7p a7n b7p b7n vbn pdb rst rstb avdd 0 preamp
xwx7p x7p 0 cparasitic C=5f
xwx7n x7n 0 cparasitic C=5f
xwa7p a7p 0 cparasitic C=5f
xwa7n a7n 0 cparasitic C=5f
xwb7p b7p 0 cparasitic C=20f
xwb7n b7n 0 cparasitic C=20f

.control
save v(avdd) v(vbn) v(vcm) i(vbias_supply) @n.xpa1.xm4.nsg13_lv_nmos[ids]

* supply ramp with the phases held, then sleep
tran 100p 1.2u
let tail = @n.xpa1.xm4.nsg13_lv_nmos[ids]
meas tran supply_v find v(avdd) at=1.09u
meas tran tail_dc find tail at=1.09u
meas tran vbn_v find v(vbn) at=1.09u
meas tran vcm_v find v(vcm) at=1.09u
meas tran sleep_current avg i(vbias_supply) from=1.16u to=1.2u
let outside = abs(tail - tail_dc) gt 0.01*tail_dc
let ramp_window = (time ge 1u) and (time le 1.09u)
let ramp_ns = (vecmax(outside*ramp_window*time) - 1u)*1e9
if ramp_ns lt 0
  let ramp_ns = 0
end
let standby_ua = 1e6*sleep_current
let tail_ua = 1e6*tail_dc
print ramp_ns standby_ua tail_ua vbn_v vcm_v
set held_tail = "$&tail_dc"
set held_vcm = "$&vcm_v"
set ramp_time = "$&ramp_ns"

* enable step with the cycle running from the first clock edge, 30 cycles
alterparam ramp=0
alterparam clocked=1
reset
save v(avdd) v(vcm) i(vbias_supply) @n.xpa1.xm4.nsg13_lv_nmos[ids]
tran 20p 160n
let tail_dc = $held_tail
let vcm_held = $held_vcm
let ramp_ns = $ramp_time
let tail = @n.xpa1.xm4.nsg13_lv_nmos[ids]
let cycles = 30
let sample_time = vector(2*cycles)
let sample_tail = vector(2*cycles)
let sample_vcm = vector(cycles)
let cycle = 0
while cycle lt cycles
  let t315 = 5n + 5n*cycle + 2.05n
  let t510 = t315 + 3.05n
  let t290 = t315 + 0.85n
  meas tran i315 find tail at=$&t315
  meas tran i510 find tail at=$&t510
  meas tran v290 find v(vcm) at=$&t290
  let sample_time[2*cycle] = t315
  let sample_time[2*cycle+1] = t510
  let sample_tail[2*cycle] = i315
  let sample_tail[2*cycle+1] = i510
  let sample_vcm[cycle] = v290
  let cycle = cycle + 1
end

* each sample against the mean of its own phase over the last three cycles
let final315 = (sample_tail[54] + sample_tail[56] + sample_tail[58])/3
let final510 = (sample_tail[55] + sample_tail[57] + sample_tail[59])/3
let final_vcm = (sample_vcm[27] + sample_vcm[28] + sample_vcm[29])/3
let deviation = vector(2*cycles)
let cycle = 0
while cycle lt cycles
  let deviation[2*cycle] = abs(sample_tail[2*cycle]/final315 - 1)
  let deviation[2*cycle+1] = abs(sample_tail[2*cycle+1]/final510 - 1)
  let cycle = cycle + 1
end

* the 1% crossing, interpolated between the last sample outside and the next
let last_out = -1
let index = 0
while index lt 2*cycles
  if deviation[index] gt 0.01
    let last_out = index
  end
  let index = index + 1
end
let step_ns = 0
if last_out eq 2*cycles - 1
  let step_ns = 1e9*(sample_time[last_out] - 5n)
end
if last_out ge 0 and last_out lt 2*cycles - 1
  let following = last_out + 1
  let fraction = (deviation[last_out] - 0.01)/(deviation[last_out] - deviation[following])
  let step_ns = 1e9*(sample_time[last_out] + fraction*(sample_time[following] - sample_time[last_out]) - 5n)
end
let startup_ns = step_ns
if ramp_ns gt step_ns
  let startup_ns = ramp_ns
end

* vcm at the sampling instant within 10 mV of its clocked value, and its error at the first
* sampling instant after the start-up time
let vcm_ns = 0
let vcm_start = -1
let cycle = 0
while cycle lt cycles
  if abs(sample_vcm[cycle] - final_vcm) gt 0.01
    let vcm_ns = 1e9*(sample_time[2*cycle] + 0.85n - 5n)
  end
  if vcm_start lt 0 and 1e9*(sample_time[2*cycle] + 0.85n - 5n) ge startup_ns
    let vcm_start = cycle
  end
  let cycle = cycle + 1
end
if vcm_start lt 0
  let vcm_start = cycles - 1
end
let vcm_err_mv = 1e3*abs(sample_vcm[vcm_start] - final_vcm)

* steady clocked figures from the last three cycles against the held dc state
let dev315 = 0
let dev510 = 0
let vcm_dev = 0
let cycle = 27
while cycle lt cycles
  if abs(sample_tail[2*cycle] - tail_dc) gt dev315
    let dev315 = abs(sample_tail[2*cycle] - tail_dc)
  end
  if abs(sample_tail[2*cycle+1] - tail_dc) gt dev510
    let dev510 = abs(sample_tail[2*cycle+1] - tail_dc)
  end
  if abs(sample_vcm[cycle] - vcm_held) gt vcm_dev
    let vcm_dev = abs(sample_vcm[cycle] - vcm_held)
  end
  let cycle = cycle + 1
end
let tail_dev_315_pct = 100*dev315/tail_dc
let tail_dev_510_pct = 100*dev510/tail_dc
let vcm_clocked_mv = 1e3*vcm_dev
meas tran clocked_supply avg v(avdd) from=150n to=160n
meas tran bias_current avg i(vbias_supply) from=150n to=160n
let power_mw = 1e3*bias_current*clocked_supply
print step_ns startup_ns vcm_ns vcm_err_mv vcm_clocked_mv tail_dev_315_pct tail_dev_510_pct power_mw
.endc
.end
