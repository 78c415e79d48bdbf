threshold voltage of sg13_lv_nmos against length, constant current 100 nA * W/L, vds 0.05 V (lin) and 1.2 V (sat)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

vgate gate 0 0
vd_w1_l0p13_lin d_w1_l0p13_lin 0 0.05
xm_w1_l0p13_lin d_w1_l0p13_lin gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vd_w1_l0p13_sat d_w1_l0p13_sat 0 1.2
xm_w1_l0p13_sat d_w1_l0p13_sat gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vd_w1_l0p18_lin d_w1_l0p18_lin 0 0.05
xm_w1_l0p18_lin d_w1_l0p18_lin gate 0 0 sg13_lv_nmos w=1u l=0.18u ng=1 m=1
vd_w1_l0p18_sat d_w1_l0p18_sat 0 1.2
xm_w1_l0p18_sat d_w1_l0p18_sat gate 0 0 sg13_lv_nmos w=1u l=0.18u ng=1 m=1
vd_w1_l0p25_lin d_w1_l0p25_lin 0 0.05
xm_w1_l0p25_lin d_w1_l0p25_lin gate 0 0 sg13_lv_nmos w=1u l=0.25u ng=1 m=1
vd_w1_l0p25_sat d_w1_l0p25_sat 0 1.2
xm_w1_l0p25_sat d_w1_l0p25_sat gate 0 0 sg13_lv_nmos w=1u l=0.25u ng=1 m=1
vd_w1_l0p35_lin d_w1_l0p35_lin 0 0.05
xm_w1_l0p35_lin d_w1_l0p35_lin gate 0 0 sg13_lv_nmos w=1u l=0.35u ng=1 m=1
vd_w1_l0p35_sat d_w1_l0p35_sat 0 1.2
xm_w1_l0p35_sat d_w1_l0p35_sat gate 0 0 sg13_lv_nmos w=1u l=0.35u ng=1 m=1
vd_w1_l0p5_lin d_w1_l0p5_lin 0 0.05
xm_w1_l0p5_lin d_w1_l0p5_lin gate 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
vd_w1_l0p5_sat d_w1_l0p5_sat 0 1.2
xm_w1_l0p5_sat d_w1_l0p5_sat gate 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
vd_w1_l1_lin d_w1_l1_lin 0 0.05
xm_w1_l1_lin d_w1_l1_lin gate 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
vd_w1_l1_sat d_w1_l1_sat 0 1.2
xm_w1_l1_sat d_w1_l1_sat gate 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
vd_w1_l2_lin d_w1_l2_lin 0 0.05
xm_w1_l2_lin d_w1_l2_lin gate 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
vd_w1_l2_sat d_w1_l2_sat 0 1.2
xm_w1_l2_sat d_w1_l2_sat gate 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
vd_w10_l0p13_lin d_w10_l0p13_lin 0 0.05
xm_w10_l0p13_lin d_w10_l0p13_lin gate 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
vd_w10_l0p13_sat d_w10_l0p13_sat 0 1.2
xm_w10_l0p13_sat d_w10_l0p13_sat gate 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
vd_w10_l0p18_lin d_w10_l0p18_lin 0 0.05
xm_w10_l0p18_lin d_w10_l0p18_lin gate 0 0 sg13_lv_nmos w=10u l=0.18u ng=1 m=1
vd_w10_l0p18_sat d_w10_l0p18_sat 0 1.2
xm_w10_l0p18_sat d_w10_l0p18_sat gate 0 0 sg13_lv_nmos w=10u l=0.18u ng=1 m=1
vd_w10_l0p25_lin d_w10_l0p25_lin 0 0.05
xm_w10_l0p25_lin d_w10_l0p25_lin gate 0 0 sg13_lv_nmos w=10u l=0.25u ng=1 m=1
vd_w10_l0p25_sat d_w10_l0p25_sat 0 1.2
xm_w10_l0p25_sat d_w10_l0p25_sat gate 0 0 sg13_lv_nmos w=10u l=0.25u ng=1 m=1
vd_w10_l0p35_lin d_w10_l0p35_lin 0 0.05
xm_w10_l0p35_lin d_w10_l0p35_lin gate 0 0 sg13_lv_nmos w=10u l=0.35u ng=1 m=1
vd_w10_l0p35_sat d_w10_l0p35_sat 0 1.2
xm_w10_l0p35_sat d_w10_l0p35_sat gate 0 0 sg13_lv_nmos w=10u l=0.35u ng=1 m=1
vd_w10_l0p5_lin d_w10_l0p5_lin 0 0.05
xm_w10_l0p5_lin d_w10_l0p5_lin gate 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 m=1
vd_w10_l0p5_sat d_w10_l0p5_sat 0 1.2
xm_w10_l0p5_sat d_w10_l0p5_sat gate 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 m=1
vd_w10_l1_lin d_w10_l1_lin 0 0.05
xm_w10_l1_lin d_w10_l1_lin gate 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
vd_w10_l1_sat d_w10_l1_sat 0 1.2
xm_w10_l1_sat d_w10_l1_sat gate 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
vd_w10_l2_lin d_w10_l2_lin 0 0.05
xm_w10_l2_lin d_w10_l2_lin gate 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=1
vd_w10_l2_sat d_w10_l2_sat 0 1.2
xm_w10_l2_sat d_w10_l2_sat gate 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=1

