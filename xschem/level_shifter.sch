v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=IN}
C {opin.sym} -600 -770 0 0 {name=p2 lab=OUT}
C {iopin.sym} -600 -740 0 0 {name=p3 lab=VWELL}
C {iopin.sym} -600 -710 0 0 {name=p4 lab=AVDD}
C {iopin.sym} -600 -680 0 0 {name=p5 lab=AVSS}
T {input inverter} 0 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l1 lab=INB}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -670 0 0 {name=l3 lab=AVSS}
C {lab_pin.sym} 20 -700 0 0 {name=l4 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 0 {name=l5 lab=AVDD}
C {lab_pin.sym} 180 -700 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 220 -670 0 0 {name=l7 lab=INB}
C {lab_pin.sym} 220 -700 0 0 {name=l8 lab=AVDD}
T {cross-coupled shifter} 0 -480 0 0 0.3 0.3 {}
T {pull-downs twice the pmos width, enough for vwell up to 0.25 v above avdd} 0 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l9 lab=OUTB}
C {lab_pin.sym} -20 -350 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 -320 0 0 {name=l11 lab=AVSS}
C {lab_pin.sym} 20 -350 0 0 {name=l12 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -350 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -380 0 0 {name=l13 lab=SHIFT}
C {lab_pin.sym} 180 -350 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 220 -320 0 0 {name=l15 lab=AVSS}
C {lab_pin.sym} 220 -350 0 0 {name=l16 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 0 {name=l17 lab=VWELL}
C {lab_pin.sym} 380 -350 0 0 {name=l18 lab=SHIFT}
C {lab_pin.sym} 420 -320 0 0 {name=l19 lab=OUTB}
C {lab_pin.sym} 420 -350 0 0 {name=l20 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -350 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 0 {name=l21 lab=VWELL}
C {lab_pin.sym} 580 -350 0 0 {name=l22 lab=OUTB}
C {lab_pin.sym} 620 -320 0 0 {name=l23 lab=SHIFT}
C {lab_pin.sym} 620 -350 0 0 {name=l24 lab=VWELL}
T {keepers} 0 -130 0 0 0.3 0.3 {}
T {on only while avdd is absent: SHIFT at vwell and PG low, so OUT stays at vwell} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l25 lab=VWELL}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=AVDD}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=SHIFT}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=VWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l29 lab=OUTB}
C {lab_pin.sym} 180 0 0 0 {name=l30 lab=SHIFT}
C {lab_pin.sym} 220 30 0 0 {name=l31 lab=AVSS}
C {lab_pin.sym} 220 0 0 0 {name=l32 lab=AVSS}
T {output pmos gate} 0 220 0 0 0.3 0.3 {}
T {IN pulls PG either way in one gate, the latch then takes it to vwell or holds it low.} 0 250 0 0 0.2 0.2 {}
T {XM12 takes its source from avdd, so it cannot pull PG up while avdd is absent} 0 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l33 lab=VWELL}
C {lab_pin.sym} -20 380 0 0 {name=l34 lab=SHIFT}
C {lab_pin.sym} 20 410 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 20 380 0 0 {name=l36 lab=VWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l37 lab=PG}
C {lab_pin.sym} 180 380 0 0 {name=l38 lab=SHIFT}
C {lab_pin.sym} 220 410 0 0 {name=l39 lab=AVSS}
C {lab_pin.sym} 220 380 0 0 {name=l40 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l41 lab=PG}
C {lab_pin.sym} 380 380 0 0 {name=l42 lab=IN}
C {lab_pin.sym} 420 410 0 0 {name=l43 lab=AVSS}
C {lab_pin.sym} 420 380 0 0 {name=l44 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 380 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l45 lab=AVDD}
C {lab_pin.sym} 580 380 0 0 {name=l46 lab=IN}
C {lab_pin.sym} 620 410 0 0 {name=l47 lab=PG}
C {lab_pin.sym} 620 380 0 0 {name=l48 lab=VWELL}
T {line driver} 0 600 0 0 0.3 0.3 {}
T {6 and 12 um into up to 220 ff, each edge two gates from IN} 0 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 730 0 0 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 700 0 0 {name=l49 lab=OUT}
C {lab_pin.sym} -20 730 0 0 {name=l50 lab=INB}
C {lab_pin.sym} 20 760 0 0 {name=l51 lab=AVSS}
C {lab_pin.sym} 20 730 0 0 {name=l52 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 730 0 0 {name=M14 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 700 0 0 {name=l53 lab=VWELL}
C {lab_pin.sym} 180 730 0 0 {name=l54 lab=PG}
C {lab_pin.sym} 220 760 0 0 {name=l55 lab=OUT}
C {lab_pin.sym} 220 730 0 0 {name=l56 lab=VWELL}
