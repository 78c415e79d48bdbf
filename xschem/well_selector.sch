v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=VRAIL}
C {iopin.sym} -600 -740 0 0 {name=p3 lab=VREF}
C {ipin.sym} -600 -710 0 0 {name=p4 lab=EN}
C {iopin.sym} -600 -680 0 0 {name=p5 lab=VWELL}
C {iopin.sym} -600 -650 0 0 {name=p6 lab=AVSS}
T {maximum of three supplies} 0 -800 0 0 0.3 0.3 {}
T {each supply reaches the well only through two pmos gated by the other two, so no supply feeds another.} 0 -770 0 0 0.2 0.2 {}
T {10 um, so that the pairs carry the sleep leakage in subthreshold when supplies sit within a threshold} 0 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -640 0 0 {name=l2 lab=VRAIL}
C {lab_pin.sym} 20 -610 0 0 {name=l3 lab=NA}
C {lab_pin.sym} 20 -640 0 0 {name=l4 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -640 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -670 0 0 {name=l5 lab=NA}
C {lab_pin.sym} 180 -640 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 220 -610 0 0 {name=l7 lab=VWELL}
C {lab_pin.sym} 220 -640 0 0 {name=l8 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -640 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -670 0 0 {name=l9 lab=VRAIL}
C {lab_pin.sym} 380 -640 0 0 {name=l10 lab=AVDD}
C {lab_pin.sym} 420 -610 0 0 {name=l11 lab=NR}
C {lab_pin.sym} 420 -640 0 0 {name=l12 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -640 0 0 {name=M4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -670 0 0 {name=l13 lab=NR}
C {lab_pin.sym} 580 -640 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 620 -610 0 0 {name=l15 lab=VWELL}
C {lab_pin.sym} 620 -640 0 0 {name=l16 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -640 0 0 {name=M5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -670 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} 780 -640 0 0 {name=l18 lab=AVDD}
C {lab_pin.sym} 820 -610 0 0 {name=l19 lab=NF}
C {lab_pin.sym} 820 -640 0 0 {name=l20 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -640 0 0 {name=M6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -670 0 0 {name=l21 lab=NF}
C {lab_pin.sym} 980 -640 0 0 {name=l22 lab=G6}
C {lab_pin.sym} 1020 -610 0 0 {name=l23 lab=VWELL}
C {lab_pin.sym} 1020 -640 0 0 {name=l24 lab=VWELL}
T {reference gate lowered while avdd is absent} 0 -420 0 0 0.3 0.3 {}
T {XM6 sees the rail less a pmos threshold, so vref holds the well when the rail is} 0 -390 0 0 0.2 0.2 {}
T {less than a threshold above it; a 1 ua sink, on only while avdd is absent} 0 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=M7 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=l25 lab=VWELL}
C {lab_pin.sym} -20 -260 0 0 {name=l26 lab=AVDD}
C {lab_pin.sym} 20 -230 0 0 {name=l27 lab=KEEP}
C {lab_pin.sym} 20 -260 0 0 {name=l28 lab=VWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -260 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 0 {name=l29 lab=KEEP}
C {lab_pin.sym} 180 -260 0 0 {name=l30 lab=AVDD}
C {lab_pin.sym} 220 -230 0 0 {name=l31 lab=AVSS}
C {lab_pin.sym} 220 -260 0 0 {name=l32 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -290 0 0 {name=l33 lab=VRAIL}
C {lab_pin.sym} 380 -260 0 0 {name=l34 lab=G6}
C {lab_pin.sym} 420 -230 0 0 {name=l35 lab=G6}
C {lab_pin.sym} 420 -260 0 0 {name=l36 lab=VWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -260 0 0 {name=M10 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -290 0 0 {name=l37 lab=G6}
C {lab_pin.sym} 580 -260 0 0 {name=l38 lab=KEEP}
C {lab_pin.sym} 620 -230 0 0 {name=l39 lab=AVSS}
C {lab_pin.sym} 620 -260 0 0 {name=l40 lab=AVSS}
T {0.15/20 um} 580 -210 0 0 0.2 0.2 {}
T {avdd switch} 0 -40 0 0 0.3 0.3 {}
T {on while enabled: the line drivers draw about 0.2 ma from vwell, which the pairs cannot carry} 0 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l41 lab=GA}
C {lab_pin.sym} -20 90 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 20 120 0 0 {name=l43 lab=AVSS}
C {lab_pin.sym} 20 90 0 0 {name=l44 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 90 0 0 {name=M12 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 60 0 0 {name=l45 lab=VWELL}
C {lab_pin.sym} 180 90 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 220 120 0 0 {name=l47 lab=GA}
C {lab_pin.sym} 220 90 0 0 {name=l48 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 90 0 0 {name=M13 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 60 0 0 {name=l49 lab=AVDD}
C {lab_pin.sym} 380 90 0 0 {name=l50 lab=GA}
C {lab_pin.sym} 420 120 0 0 {name=l51 lab=VWELL}
C {lab_pin.sym} 420 90 0 0 {name=l52 lab=VWELL}
T {decoupling} 0 310 0 0 0.3 0.3 {}
T {9.4 pf holds the dip from the line edges} 0 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=C1 model=cap_cmim w=56e-6 l=56e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l53 lab=VWELL}
C {lab_pin.sym} 0 470 0 0 {name=l54 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 200 440 0 0 {name=C2 model=cap_cmim w=56e-6 l=56e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 410 0 0 {name=l55 lab=VWELL}
C {lab_pin.sym} 200 470 0 0 {name=l56 lab=AVSS}
