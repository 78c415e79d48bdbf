off current per um of sg13_lv_nmos and sg13_lv_pmos against length at w = 1 and 10 um (one finger), vgs = 0, vds = 1.32 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

vdrain drain 0 1.32
edrain_pmos drain_pmos 0 drain 0 -1
vd_nmos_w1_l0p13 drain d_nmos_w1_l0p13 0
xm_nmos_w1_l0p13 d_nmos_w1_l0p13 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vd_nmos_w1_l0p18 drain d_nmos_w1_l0p18 0
xm_nmos_w1_l0p18 d_nmos_w1_l0p18 0 0 0 sg13_lv_nmos w=1u l=0.18u ng=1 m=1
vd_nmos_w1_l0p25 drain d_nmos_w1_l0p25 0
xm_nmos_w1_l0p25 d_nmos_w1_l0p25 0 0 0 sg13_lv_nmos w=1u l=0.25u ng=1 m=1
vd_nmos_w1_l0p35 drain d_nmos_w1_l0p35 0
xm_nmos_w1_l0p35 d_nmos_w1_l0p35 0 0 0 sg13_lv_nmos w=1u l=0.35u ng=1 m=1
vd_nmos_w1_l0p5 drain d_nmos_w1_l0p5 0
xm_nmos_w1_l0p5 d_nmos_w1_l0p5 0 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
vd_nmos_w1_l1 drain d_nmos_w1_l1 0
xm_nmos_w1_l1 d_nmos_w1_l1 0 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
vd_nmos_w1_l2 drain d_nmos_w1_l2 0
xm_nmos_w1_l2 d_nmos_w1_l2 0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
vd_nmos_w10_l0p13 drain d_nmos_w10_l0p13 0
xm_nmos_w10_l0p13 d_nmos_w10_l0p13 0 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
vd_nmos_w10_l0p18 drain d_nmos_w10_l0p18 0
xm_nmos_w10_l0p18 d_nmos_w10_l0p18 0 0 0 sg13_lv_nmos w=10u l=0.18u ng=1 m=1
vd_nmos_w10_l0p25 drain d_nmos_w10_l0p25 0
xm_nmos_w10_l0p25 d_nmos_w10_l0p25 0 0 0 sg13_lv_nmos w=10u l=0.25u ng=1 m=1
vd_nmos_w10_l0p35 drain d_nmos_w10_l0p35 0
xm_nmos_w10_l0p35 d_nmos_w10_l0p35 0 0 0 sg13_lv_nmos w=10u l=0.35u ng=1 m=1
vd_nmos_w10_l0p5 drain d_nmos_w10_l0p5 0
xm_nmos_w10_l0p5 d_nmos_w10_l0p5 0 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 m=1
vd_nmos_w10_l1 drain d_nmos_w10_l1 0
xm_nmos_w10_l1 d_nmos_w10_l1 0 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
vd_nmos_w10_l2 drain d_nmos_w10_l2 0
xm_nmos_w10_l2 d_nmos_w10_l2 0 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=1
vd_pmos_w1_l0p13 drain_pmos d_pmos_w1_l0p13 0
xm_pmos_w1_l0p13 d_pmos_w1_l0p13 0 0 0 sg13_lv_pmos w=1u l=0.13u ng=1 m=1
vd_pmos_w1_l0p18 drain_pmos d_pmos_w1_l0p18 0
xm_pmos_w1_l0p18 d_pmos_w1_l0p18 0 0 0 sg13_lv_pmos w=1u l=0.18u ng=1 m=1
vd_pmos_w1_l0p25 drain_pmos d_pmos_w1_l0p25 0
xm_pmos_w1_l0p25 d_pmos_w1_l0p25 0 0 0 sg13_lv_pmos w=1u l=0.25u ng=1 m=1
vd_pmos_w1_l0p35 drain_pmos d_pmos_w1_l0p35 0
xm_pmos_w1_l0p35 d_pmos_w1_l0p35 0 0 0 sg13_lv_pmos w=1u l=0.35u ng=1 m=1
vd_pmos_w1_l0p5 drain_pmos d_pmos_w1_l0p5 0
xm_pmos_w1_l0p5 d_pmos_w1_l0p5 0 0 0 sg13_lv_pmos w=1u l=0.5u ng=1 m=1
vd_pmos_w1_l1 drain_pmos d_pmos_w1_l1 0
xm_pmos_w1_l1 d_pmos_w1_l1 0 0 0 sg13_lv_pmos w=1u l=1u ng=1 m=1
vd_pmos_w1_l2 drain_pmos d_pmos_w1_l2 0
xm_pmos_w1_l2 d_pmos_w1_l2 0 0 0 sg13_lv_pmos w=1u l=2u ng=1 m=1
vd_pmos_w10_l0p13 drain_pmos d_pmos_w10_l0p13 0
xm_pmos_w10_l0p13 d_pmos_w10_l0p13 0 0 0 sg13_lv_pmos w=10u l=0.13u ng=1 m=1
vd_pmos_w10_l0p18 drain_pmos d_pmos_w10_l0p18 0
xm_pmos_w10_l0p18 d_pmos_w10_l0p18 0 0 0 sg13_lv_pmos w=10u l=0.18u ng=1 m=1
vd_pmos_w10_l0p25 drain_pmos d_pmos_w10_l0p25 0
xm_pmos_w10_l0p25 d_pmos_w10_l0p25 0 0 0 sg13_lv_pmos w=10u l=0.25u ng=1 m=1
vd_pmos_w10_l0p35 drain_pmos d_pmos_w10_l0p35 0
xm_pmos_w10_l0p35 d_pmos_w10_l0p35 0 0 0 sg13_lv_pmos w=10u l=0.35u ng=1 m=1
vd_pmos_w10_l0p5 drain_pmos d_pmos_w10_l0p5 0
xm_pmos_w10_l0p5 d_pmos_w10_l0p5 0 0 0 sg13_lv_pmos w=10u l=0.5u ng=1 m=1
vd_pmos_w10_l1 drain_pmos d_pmos_w10_l1 0
xm_pmos_w10_l1 d_pmos_w10_l1 0 0 0 sg13_lv_pmos w=10u l=1u ng=1 m=1
vd_pmos_w10_l2 drain_pmos d_pmos_w10_l2 0
xm_pmos_w10_l2 d_pmos_w10_l2 0 0 0 sg13_lv_pmos w=10u l=2u ng=1 m=1

