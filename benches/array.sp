extracted comparator array on the real ladder, bias and clock generator: each threshold from above and below

.include drivers.spice
.include ../build/netlist/ladder.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/clkgen.spice

* code timing needs no tighter tolerance than 1e-3, which halves the run: against 1e-4 every code,
* decision and wake-up time read the same at each corner (design notes, simulation cost). With the
* default solver at 1e-3 one ff_hot run stopped on a time step too small, so the decks solve with KLU
.option reltol=1e-3 klu

* the whole-circuit fixture with the array at the top level, where its inner nets can be probed:
* supplies, reference and rail through their feeds, clock and enable drivers, code loads
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vavss avss 0 0
vvref vref_s 0 {vref}
rvref vref_s vref 2
rrail rail_set rail 2
xcrail rail avss cparasitic C=100p
vsrail rail vrail 0
vdrv drv 0 {vdd}
vclk clk_set 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
xclkdrv clk_set clk drv avss bench_driver
xendrv en_set en drv avss bench_driver
xload1 code1 avss cparasitic C=20f
xload2 code2 avss cparasitic C=20f
xload3 code3 avss cparasitic C=20f
xload4 code4 avss cparasitic C=20f
xload5 code5 avss cparasitic C=20f
xload6 code6 avss cparasitic C=20f
xload7 code7 avss cparasitic C=20f

* the top level of the monitor, with its estimated feeds from the pins to the blocks
xladder vref en tap1 tap2 tap3 tap4 tap5 tap6 tap7 avss ladder
xbias en vbn vcm avdd avss bias
xclkgen clk en vrail vref strobe pdb rst rstb bot eq sampb compb vwell avdd avss clkgen
xarray vrail tap1 tap2 tap3 tap4 tap5 tap6 tap7 vcm vbn vwell sampb compb bot eq pdb rst rstb
+ strobe en code1 code2 code3 code4 code5 code6 code7 avdd avss comparator_array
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

* enable rises mid-cycle at 21 ns
ven en_set 0 pwl(0 0 21n 0 21.05n {vdd})

* rail against the VREF pin: held at tap 4 + 5 mV through wake-up, then tap k + 5 mV and tap k - 5 mV
* for k = 1 to 7, one clock each from 65 ns, stepped 0.57 ns after the clock source rises (0.5 ns after
* the clk pin, in the sample phase), 100 ps edges
vratio ratio 0 pwl(0 {44/48}
+ 65.52n {44/48} 65.62n {41/48} 75.52n {41/48} 75.62n {42/48} 85.52n {42/48} 85.62n {43/48}
+ 95.52n {43/48} 95.62n {44/48} 105.52n {44/48} 105.62n {45/48} 115.52n {45/48} 115.62n {46/48}
+ 125.52n {46/48} 125.62n {47/48})
voffset offset 0 pwl(0 5m
+ 65.52n 5m 65.62n 5m 70.52n 5m 70.62n -5m 75.52n -5m 75.62n 5m 80.52n 5m 80.62n -5m
+ 85.52n -5m 85.62n 5m 90.52n 5m 90.62n -5m 95.52n -5m 95.62n 5m 100.52n 5m 100.62n -5m
+ 105.52n -5m 105.62n 5m 110.52n 5m 110.62n -5m 115.52n -5m 115.62n 5m 120.52n 5m 120.62n -5m
+ 125.52n -5m 125.62n 5m 130.52n 5m 130.62n -5m)
brailset rail_set 0 v = 'v(vref) * v(ratio) + v(offset)'

.save v(clk) v(en) v(rail) v(vref) v(avdd_s) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.save v(x4_diff) v(p4_diff) v(q4_diff)

* comparator 4 through the chain, for reading the waveforms
bx4 x4_diff 0 v = 'v(xarray.xslice4.xp) - v(xarray.xslice4.xn)'
bp4 p4_diff 0 v = 'v(xarray.xslice4.p1p) - v(xarray.xslice4.p1n)'
bq4 q4_diff 0 v = 'v(xarray.xslice4.p2p) - v(xarray.xslice4.p2n)'

.control
* the sleeping circuit has no operating point at ss_cold, so the run starts from all nodes at zero
tran 10p 141n 0 50p uic
linearize v(clk) v(en) v(rail) v(vref) v(avdd_s) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(code7) v(x4_diff) v(p4_diff) v(q4_diff)
set wr_singlescale
set wr_vecnames
wrdata array.txt v(clk) v(en) v(rail) v(vref) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(code7) v(x4_diff) v(p4_diff) v(q4_diff)

* grid of the linearized vectors, and the clk pin's delay behind the clock source
let step = 10p
let half = v(avdd_s)[0] / 2
let vref_pin = mean(v(vref)[6500,14000])
let skew = 0
let index = 6500
while v(clk)[index] < half
  let skew = skew + step
  let index = index + 1
end

* each level is decided at the strobe 0.1 ns after the next clock edge and shown until the following
* strobe; a bit that changes may keep its old value until 0.8 ns after the edge
let errors = 0
let rail_old = v(rail)[floor((65.1n + skew) / step)]
* comparisons count only in an if, not in a let
foreach bit 1 2 3 4 5 6 7
  let known = 0
  if rail_old > vref_pin * (40 + $bit) / 48
    let known = 1
  end
  let before$bit = known
end
foreach level 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let edge = 70n + 5n * $level + skew
  let strobe = floor((edge + 0.1n) / step)
  let settled = floor((edge + 0.8n) / step)
  let last = floor((edge + 5.1n) / step)
  let rail_now = v(rail)[strobe]
  let wrong = 0
  foreach bit 1 2 3 4 5 6 7
    let want = 0
    if rail_now > vref_pin * (40 + $bit) / 48
      let want = 1
    end
    let known = before$bit
    let first = strobe
    if want <> known
      let first = settled
    end
    let low = vecmin(v(code$bit)[first,last])
    let high = vecmax(v(code$bit)[first,last])
    if want > 0.5
      if low < half
        let wrong = wrong + 1
      end
    else
      if high > half
        let wrong = wrong + 1
      end
    end
    let before$bit = want
  end
  if wrong > 0
    let errors = errors + 1
  end
  let shown = rail_now * 1000
  echo "level $level: rail $&shown mV, $&wrong wrong bits"
end

let threshold_mv = vref_pin * 41 / 48 * 1000
echo "tap1_threshold_mv = $&threshold_mv"
echo "code_errors = $&errors"
.endc
.end
