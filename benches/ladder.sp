reference ladder under seven clocked samplers

.include drivers.spice

* sources
.param clock_start=1n sleep_start=1u
vref_source vref_source 0 {vref}
rvref vref_source vref 20
vavdd avdd 0 {vdd}
vwell well 0 1.32
rwell well vwell 2
vrail_source rail_source 0 1.30
rrail rail_source rail 2
vvcm vcm_source 0 0.7
rvcm vcm_source vcm 10

* enable through a kit inverter
ven en_in 0 pwl(0 0 {sleep_start} 0 {sleep_start+50e-12} {vdd})
xen_driver en_in en avdd 0 bench_inverter

* phases through kit inverters, top-plate switches off until the clock starts
vbot bot_in 0 pulse({vdd} 0 {clock_start+0.45e-9} 50p 50p 2.40n 5n)
veq eq_in 0 pulse({vdd} 0 {clock_start+0.45e-9} 50p 50p 2.45n 5n)
vsampb sampb_in 0 pulse(0 1.32 {clock_start+0.45e-9} 50p 50p 2.55n 5n)
vcompb compb_in 0 pulse(0 1.32 {clock_start+3.15e-9} 50p 50p 2.15n 5n)
xbot_driver bot_in bot avdd 0 bench_inverter
xeq_driver eq_in eq avdd 0 bench_inverter
xsampb_driver sampb_in sampb vwell 0 bench_inverter
xcompb_driver compb_in compb vwell 0 bench_inverter

* device under test, with the feeds to the array
xladder vref en tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
xwvref vref 0 cparasitic C=30f
xwtap1 tap1 0 cparasitic C=20f
xwtap2 tap2 0 cparasitic C=20f
xwtap3 tap3 0 cparasitic C=20f
xwtap4 tap4 0 cparasitic C=20f
xwtap5 tap5 0 cparasitic C=20f
xwtap6 tap6 0 cparasitic C=20f
xwtap7 tap7 0 cparasitic C=20f

* seven samplers, bottom plates loaded by a preamp input each
xs1 rail tap1 x1p x1n vcm vwell sampb compb bot eq avdd 0 sampler
xs2 rail tap2 x2p x2n vcm vwell sampb compb bot eq avdd 0 sampler
xs3 rail tap3 x3p x3n vcm vwell sampb compb bot eq avdd 0 sampler
xs4 rail tap4 x4p x4n vcm vwell sampb compb bot eq avdd 0 sampler
xs5 rail tap5 x5p x5n vcm vwell sampb compb bot eq avdd 0 sampler
xs6 rail tap6 x6p x6n vcm vwell sampb compb bot eq avdd 0 sampler
xs7 rail tap7 x7p x7n vcm vwell sampb compb bot eq avdd 0 sampler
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

.tran 20p 42n

.control
save v(vref) v(vref_source) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) i(vref_source)

* taps at rest before the clock starts, against k/48 of the reference pin, then eight cycles with the rail at 1.30 V
tran 20p 42n
meas tran vref_pin find v(vref) at=0.9n
meas tran vref_far find v(vref_source) at=0.9n
let vref_drop_mv = 1e3*(vref_far - vref_pin)
let tap_error = 0
foreach k 1 2 3 4 5 6 7
  meas tran rest$k find v(tap$k) at=0.9n
  if abs(rest$k - (40 + $k)/48*vref_pin) gt tap_error
    let tap_error = abs(rest$k - (40 + $k)/48*vref_pin)
  end
end
let tap_error_mv = 1e3*tap_error
print tap_error_mv vref_drop_mv

* taps at the sampling instant and at the strobe of the last three cycles
let settle_sample = 0
let settle_strobe = 0
foreach cycle 5 6 7
  let t295 = 1n + $cycle*5n + 2.95n
  let t510 = 1n + $cycle*5n + 5.10n
  foreach k 1 2 3 4 5 6 7
    meas tran a$k find v(tap$k) at=$&t295
    meas tran b$k find v(tap$k) at=$&t510
    if abs(a$k - rest$k) gt settle_sample
      let settle_sample = abs(a$k - rest$k)
    end
    if abs(b$k - rest$k) gt settle_strobe
      let settle_strobe = abs(b$k - rest$k)
    end
  end
end
let settle_sample_mv = 1e3*settle_sample
let settle_strobe_mv = 1e3*settle_strobe
let settle_mv = settle_sample_mv
if settle_strobe_mv gt settle_mv
  let settle_mv = settle_strobe_mv
end
meas tran ladder_current avg i(vref_source) from=26n to=41n
let ladder_ua = -1e6*ladder_current
print settle_mv settle_sample_mv settle_strobe_mv ladder_ua

* sleep with the top-plate switches open, current from the reference after settling
alterparam clock_start=1u
alterparam sleep_start=5n
reset
tran 100p 100n
meas tran sleep_current avg i(vref_source) from=60n to=100n
let standby_ua = -1e6*sleep_current
print standby_ua
.endc
.end
