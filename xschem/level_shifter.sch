v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -600 -370 0 0 {name=p2 lab=OUT}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VWELL}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=AVDD}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=AVSS}
T {input inverter} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=INB}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=AVSS}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=AVDD}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=INB}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=AVDD}
T {cross-coupled shifter} 0 -100 0 0 0.3 0.3 {}
T {pull-downs 1.5x the pmos width, enough for vwell up to 0.25 v above avdd} 0 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=OUTB}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=AVSS}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=SHIFT}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=AVSS}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=VWELL}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=SHIFT}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=OUTB}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=VWELL}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=OUTB}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=SHIFT}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VWELL}
T {keepers} 0 200 0 0 0.3 0.3 {}
T {on only while avdd is absent, so the line stays at vwell and every top-plate switch stays off} 0 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=VWELL}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=AVDD}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=OUTB}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l29 lab=SHIFT}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=OUTB}
C {lab_pin.sym} 220 330 0 0 {name=l31 lab=AVSS}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=AVSS}
T {line driver} 0 500 0 0 0.3 0.3 {}
T {taper of three into 160 ff of phase line. the falling edge, which turns a switch on, is three stages from IN} 0 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=DRIVE}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=OUTB}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=AVSS}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l37 lab=VWELL}
C {lab_pin.sym} 180 600 0 0 {name=l38 lab=OUTB}
C {lab_pin.sym} 220 630 0 0 {name=l39 lab=DRIVE}
C {lab_pin.sym} 220 600 0 0 {name=l40 lab=VWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M11 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=DRIVE}
C {lab_pin.sym} 420 630 0 0 {name=l43 lab=AVSS}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M12 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=VWELL}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=DRIVE}
C {lab_pin.sym} 620 630 0 0 {name=l47 lab=OUT}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=VWELL}
