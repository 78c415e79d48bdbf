systematic offset of the seven comparators at nominal devices: 1 mV staircase across each threshold

.include harness.spice

ven en_set 0 pwl(0 0 21n 0 21.05n {vdd})

* eleven levels per comparator, threshold - 5 mV to + 5 mV in 1 mV steps, one a clock,
* stepped 3.15 ns after the clock source rises; level n of the sequence lies in window floor(n / 11)
.param tfirst=68.10n
.func stair(n) {vref * (41 + floor(n / 11)) / 48 - 5m + 1m * (n - 11 * floor(n / 11))}
brailset rail_set 0 v = 'stair(floor(max(0, time - tfirst) / 5n))
+ + (stair(floor(max(0, time - tfirst) / 5n) + 1) - stair(floor(max(0, time - tfirst) / 5n)))
+ * min(1, (max(0, time - tfirst) - 5n * floor(max(0, time - tfirst) / 5n)) / 100p)'

.tran 10p 460n 0 50p
.save v(rail) v(vref) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

* mean of the VREF pin, against which the thresholds are taken
.meas tran vref_pin avg v(vref) from=60n to=450n

* each code rises once, in its own window; the threshold lies half a step below the level it rose on,
* taken against the VREF pin
.meas tran r1 find v(rail) when v(code1)='vdd/2' rise=1 td=60n
.meas tran r2 find v(rail) when v(code2)='vdd/2' rise=1 td=60n
.meas tran r3 find v(rail) when v(code3)='vdd/2' rise=1 td=60n
.meas tran r4 find v(rail) when v(code4)='vdd/2' rise=1 td=60n
.meas tran r5 find v(rail) when v(code5)='vdd/2' rise=1 td=60n
.meas tran r6 find v(rail) when v(code6)='vdd/2' rise=1 td=60n
.meas tran r7 find v(rail) when v(code7)='vdd/2' rise=1 td=60n
.meas tran s1_mv param='(r1 - 0.5m - vref_pin * 41 / 48) * 1000'
.meas tran s2_mv param='(r2 - 0.5m - vref_pin * 42 / 48) * 1000'
.meas tran s3_mv param='(r3 - 0.5m - vref_pin * 43 / 48) * 1000'
.meas tran s4_mv param='(r4 - 0.5m - vref_pin * 44 / 48) * 1000'
.meas tran s5_mv param='(r5 - 0.5m - vref_pin * 45 / 48) * 1000'
.meas tran s6_mv param='(r6 - 0.5m - vref_pin * 46 / 48) * 1000'
.meas tran s7_mv param='(r7 - 0.5m - vref_pin * 47 / 48) * 1000'
.meas tran worst_mv param='max(max(max(abs(s1_mv), abs(s2_mv)), max(abs(s3_mv), abs(s4_mv))),
+ max(max(abs(s5_mv), abs(s6_mv)), abs(s7_mv)))'
.end
