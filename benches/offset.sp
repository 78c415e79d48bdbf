static offset of the seven comparators: rail staircase across every threshold, mismatch from the sample's seed

.include harness.spice

ven en_set 0 pwl(0 0 21n 0 21.05n {vdd})

* staircase of 3 mV a clock from 0.996 V, stepped 3.5 ns after clk rises, 100 ps edges
* 70 steps reach 1.203 V, past the top threshold by 28 mV
.param rstart=0.996 rstep=3m tfirst=68.45n
brailset rail_set 0 v = 'rstart + rstep * (floor(max(0, time - tfirst) / 5n)
+ + min(1, (max(0, time - tfirst) - 5n * floor(max(0, time - tfirst) / 5n)) / 100p))'

.tran 10p 420n 0 50p
.save v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

* the first strobe that decides high sees the rail one step above the threshold's lower neighbour,
* so the threshold is half a step below the rail at that code edge
.meas tran t1 when v(code1)='vdd/2' rise=1 td=60n
.meas tran t2 when v(code2)='vdd/2' rise=1 td=60n
.meas tran t3 when v(code3)='vdd/2' rise=1 td=60n
.meas tran t4 when v(code4)='vdd/2' rise=1 td=60n
.meas tran t5 when v(code5)='vdd/2' rise=1 td=60n
.meas tran t6 when v(code6)='vdd/2' rise=1 td=60n
.meas tran t7 when v(code7)='vdd/2' rise=1 td=60n
.meas tran r1 find v(rail) at=t1
.meas tran r2 find v(rail) at=t2
.meas tran r3 find v(rail) at=t3
.meas tran r4 find v(rail) at=t4
.meas tran r5 find v(rail) at=t5
.meas tran r6 find v(rail) at=t6
.meas tran r7 find v(rail) at=t7
.meas tran c1_mv param='(r1 - rstep / 2 - vref * 41 / 48) * 1000'
.meas tran c2_mv param='(r2 - rstep / 2 - vref * 42 / 48) * 1000'
.meas tran c3_mv param='(r3 - rstep / 2 - vref * 43 / 48) * 1000'
.meas tran c4_mv param='(r4 - rstep / 2 - vref * 44 / 48) * 1000'
.meas tran c5_mv param='(r5 - rstep / 2 - vref * 45 / 48) * 1000'
.meas tran c6_mv param='(r6 - rstep / 2 - vref * 46 / 48) * 1000'
.meas tran c7_mv param='(r7 - rstep / 2 - vref * 47 / 48) * 1000'
.end