.dc vgate 0 1.2 0.0005

.meas dc w1_l0p13_lin find v(gate) when i(vd_w1_l0p13_lin)=-7.692e-07
.meas dc w1_l0p13_sat find v(gate) when i(vd_w1_l0p13_sat)=-7.692e-07
.meas dc w1_l0p18_lin find v(gate) when i(vd_w1_l0p18_lin)=-5.556e-07
.meas dc w1_l0p18_sat find v(gate) when i(vd_w1_l0p18_sat)=-5.556e-07
.meas dc w1_l0p25_lin find v(gate) when i(vd_w1_l0p25_lin)=-4e-07
.meas dc w1_l0p25_sat find v(gate) when i(vd_w1_l0p25_sat)=-4e-07
.meas dc w1_l0p35_lin find v(gate) when i(vd_w1_l0p35_lin)=-2.857e-07
.meas dc w1_l0p35_sat find v(gate) when i(vd_w1_l0p35_sat)=-2.857e-07
.meas dc w1_l0p5_lin find v(gate) when i(vd_w1_l0p5_lin)=-2e-07
.meas dc w1_l0p5_sat find v(gate) when i(vd_w1_l0p5_sat)=-2e-07
.meas dc w1_l1_lin find v(gate) when i(vd_w1_l1_lin)=-1e-07
.meas dc w1_l1_sat find v(gate) when i(vd_w1_l1_sat)=-1e-07
.meas dc w1_l2_lin find v(gate) when i(vd_w1_l2_lin)=-5e-08
.meas dc w1_l2_sat find v(gate) when i(vd_w1_l2_sat)=-5e-08
.meas dc w10_l0p13_lin find v(gate) when i(vd_w10_l0p13_lin)=-7.692e-06
.meas dc w10_l0p13_sat find v(gate) when i(vd_w10_l0p13_sat)=-7.692e-06
.meas dc w10_l0p18_lin find v(gate) when i(vd_w10_l0p18_lin)=-5.556e-06
.meas dc w10_l0p18_sat find v(gate) when i(vd_w10_l0p18_sat)=-5.556e-06
.meas dc w10_l0p25_lin find v(gate) when i(vd_w10_l0p25_lin)=-4e-06
.meas dc w10_l0p25_sat find v(gate) when i(vd_w10_l0p25_sat)=-4e-06
.meas dc w10_l0p35_lin find v(gate) when i(vd_w10_l0p35_lin)=-2.857e-06
.meas dc w10_l0p35_sat find v(gate) when i(vd_w10_l0p35_sat)=-2.857e-06
.meas dc w10_l0p5_lin find v(gate) when i(vd_w10_l0p5_lin)=-2e-06
.meas dc w10_l0p5_sat find v(gate) when i(vd_w10_l0p5_sat)=-2e-06
.meas dc w10_l1_lin find v(gate) when i(vd_w10_l1_lin)=-1e-06
.meas dc w10_l1_sat find v(gate) when i(vd_w10_l1_sat)=-1e-06
.meas dc w10_l2_lin find v(gate) when i(vd_w10_l2_lin)=-5e-07
.meas dc w10_l2_sat find v(gate) when i(vd_w10_l2_sat)=-5e-07
.end
