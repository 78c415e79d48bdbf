latch decisions, clock to code, power and sleep current at 200 MS/s

vavdd avdd 0 {vdd}
vavss avss 0 0
vbench bench 0 {vdd}

* clock edges at 5 ns + k * 5 ns; strobe high from 0.15 ns to 3.05 ns after each edge, the
* latest strobe the clock generator gives. The driver inverts, and its edges are placed 25 ps
* early for its own delay.
vstrobe_in strobe_in 0 pwl(0 {vdd}
+ 5.10n {vdd} 5.15n 0 8.0n 0 8.05n {vdd}
+ 10.10n {vdd} 10.15n 0 13.0n 0 13.05n {vdd}
+ 15.10n {vdd} 15.15n 0 18.0n 0 18.05n {vdd}
+ 20.10n {vdd} 20.15n 0 23.0n 0 23.05n {vdd}
+ 25.10n {vdd} 25.15n 0 28.0n 0 28.05n {vdd}
+ 30.10n {vdd} 30.15n 0 33.0n 0 33.05n {vdd}
+ 35.10n {vdd} 35.15n 0 38.0n 0 38.05n {vdd}
+ 40.10n {vdd} 40.15n 0 43.0n 0 43.05n {vdd}
+ 45.10n {vdd} 45.15n 0 48.0n 0 48.05n {vdd}
+ 50.10n {vdd} 50.15n 0 53.0n 0 53.05n {vdd}
+ 55.10n {vdd} 55.15n 0 58.0n 0 58.05n {vdd}
+ 60.10n {vdd} 60.15n 0 63.0n 0 63.05n {vdd})
xstrobe_p strobe strobe_in bench bench sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xstrobe_n strobe strobe_in avss avss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* enable from 0.5 ns to 65.5 ns, then sleep
ven_in en_in 0 pwl(0 {vdd} 0.475n {vdd} 0.525n 0 65.475n 0 65.525n {vdd})
xen_p en en_in bench bench sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xen_n en en_in avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* input common mode from a preamp replica on the bias cell, so that it follows the corner
xbias bench vbn vcm bench avss bias
xwvbn vbn avss cparasitic C=60f
xwvcm vcm avss cparasitic C=60f
xreplica cm cm cm cm vbn bench avss avss bench avss preamp

* differential input, set 0.5 ns after each strobe for the next one
* (mV): +2 -2 +20 -20 +200 -20 +2 -20 +20 -200 +20 -2
* a 2 mV input never follows 200 mV, whose 1 ns source settling leaves about 2 mV
vdiff vd 0 pwl(0 2m
+ 5.65n 2m 5.7n -2m
+ 10.65n -2m 10.7n 20m
+ 15.65n 20m 15.7n -20m
+ 20.65n -20m 20.7n 200m
+ 25.65n 200m 25.7n -20m
+ 30.65n -20m 30.7n 2m
+ 35.65n 2m 35.7n -20m
+ 40.65n -20m 40.7n 20m
+ 45.65n 20m 45.7n -200m
+ 50.65n -200m 50.7n 20m
+ 55.65n 20m 55.7n -2m
+ 60.65n -2m 60.7n 0)

* in sleep the preamp outputs float up to the supply
vsleep sleep 0 pwl(0 0 65.6n 0 66.6n 1)
binp inp_source 0 v = v(cm) + v(vd)/2 + v(sleep)*(v(bench)-v(cm))
binn inn_source 0 v = v(cm) - v(vd)/2 + v(sleep)*(v(bench)-v(cm))
rinp inp_source inp 10k
rinn inn_source inn 10k
xcinp inp avss cparasitic C=100f
xcinn inn avss cparasitic C=100f

xdut inp inn strobe en out avdd avss latch
xload out avss cparasitic C=20f

* the sleep current settles over about 200 ns as the tail node charges
.tran 5p 400n 0 50p
.save v(strobe) v(out) v(inp) v(inn) v(cm) i(vavdd) v(avdd)

.control
run
let half = v(avdd)[0] / 2
let input = v(inp) - v(inn)
let errors = 0
let delay = 0
let clock_to_code = 0
let kick = 0
let kick_small = 0
let k = 0
foreach sign 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1
  let start = 5n + k * 5n
  let small = (k eq 0) or (k eq 1) or (k eq 6) or (k eq 11)

  * code sampled 0.8, 3.0 and 4.9 ns after the clock edge
  foreach offset 0.8n 3.0n 4.9n
    let at = start + $offset
    meas tran level find v(out) at=$&at
    if (level - half) * $sign < 0
      let errors = errors + 1
    end
  end

  * every cycle flips the code
  let from = start + 0.05n
  meas tran edge trig v(strobe) val=$&half td=$&from rise=1 targ v(out) val=$&half td=$&from cross=1
  if edge > delay
    let delay = edge
  end
  if small
    meas tran code_time when v(out)=$&half td=$&from cross=1
    if code_time - start > clock_to_code
      let clock_to_code = code_time - start
    end
  end

  * differential kickback before the next input step
  let before = start + 0.14n
  let after = start + 0.6n
  meas tran base find input at=$&before
  meas tran high max input from=$&before to=$&after
  meas tran low min input from=$&before to=$&after
  let swing = high - base
  if base - low > swing
    let swing = base - low
  end
  if swing > kick
    let kick = swing
  end
  if small and swing > kick_small
    let kick_small = swing
  end
  let k = k + 1
end

meas tran sleep_out find v(out) at=400n
if sleep_out > half
  let errors = errors + 1
end
meas tran input_cm find v(cm) at=4n
meas tran supply avg i(vavdd) from=10n to=65n
meas tran standby avg i(vavdd) from=350n to=400n
let delay_ns = delay * 1e9
let clock_to_code_ns = clock_to_code * 1e9
let kickback_mv = kick * 1e3
let kickback_small_mv = kick_small * 1e3
let power_uw = -supply * v(avdd)[0] * 1e6
let standby_na = -standby * 1e9
echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
echo "clock_to_code_ns = $&clock_to_code_ns"
echo "kickback_mv = $&kickback_mv"
echo "kickback_small_mv = $&kickback_small_mv"
echo "input_cm_v = $&input_cm"
echo "power_uw = $&power_uw"
echo "standby_na = $&standby_na"
.endc
.end
