standby current in sleep with the clock running, rail absent, low and high

.include harness.spice

ven en_set 0 0

* rail absent, at its low end and at its high end: one run each, from the operating point at that rail,
* so that nodes left floating in sleep start from their leakage balance
vrailset rail_set 0 dc 0

.save i(vavdd) i(vvref) i(vsrail)

* current into the monitor over six clock cycles from 30 ns, uA
.control
* the first clock edges draw extra current from AVDD that dies out within 30 ns at ff_hot, where the
* average from 30 to 60 ns is within 0.1 % of that from 100 to 150 ns; at tt 5 to 9 nA of it is left.
* The meas results of each run live in that run's plot, so each total is kept in a variable
alter vrailset dc = 0
tran 50p 60n 0 100p
let avdd = -i(vavdd) * 1e6
let vref = -i(vvref) * 1e6
let rail = i(vsrail) * 1e6
meas tran avdd_0 avg avdd from=30n to=60n
meas tran vref_0 avg vref from=30n to=60n
meas tran rail_0 avg rail from=30n to=60n
let total = abs(avdd_0) + abs(vref_0) + abs(rail_0)
set total_0 = "$&total"

alter vrailset dc = 0.95
tran 50p 60n 0 100p
let avdd = -i(vavdd) * 1e6
let vref = -i(vvref) * 1e6
let rail = i(vsrail) * 1e6
meas tran avdd_095 avg avdd from=30n to=60n
meas tran vref_095 avg vref from=30n to=60n
meas tran rail_095 avg rail from=30n to=60n
let total = abs(avdd_095) + abs(vref_095) + abs(rail_095)
set total_095 = "$&total"

alter vrailset dc = 1.30
tran 50p 60n 0 100p
let avdd = -i(vavdd) * 1e6
let vref = -i(vvref) * 1e6
let rail = i(vsrail) * 1e6
meas tran avdd_130 avg avdd from=30n to=60n
meas tran vref_130 avg vref from=30n to=60n
meas tran rail_130 avg rail from=30n to=60n
let total = abs(avdd_130) + abs(vref_130) + abs(rail_130)
set total_130 = "$&total"

* worst of the three rail levels, every source counted by its magnitude
let total_0 = $total_0
let total_095 = $total_095
let total_130 = $total_130
let current_ua = total_0
if total_095 > current_ua
  let current_ua = total_095
end
if total_130 > current_ua
  let current_ua = total_130
end
print total_0 total_095 total_130 current_ua
.endc
.end
