sleep entered from a run with every code high: codes after the entry and the settled current

.include harness.spice

* rail 25 mV above the top threshold, so every code is high while running
vrailset rail_set 0 dc 1.2

* enable rises at 21 ns. It falls first 0.5 ns after a clock rise (STROBE high), then, after 100 ns of
* sleep and a second wake-up, 3.0 ns after one (STROBE low). The control block below uses the same times
ven en_set 0 pwl(0 0 21n 0 21.05n {vdd} 65.5n {vdd} 65.55n 0 165.5n 0 165.55n {vdd} 213n {vdd} 213.05n 0)

.save v(clk) v(en) v(avdd_s) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.save i(vavdd) i(vvref) i(vsrail) v(strobe_phase)
bstrobe strobe_phase 0 v = 'v(xdut.strobe)'

.control
* started from all nodes at zero, as in the monitor bench, because the sleeping operating point
* fails at ss_cold
tran 10p 313.025n 0 100p uic
let half = v(avdd_s)[0] / 2
let avdd = -i(vavdd) * 1e6
let vref = -i(vvref) * 1e6
let rail = i(vsrail) * 1e6

* every code must be high before each entry, or the bench has not set up its case; codes are read
* 10 ns after the entry and at the end of the sleep, and the current over its last 20 ns
let running_low = 0
let codes_high = 0
let current_ua = 0
foreach fall 65.525n 213.025n
  let before = $fall - 0.6n
  let early = $fall + 10n
  let late = $fall + 99n
  let from = late - 20n
  foreach code v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
    meas tran level_before find $code at=$&before
    meas tran level_early find $code at=$&early
    meas tran level_late find $code at=$&late
    if level_before < half
      let running_low = running_low + 1
    end
    if (level_early > half) or (level_late > half)
      let codes_high = codes_high + 1
    end
  end

  * every source by its magnitude, as in the standby bench
  meas tran avdd_ua avg avdd from=$&from to=$&late
  meas tran vref_ua avg vref from=$&from to=$&late
  meas tran rail_ua avg rail from=$&from to=$&late
  let total = abs(avdd_ua) + abs(vref_ua) + abs(rail_ua)
  echo "entry at $fall: avdd $&avdd_ua uA, vref $&vref_ua uA, rail $&rail_ua uA"
  if total > current_ua
    let current_ua = total
  end
end

if running_low > 0
  echo "sleep bench: $&running_low codes low before an entry, so the case is not set up"
else
  echo "codes_high = $&codes_high"
end
echo "current_ua = $&current_ua"
.endc
.end
