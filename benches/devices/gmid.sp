gm/Id and vdsat of the preamp tail, input pair and diode load at their bias currents, |vds| = 0.3 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

vgate gate 0 0.5
vd_tail d_tail 0 0.3
xm_tail d_tail gate 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1
vd_pair d_pair 0 0.3
xm_pair d_pair gate 0 0 sg13_lv_nmos w=24u l=0.5u ng=6 m=1

egate_pmos gate_pmos 0 gate 0 -1
vd_load d_load 0 -0.3
xm_load d_load gate_pmos 0 0 sg13_lv_pmos w=8u l=0.5u ng=2 m=1

.save i(vd_tail) i(vd_pair) i(vd_load) v(gate)
.save @n.xm_tail.nsg13_lv_nmos[vdss] @n.xm_pair.nsg13_lv_nmos[vdss] @n.xm_load.nsg13_lv_pmos[vdss]
.dc vgate 0.1 1.0 0.0002

* gm/Id from a 2% current step
.meas dc tail_vgs find v(gate) when i(vd_tail)=-50u
.meas dc tail_vgs_low find v(gate) when i(vd_tail)=-49.5u
.meas dc tail_vgs_high find v(gate) when i(vd_tail)=-50.5u
.meas dc tail_gm_id param='log(50.5/49.5)/(tail_vgs_high-tail_vgs_low)'
.meas dc tail_vdsat find @n.xm_tail.nsg13_lv_nmos[vdss] when i(vd_tail)=-50u

.meas dc pair_vgs find v(gate) when i(vd_pair)=-25u
.meas dc pair_vgs_low find v(gate) when i(vd_pair)=-24.75u
.meas dc pair_vgs_high find v(gate) when i(vd_pair)=-25.25u
.meas dc pair_gm_id param='log(25.25/24.75)/(pair_vgs_high-pair_vgs_low)'

.meas dc load_vsg find v(gate) when i(vd_load)=15u
.meas dc load_vsg_low find v(gate) when i(vd_load)=14.85u
.meas dc load_vsg_high find v(gate) when i(vd_load)=15.15u
.meas dc load_gm_id param='log(15.15/14.85)/(load_vsg_high-load_vsg_low)'
.meas dc load_vdsat find @n.xm_load.nsg13_lv_pmos[vdss] when i(vd_load)=15u
.end
