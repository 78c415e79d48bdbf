* feeds of the whole circuit: supplies, rail and reference, clock and enable drivers, code loads
* the deck sets rail_set (core rail set point) and en_set (enable, 0 or {vdd})

* analog supply through 1 ohm of package and board
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vavss avss 0 0

* bench reference through 2 ohm of bond wire and trace; the ladder draws 250 uA, so each ohm of feed
* moves the thresholds 0.2 mV low
vvref vref_s 0 {vref}
rvref vref_s vref 2

* core rail: 2 ohm and 100 pF, current into the monitor sensed at its pin
rrail rail_set rail 2
xcrail rail avss cparasitic C=100p
vsrail rail vrail 0

* clock, 200 MHz, 50 ps edges, rising at 25 ps plus n x 5 ns
vdrv drv 0 {vdd}
vclk clk_set 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
xclkdrv clk_set clk drv avss bench_driver
xendrv en_set en drv avss bench_driver

* code pins into the next logic
xload1 code1 avss cparasitic C=20f
xload2 code2 avss cparasitic C=20f
xload3 code3 avss cparasitic C=20f
xload4 code4 avss cparasitic C=20f
xload5 code5 avss cparasitic C=20f
xload6 code6 avss cparasitic C=20f
xload7 code7 avss cparasitic C=20f
