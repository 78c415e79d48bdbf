gm/Id and vdsat of the preamp tail and load devices, |vds| = 0.3 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

vgate_nmos gate_nmos 0 0.5
vd_nmos d_nmos 0 0.3
xm_nmos d_nmos gate_nmos 0 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=1

egate_pmos gate_pmos 0 gate_nmos 0 -1
vd_pmos d_pmos 0 -0.3
xm_pmos d_pmos gate_pmos 0 0 sg13_lv_pmos w=2u l=0.5u ng=1 m=1

.save i(vd_nmos) i(vd_pmos) v(gate_nmos)
.save @n.xm_nmos.nsg13_lv_nmos[vdss] @n.xm_pmos.nsg13_lv_pmos[vdss]
.dc vgate_nmos 0.2 1.0 0.0002

* gm/Id from a 2% current step, vdsat from the model
.meas dc nmos_vgs find v(gate_nmos) when i(vd_nmos)=-50u
.meas dc nmos_vgs_low find v(gate_nmos) when i(vd_nmos)=-49.5u
.meas dc nmos_vgs_high find v(gate_nmos) when i(vd_nmos)=-50.5u
.meas dc nmos_gm_id param='log(50.5/49.5)/(nmos_vgs_high-nmos_vgs_low)'
.meas dc nmos_vdsat find @n.xm_nmos.nsg13_lv_nmos[vdss] when i(vd_nmos)=-50u

.meas dc pmos_vsg find v(gate_nmos) when i(vd_pmos)=14u
.meas dc pmos_vsg_low find v(gate_nmos) when i(vd_pmos)=13.86u
.meas dc pmos_vsg_high find v(gate_nmos) when i(vd_pmos)=14.14u
.meas dc pmos_gm_id param='log(14.14/13.86)/(pmos_vsg_high-pmos_vsg_low)'
.meas dc pmos_vdsat find @n.xm_pmos.nsg13_lv_pmos[vdss] when i(vd_pmos)=14u
.end
