static offset of the seven comparators: rail staircase across every threshold, mismatch from the sample's seed

.include harness.spice

ven en_set 0 pwl(0 0 6n 0 6.05n {vdd})

* staircase of 4 mV a clock from 1.005 V, stepped 3.15 ns after the clock source rises, 100 ps edges,
* from 37 ns after enable; 48 steps reach 1.197 V, past the top threshold by 22 mV
.param rstart=1.005 rstep=4m tfirst=43.10n
brailset rail_set 0 v = 'rstart + rstep * (floor(max(0, time - tfirst) / 5n)
+ + min(1, (max(0, time - tfirst) - 5n * floor(max(0, time - tfirst) / 5n)) / 100p))'

.tran 10p 290n 0 50p
.save v(rail) v(vref) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

* mean of the VREF pin, against which the thresholds are taken
.meas tran vref_pin avg v(vref) from=40n to=290n

* the first strobe that decides high sees the rail one step above the threshold's lower neighbour,
* so the threshold is half a step (2 mV) below the rail at that code edge, taken against the VREF pin
.meas tran r1 find v(rail) when v(code1)='vdd/2' rise=1 td=40n
.meas tran r2 find v(rail) when v(code2)='vdd/2' rise=1 td=40n
.meas tran r3 find v(rail) when v(code3)='vdd/2' rise=1 td=40n
.meas tran r4 find v(rail) when v(code4)='vdd/2' rise=1 td=40n
.meas tran r5 find v(rail) when v(code5)='vdd/2' rise=1 td=40n
.meas tran r6 find v(rail) when v(code6)='vdd/2' rise=1 td=40n
.meas tran r7 find v(rail) when v(code7)='vdd/2' rise=1 td=40n
.meas tran c1_mv param='(r1 - 2m - vref_pin * 41 / 48) * 1000'
.meas tran c2_mv param='(r2 - 2m - vref_pin * 42 / 48) * 1000'
.meas tran c3_mv param='(r3 - 2m - vref_pin * 43 / 48) * 1000'
.meas tran c4_mv param='(r4 - 2m - vref_pin * 44 / 48) * 1000'
.meas tran c5_mv param='(r5 - 2m - vref_pin * 45 / 48) * 1000'
.meas tran c6_mv param='(r6 - 2m - vref_pin * 46 / 48) * 1000'
.meas tran c7_mv param='(r7 - 2m - vref_pin * 47 / 48) * 1000'
.end
