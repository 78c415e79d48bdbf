preamp transfer with its next stage as load, slow up and down sweep

* supplies
vavdd avdd 0 {vdd}
vavss avss 0 0

* tail bias from the bias cell, enabled from the start so the operating point is its settled state
xbias avdd vbn vcm avdd avss bias
xwvbn vbn avss cparasitic C=60f
xwvcm vcm avss cparasitic C=60f

* input common mode from a replica with inputs and outputs tied, so it tracks the load
xreplica cm cm cm cm vbn avdd 0 avss avdd avss preamp

* differential input: -20 mV to +20 mV and back, 2 us each way, through 1 kohm
* the slow sweep keeps the output lag under 0.1 mV of input
vdiff vd 0 pwl(0 -20m 20n -20m 2020n 20m 2040n 20m 4040n -20m)
einp inp_s cm vd 0 0.5
einn inn_s cm vd 0 -0.5
rinp inp_s inp 1k
rinn inn_s inn 1k

* device under test, loaded by the second preamp
xdut inp inn o1p o1n vbn avdd 0 avdd avdd avss preamp
xload o1p o1n o2p o2n vbn avdd 0 avdd avdd avss preamp
xwo1p o1p avss cparasitic C=5f
xwo1n o1n avss cparasitic C=5f

.tran 200p 4040n
.save v(vd) v(o1p) v(o1n) v(cm)

.meas tran up_v find v(vd) when v(o1p)=v(o1n) cross=1
.meas tran down_v find v(vd) when v(o1p)=v(o1n) cross=2
.meas tran hysteresis_mv param='abs(up_v-down_v)*1000'
* small-signal gain at -2 mV
.meas tran gain_dc find par('(v(o1p)-v(o1n))/v(vd)') at=920n
.meas tran out_cm_v find par('(v(o1p)+v(o1n))/2') at=920n

* operating point of the pair and loads at the balance point of the sweep
.save @n.xdut.xm1.nsg13_lv_nmos[gm] @n.xdut.xm5.nsg13_lv_pmos[gm] @n.xdut.xm7.nsg13_lv_pmos[gm]
.save @n.xdut.xm1.nsg13_lv_nmos[cgg]
.meas tran gm_pair find @n.xdut.xm1.nsg13_lv_nmos[gm] at=1020n
.meas tran gm_diode find @n.xdut.xm5.nsg13_lv_pmos[gm] at=1020n
.meas tran gm_cross find @n.xdut.xm7.nsg13_lv_pmos[gm] at=1020n
.meas tran cgg_pair find @n.xdut.xm1.nsg13_lv_nmos[cgg] at=1020n
.meas tran gm_pair_us param='gm_pair * 1e6'
.meas tran load_ratio param='gm_cross / gm_diode'
.meas tran cgg_pair_ff param='cgg_pair * 1e15'
.end
