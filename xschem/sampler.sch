v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=RAIL}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=TAP}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=XP}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=XN}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VCM}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VWELL}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=SAMPB}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=COMPB}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=BOT}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=EQ}
C {iopin.sym} -400 0 0 0 {name=p11 lab=AVDD}
C {iopin.sym} -400 30 0 0 {name=p12 lab=AVSS}
T {top-plate switches} 0 -420 0 0 0.3 0.3 {}
T {pmos passes 0.95 to 1.30 v with the gate at 0, wells and off gates at vwell
l=0.18u leaks a third of the minimum length at ff_hot, for the same on-resistance} 0 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=TAP}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=SAMPB}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=TOPP}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M2 l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=RAIL}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=COMPB}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=TOPP}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M3 l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=TAP}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=AVSS}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=TOPN}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=VWELL}
T {c_n stays on the tap through a copy of the sample switch held on, so both plates
follow the tap alike at the sampling instant and c_n never floats} 400 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -90 0 0 {name=l19 lab=TOPN}
T {sampling capacitors} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -90 0 0 {name=l17 lab=TOPP}
C {lab_pin.sym} 0 -30 0 0 {name=l18 lab=XP}
C {sg13g2_pr/cap_cmim.sym} 200 -60 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l20 lab=XN}
T {200 ff, alpha near 0.65 against the preamp input} 0 -110 0 0 0.2 0.2 {}
T {bottom-plate switches} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M5 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l21 lab=XP}
C {lab_pin.sym} -20 160 0 0 {name=l22 lab=BOT}
C {lab_pin.sym} 20 190 0 0 {name=l23 lab=VCM}
C {lab_pin.sym} 20 160 0 0 {name=l24 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=M6 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l25 lab=XN}
C {lab_pin.sym} 180 160 0 0 {name=l26 lab=BOT}
C {lab_pin.sym} 220 190 0 0 {name=l27 lab=VCM}
C {lab_pin.sym} 220 160 0 0 {name=l28 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M7 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l29 lab=XP}
C {lab_pin.sym} 380 160 0 0 {name=l30 lab=EQ}
C {lab_pin.sym} 420 190 0 0 {name=l31 lab=XN}
C {lab_pin.sym} 420 160 0 0 {name=l32 lab=AVSS}
T {l=0.5u: at 0.13u the switch is 27 kohm at ss_cold with vgs near 0.56 v, at 0.5u 2 kohm} 0 90 0 0 0.2 0.2 {}
