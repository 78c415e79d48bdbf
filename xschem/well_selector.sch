v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VRAIL}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VREF}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VWELL}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=AVSS}
T {avdd present} 0 -400 0 0 0.3 0.3 {}
T {minimum size, the gate reads low whenever avdd is up} 0 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=GATE}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=AVDD}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=AVSS}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=VWELL}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=AVDD}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=GATE}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=VWELL}
T {avdd switch} 0 -100 0 0 0.3 0.3 {}
T {carries the line drivers' 80 uA average, on whenever avdd is up} 0 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=AVDD}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=GATE}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=VWELL}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VWELL}
T {rail and reference switches} 0 200 0 0 0.3 0.3 {}
T {each conducts only when its supply exceeds both others by a threshold, so no supply feeds another} 0 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=VRAIL}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=AVDD}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=RAILMID}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=RAILMID}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=VREF}
C {lab_pin.sym} 220 330 0 0 {name=l19 lab=VWELL}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=VREF}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=AVDD}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=REFMID}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=REFMID}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=VRAIL}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=VWELL}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=VWELL}
T {decoupling} 0 500 0 0 0.3 0.3 {}
T {9.4 pf keeps the dent from the 160 ff line edges near 40 mv} 0 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 model=cap_cmim w=56e-6 l=56e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l29 lab=VWELL}
C {lab_pin.sym} 0 630 0 0 {name=l30 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C2 model=cap_cmim w=56e-6 l=56e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l31 lab=VWELL}
C {lab_pin.sym} 200 630 0 0 {name=l32 lab=AVSS}
