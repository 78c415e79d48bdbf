mechanics probe
vavdd avdd 0 {vdd}
r1 avdd a 1k
r2 a 0 1k
.tran 1n 10n
.meas tran va avg v(a)
.control
run
echo "pwd_probe"
shell pwd
wrdata probe.txt v(a)
.endc
.end
