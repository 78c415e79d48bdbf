sleep entered from a run with every code high: codes after the entry and the settled current

.include ../spice/slice.spice
.include ../spice/slice_loaded.spice
.include drivers.spice

* the whole circuit on schematic slices with estimated wires, which run about four times faster than the
* extracted array
.include feeds.spice

* rail 25 mV above the top threshold, so every code is high while running
vrailset rail_set 0 dc 1.2

xladder vref en tap1 tap2 tap3 tap4 tap5 tap6 tap7 avss ladder
xbias en vbn vcm avdd avss bias
xclkgen clk en vrail vref strobe pdb rst rstb bot eq sampb compb vwell avdd avss clkgen
xslice1 vrail tap1 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en code1 avdd avss slice_loaded
xslice2 vrail tap2 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en code2 avdd avss slice_loaded
xslice3 vrail tap3 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en code3 avdd avss slice_loaded
xslice4 vrail tap4 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en code4 avdd avss slice_loaded
xslice5 vrail tap5 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en code5 avdd avss slice_loaded
xslice6 vrail tap6 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en code6 avdd avss slice_loaded
xslice7 vrail tap7 vcm vbn vwell sampb compb bot eq pdb rst rstb strobe en code7 avdd avss slice_loaded

* wires of the top level and the array, estimated as in the offset bench
xwvrail vrail avss cparasitic C=30f
xwvref vref avss cparasitic C=30f
xwtap1 tap1 avss cparasitic C=20f
xwtap2 tap2 avss cparasitic C=20f
xwtap3 tap3 avss cparasitic C=20f
xwtap4 tap4 avss cparasitic C=20f
xwtap5 tap5 avss cparasitic C=20f
xwtap6 tap6 avss cparasitic C=20f
xwtap7 tap7 avss cparasitic C=20f
xwvbn vbn avss cparasitic C=60f
xwvcm vcm avss cparasitic C=60f
xwsampb sampb avss cparasitic C=50f
xwcompb compb avss cparasitic C=50f
xwbot bot avss cparasitic C=50f
xweq eq avss cparasitic C=50f
xwpdb pdb avss cparasitic C=50f
xwrst rst avss cparasitic C=50f
xwrstb rstb avss cparasitic C=50f
xwstrobe strobe avss cparasitic C=50f
xwvwell vwell avss cparasitic C=40f

* enable rises at 21 ns. It falls first 0.5 ns after a clock rise (STROBE high) for 100 ns of sleep,
* then, after a second wake-up, 3.0 ns after one (STROBE low) for 600 ns. The control block uses the
* same times
ven en_set 0 pwl(0 0 21n 0 21.05n {vdd} 65.5n {vdd} 65.55n 0 165.5n 0 165.55n {vdd} 213n {vdd} 213.05n 0)

.save v(clk) v(en) v(avdd_s) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.save i(vavdd) i(vvref) i(vsrail)

.control
* started from all nodes at zero, as in the monitor bench, because the sleeping operating point
* fails at ss_cold. The bottom plates are held at VCM for the first 30 to 40 ns of sleep and then
* released, and at ff_hot the current comes to rest about 300 ns after the entry, so the second sleep
* lasts 600 ns
tran 10p 813.025n 0 1n uic
let half = v(avdd_s)[0] / 2
let avdd = -i(vavdd) * 1e6
let vref = -i(vvref) * 1e6
let rail = i(vsrail) * 1e6

* every code must be high before each entry, or the bench has not set up its case; codes are read
* 10 ns after each entry and at the end of each sleep
compose falls values 65.525n 213.025n
compose ends values 165n 812.5n
let running_low = 0
let codes_high = 0
let k = 0
while k < 2
  let before = falls[k] - 0.6n
  let early = falls[k] + 10n
  let late = ends[k]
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
  let k = k + 1
end

* current over the last 20 ns of the short sleep, and over the last two 100 ns of the long one, every
* source by its magnitude as in the standby bench
meas tran avdd_short avg avdd from=145n to=165n
meas tran vref_short avg vref from=145n to=165n
meas tran rail_short avg rail from=145n to=165n
meas tran avdd_before avg avdd from=612.5n to=712.5n
meas tran vref_before avg vref from=612.5n to=712.5n
meas tran rail_before avg rail from=612.5n to=712.5n
meas tran avdd_last avg avdd from=712.5n to=812.5n
meas tran vref_last avg vref from=712.5n to=812.5n
meas tran rail_last avg rail from=712.5n to=812.5n
let short_ua = abs(avdd_short) + abs(vref_short) + abs(rail_short)
let before_ua = abs(avdd_before) + abs(vref_before) + abs(rail_before)
let current_ua = abs(avdd_last) + abs(vref_last) + abs(rail_last)
echo "short_sleep_ua = $&short_ua"

if running_low > 0
  echo "sleep bench: $&running_low codes low before an entry, so the case is not set up"
else
  echo "codes_high = $&codes_high"
end

* a current still moving by more than 50 nA over 100 ns has not settled
if abs(current_ua - before_ua) > 0.05
  echo "sleep bench: current $&before_ua uA then $&current_ua uA, not settled"
else
  echo "current_ua = $&current_ua"
end
.endc
.end