.dc vdrain 1.31 1.33 0.01

.meas dc nmos_w1_l0p13 find i(vd_nmos_w1_l0p13) at=1.32
.meas dc nmos_w1_l0p18 find i(vd_nmos_w1_l0p18) at=1.32
.meas dc nmos_w1_l0p25 find i(vd_nmos_w1_l0p25) at=1.32
.meas dc nmos_w1_l0p35 find i(vd_nmos_w1_l0p35) at=1.32
.meas dc nmos_w1_l0p5 find i(vd_nmos_w1_l0p5) at=1.32
.meas dc nmos_w1_l1 find i(vd_nmos_w1_l1) at=1.32
.meas dc nmos_w1_l2 find i(vd_nmos_w1_l2) at=1.32
.meas dc nmos_w10_l0p13 find i(vd_nmos_w10_l0p13) at=1.32
.meas dc nmos_w10_l0p18 find i(vd_nmos_w10_l0p18) at=1.32
.meas dc nmos_w10_l0p25 find i(vd_nmos_w10_l0p25) at=1.32
.meas dc nmos_w10_l0p35 find i(vd_nmos_w10_l0p35) at=1.32
.meas dc nmos_w10_l0p5 find i(vd_nmos_w10_l0p5) at=1.32
.meas dc nmos_w10_l1 find i(vd_nmos_w10_l1) at=1.32
.meas dc nmos_w10_l2 find i(vd_nmos_w10_l2) at=1.32
.meas dc pmos_w1_l0p13 find i(vd_pmos_w1_l0p13) at=1.32
.meas dc pmos_w1_l0p18 find i(vd_pmos_w1_l0p18) at=1.32
.meas dc pmos_w1_l0p25 find i(vd_pmos_w1_l0p25) at=1.32
.meas dc pmos_w1_l0p35 find i(vd_pmos_w1_l0p35) at=1.32
.meas dc pmos_w1_l0p5 find i(vd_pmos_w1_l0p5) at=1.32
.meas dc pmos_w1_l1 find i(vd_pmos_w1_l1) at=1.32
.meas dc pmos_w1_l2 find i(vd_pmos_w1_l2) at=1.32
.meas dc pmos_w10_l0p13 find i(vd_pmos_w10_l0p13) at=1.32
.meas dc pmos_w10_l0p18 find i(vd_pmos_w10_l0p18) at=1.32
.meas dc pmos_w10_l0p25 find i(vd_pmos_w10_l0p25) at=1.32
.meas dc pmos_w10_l0p35 find i(vd_pmos_w10_l0p35) at=1.32
.meas dc pmos_w10_l0p5 find i(vd_pmos_w10_l0p5) at=1.32
.meas dc pmos_w10_l1 find i(vd_pmos_w10_l1) at=1.32
.meas dc pmos_w10_l2 find i(vd_pmos_w10_l2) at=1.32
.end
