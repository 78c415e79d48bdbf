threshold mismatch of sg13_lv_nmos and sg13_lv_pmos against area, constant current 100 nA * W/L, |vds| = 0.05 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.temp 27
.option seed=1

vgate gate 0 0
egate_pmos gate_pmos 0 gate 0 -1
vdrain drain 0 0.05
edrain_pmos drain_pmos 0 drain 0 -1
vd_nmos_w1_l0p13 drain d_nmos_w1_l0p13 0
xm_nmos_w1_l0p13 d_nmos_w1_l0p13 gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vd_nmos_w2_l0p5 drain d_nmos_w2_l0p5 0
xm_nmos_w2_l0p5 d_nmos_w2_l0p5 gate 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vd_nmos_w4_l1 drain d_nmos_w4_l1 0
xm_nmos_w4_l1 d_nmos_w4_l1 gate 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vd_nmos_w8_l1 drain d_nmos_w8_l1 0
xm_nmos_w8_l1 d_nmos_w8_l1 gate 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
vd_nmos_w16_l0p5 drain d_nmos_w16_l0p5 0
xm_nmos_w16_l0p5 d_nmos_w16_l0p5 gate 0 0 sg13_lv_nmos w=16u l=0.5u ng=2 m=1
vd_pmos_w1_l0p13 drain_pmos d_pmos_w1_l0p13 0
xm_pmos_w1_l0p13 d_pmos_w1_l0p13 gate_pmos 0 0 sg13_lv_pmos w=1u l=0.13u ng=1 m=1
vd_pmos_w2_l0p5 drain_pmos d_pmos_w2_l0p5 0
xm_pmos_w2_l0p5 d_pmos_w2_l0p5 gate_pmos 0 0 sg13_lv_pmos w=2u l=0.5u ng=1 m=1
vd_pmos_w4_l1 drain_pmos d_pmos_w4_l1 0
xm_pmos_w4_l1 d_pmos_w4_l1 gate_pmos 0 0 sg13_lv_pmos w=4u l=1u ng=1 m=1
vd_pmos_w8_l1 drain_pmos d_pmos_w8_l1 0
xm_pmos_w8_l1 d_pmos_w8_l1 gate_pmos 0 0 sg13_lv_pmos w=8u l=1u ng=1 m=1
vd_pmos_w16_l0p5 drain_pmos d_pmos_w16_l0p5 0
xm_pmos_w16_l0p5 d_pmos_w16_l0p5 gate_pmos 0 0 sg13_lv_pmos w=16u l=0.5u ng=2 m=1

.dc vgate 0 1.2 0.0002

.meas dc nmos_w1_l0p13 find v(gate) when i(vd_nmos_w1_l0p13)=7.692e-07
.meas dc nmos_w2_l0p5 find v(gate) when i(vd_nmos_w2_l0p5)=4e-07
.meas dc nmos_w4_l1 find v(gate) when i(vd_nmos_w4_l1)=4e-07
.meas dc nmos_w8_l1 find v(gate) when i(vd_nmos_w8_l1)=8e-07
.meas dc nmos_w16_l0p5 find v(gate) when i(vd_nmos_w16_l0p5)=3.2e-06
.meas dc pmos_w1_l0p13 find v(gate) when i(vd_pmos_w1_l0p13)=-7.692e-07
.meas dc pmos_w2_l0p5 find v(gate) when i(vd_pmos_w2_l0p5)=-4e-07
.meas dc pmos_w4_l1 find v(gate) when i(vd_pmos_w4_l1)=-4e-07
.meas dc pmos_w8_l1 find v(gate) when i(vd_pmos_w8_l1)=-8e-07
.meas dc pmos_w16_l0p5 find v(gate) when i(vd_pmos_w16_l0p5)=-3.2e-06
.end
