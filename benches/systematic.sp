systematic offset of the seven comparators at nominal devices, each threshold found by successive approximation

.include harness.spice

ven en_set 0 pwl(0 0 6n 0 6.05n {vdd})

* nine update moments per comparator, one a clock from 1.25 ns after the clock source rises, while the
* compare switches are open and once the previous code is valid. Each moves the rail towards the
* comparator's threshold by 16 mV, 8 mV and so on down to 62.5 uV, so nine decisions bound it within
* 62.5 uV over +-32 mV. The ninth update also moves the rail to the next comparator's ideal threshold
* against the VREF pin, since no decision follows it. The first search must not start earlier, because
* VCM is still recovering from the end of the wake boost.
.param tstart=46.25n cacc=1p
vwindow window 0 pulse(0 1 {tstart} 20p 20p 200p 5n)
bmoment moment 0 v = 'floor(max(0, time - tstart + 0.1n) / 5n)'
bslot slot 0 v = 'min(6, floor(v(moment) / 9))'
bstep step 0 v = '(v(moment) >= 1) * (v(moment) <= 63) * 16m * pow(0.5, v(moment) - 1 - 9 * floor((v(moment) - 1) / 9))'
bacc1 0 acc1 i = '{cacc} * (v(moment) >= 1) * (v(moment) <= 9) * v(step) * v(window) / 220p * (v(code1) > {vdd} / 2 ? -1 : 1)'
bacc2 0 acc2 i = '{cacc} * (v(moment) >= 10) * (v(moment) <= 18) * v(step) * v(window) / 220p * (v(code2) > {vdd} / 2 ? -1 : 1)'
bacc3 0 acc3 i = '{cacc} * (v(moment) >= 19) * (v(moment) <= 27) * v(step) * v(window) / 220p * (v(code3) > {vdd} / 2 ? -1 : 1)'
bacc4 0 acc4 i = '{cacc} * (v(moment) >= 28) * (v(moment) <= 36) * v(step) * v(window) / 220p * (v(code4) > {vdd} / 2 ? -1 : 1)'
bacc5 0 acc5 i = '{cacc} * (v(moment) >= 37) * (v(moment) <= 45) * v(step) * v(window) / 220p * (v(code5) > {vdd} / 2 ? -1 : 1)'
bacc6 0 acc6 i = '{cacc} * (v(moment) >= 46) * (v(moment) <= 54) * v(step) * v(window) / 220p * (v(code6) > {vdd} / 2 ? -1 : 1)'
bacc7 0 acc7 i = '{cacc} * (v(moment) >= 55) * (v(moment) <= 63) * v(step) * v(window) / 220p * (v(code7) > {vdd} / 2 ? -1 : 1)'
cacc1 acc1 0 {cacc}
cacc2 acc2 0 {cacc}
cacc3 acc3 0 {cacc}
cacc4 acc4 0 {cacc}
cacc5 acc5 0 {cacc}
cacc6 acc6 0 {cacc}
cacc7 acc7 0 {cacc}
racc1 acc1 0 1e12
racc2 acc2 0 1e12
racc3 acc3 0 1e12
racc4 acc4 0 1e12
racc5 acc5 0 1e12
racc6 acc6 0 1e12
racc7 acc7 0 1e12
brailset rail_set 0 v = '(v(slot) == 0) * (v(vref) * 41 / 48 + v(acc1))
+ + (v(slot) == 1) * (v(vref) * 42 / 48 + v(acc2))
+ + (v(slot) == 2) * (v(vref) * 43 / 48 + v(acc3))
+ + (v(slot) == 3) * (v(vref) * 44 / 48 + v(acc4))
+ + (v(slot) == 4) * (v(vref) * 45 / 48 + v(acc5))
+ + (v(slot) == 5) * (v(vref) * 46 / 48 + v(acc6))
+ + (v(slot) == 6) * (v(vref) * 47 / 48 + v(acc7))'

* KLU solves the extracted array faster and gives the same figures as the default solver
.options klu
.tran 10p 362n 0 50p
.save v(rail) v(vref) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(slot) v(step)
+ v(acc1) v(acc2) v(acc3) v(acc4) v(acc5) v(acc6) v(acc7)

* each threshold after its ninth decision, against the VREF pin
.meas tran a1 find v(acc1) at=91.60n
.meas tran a2 find v(acc2) at=136.60n
.meas tran a3 find v(acc3) at=181.60n
.meas tran a4 find v(acc4) at=226.60n
.meas tran a5 find v(acc5) at=271.60n
.meas tran a6 find v(acc6) at=316.60n
.meas tran a7 find v(acc7) at=361.60n
.meas tran s1_mv param='a1 * 1000'
.meas tran s2_mv param='a2 * 1000'
.meas tran s3_mv param='a3 * 1000'
.meas tran s4_mv param='a4 * 1000'
.meas tran s5_mv param='a5 * 1000'
.meas tran s6_mv param='a6 * 1000'
.meas tran s7_mv param='a7 * 1000'
.meas tran worst_mv param='max(max(max(abs(s1_mv), abs(s2_mv)), max(abs(s3_mv), abs(s4_mv))),
+ max(max(abs(s5_mv), abs(s6_mv)), abs(s7_mv)))'
.end
