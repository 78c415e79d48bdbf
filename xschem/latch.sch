v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=STROBE}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -180 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=AVSS}
T {regenerative core} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=XB}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=XA}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=AVDD}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=XA}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=XB}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=AVDD}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=STROBE}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=XA}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l13 lab=AVDD}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=STROBE}
C {lab_pin.sym} 620 -270 0 0 {name=l15 lab=XB}
C {lab_pin.sym} 620 -300 0 0 {name=l16 lab=AVDD}
T {precharge only, dp and dn follow through m3 and m4} 400 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l17 lab=XA}
C {lab_pin.sym} -20 -150 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 20 -120 0 0 {name=l19 lab=DP}
C {lab_pin.sym} 20 -150 0 0 {name=l20 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l21 lab=XB}
C {lab_pin.sym} 180 -150 0 0 {name=l22 lab=XA}
C {lab_pin.sym} 220 -120 0 0 {name=l23 lab=DN}
C {lab_pin.sym} 220 -150 0 0 {name=l24 lab=AVSS}
T {twice the pmos width, their mismatch dominated the offset} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.35u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l25 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.35u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l29 lab=DN}
C {lab_pin.sym} 180 0 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 220 30 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l32 lab=AVSS}
T {l=0.35u for lower vth at the 0.54 v input common mode of ss_cold} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=M0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=l33 lab=TAIL}
C {lab_pin.sym} 80 150 0 0 {name=l34 lab=STROBE}
C {lab_pin.sym} 120 180 0 0 {name=l35 lab=AVSS}
C {lab_pin.sym} 120 150 0 0 {name=l36 lab=AVSS}
T {minimum length, it is the sleep device of the core} 160 120 0 0 0.2 0.2 {}
T {buffers} 900 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M12 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l37 lab=AVDD}
C {lab_pin.sym} 880 -300 0 0 {name=l38 lab=XA}
C {lab_pin.sym} 920 -270 0 0 {name=l39 lab=NA}
C {lab_pin.sym} 920 -300 0 0 {name=l40 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l41 lab=NA}
C {lab_pin.sym} 880 -150 0 0 {name=l42 lab=XA}
C {lab_pin.sym} 920 -120 0 0 {name=l43 lab=AVSS}
C {lab_pin.sym} 920 -150 0 0 {name=l44 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=M14 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l45 lab=AVDD}
C {lab_pin.sym} 1080 -300 0 0 {name=l46 lab=XB}
C {lab_pin.sym} 1120 -270 0 0 {name=l47 lab=NB}
C {lab_pin.sym} 1120 -300 0 0 {name=l48 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -150 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 0 {name=l49 lab=NB}
C {lab_pin.sym} 1080 -150 0 0 {name=l50 lab=XB}
C {lab_pin.sym} 1120 -120 0 0 {name=l51 lab=AVSS}
C {lab_pin.sym} 1120 -150 0 0 {name=l52 lab=AVSS}
T {pmos off in sleep, l=0.18u leaks a third of minimum length} 900 -390 0 0 0.2 0.2 {}
T {set side gated by en, so sleep never sets out} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l53 lab=AVDD}
C {lab_pin.sym} 880 0 0 0 {name=l54 lab=NA}
C {lab_pin.sym} 920 30 0 0 {name=l55 lab=SB}
C {lab_pin.sym} 920 0 0 0 {name=l56 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l57 lab=AVDD}
C {lab_pin.sym} 1080 0 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 1120 30 0 0 {name=l59 lab=SB}
C {lab_pin.sym} 1120 0 0 0 {name=l60 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l61 lab=SB}
C {lab_pin.sym} 880 150 0 0 {name=l62 lab=NA}
C {lab_pin.sym} 920 180 0 0 {name=l63 lab=S1}
C {lab_pin.sym} 920 150 0 0 {name=l64 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 270 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 240 0 0 {name=l65 lab=S1}
C {lab_pin.sym} 880 270 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 920 300 0 0 {name=l67 lab=AVSS}
C {lab_pin.sym} 920 270 0 0 {name=l68 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l69 lab=AVDD}
C {lab_pin.sym} 1280 0 0 0 {name=l70 lab=NB}
C {lab_pin.sym} 1320 30 0 0 {name=l71 lab=RB}
C {lab_pin.sym} 1320 0 0 0 {name=l72 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=l73 lab=RB}
C {lab_pin.sym} 1280 150 0 0 {name=l74 lab=NB}
C {lab_pin.sym} 1320 180 0 0 {name=l75 lab=AVSS}
C {lab_pin.sym} 1320 150 0 0 {name=l76 lab=AVSS}
T {nand sr latch} 1600 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M23 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l77 lab=AVDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 1620 -270 0 0 {name=l79 lab=OUT}
C {lab_pin.sym} 1620 -300 0 0 {name=l80 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M24 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l81 lab=AVDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 1820 -270 0 0 {name=l83 lab=OUT}
C {lab_pin.sym} 1820 -300 0 0 {name=l84 lab=AVDD}
T {drives 20 ff, l=0.18u for sleep leakage} 1600 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -150 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 0 {name=l85 lab=OUT}
C {lab_pin.sym} 1580 -150 0 0 {name=l86 lab=SB}
C {lab_pin.sym} 1620 -120 0 0 {name=l87 lab=Q1}
C {lab_pin.sym} 1620 -150 0 0 {name=l88 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -30 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -60 0 0 {name=l89 lab=Q1}
C {lab_pin.sym} 1580 -30 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 1620 0 0 0 {name=l91 lab=AVSS}
C {lab_pin.sym} 1620 -30 0 0 {name=l92 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l93 lab=AVDD}
C {lab_pin.sym} 1980 -300 0 0 {name=l94 lab=RB}
C {lab_pin.sym} 2020 -270 0 0 {name=l95 lab=QB}
C {lab_pin.sym} 2020 -300 0 0 {name=l96 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l97 lab=AVDD}
C {lab_pin.sym} 2180 -300 0 0 {name=l98 lab=OUT}
C {lab_pin.sym} 2220 -270 0 0 {name=l99 lab=QB}
C {lab_pin.sym} 2220 -300 0 0 {name=l100 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l101 lab=AVDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 2420 -270 0 0 {name=l103 lab=QB}
C {lab_pin.sym} 2420 -300 0 0 {name=l104 lab=AVDD}
T {en low holds qb high and out low} 2000 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -150 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 0 {name=l105 lab=QB}
C {lab_pin.sym} 1980 -150 0 0 {name=l106 lab=RB}
C {lab_pin.sym} 2020 -120 0 0 {name=l107 lab=R1}
C {lab_pin.sym} 2020 -150 0 0 {name=l108 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -30 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -60 0 0 {name=l109 lab=R1}
C {lab_pin.sym} 1980 -30 0 0 {name=l110 lab=OUT}
C {lab_pin.sym} 2020 0 0 0 {name=l111 lab=R2}
C {lab_pin.sym} 2020 -30 0 0 {name=l112 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 90 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 60 0 0 {name=l113 lab=R2}
C {lab_pin.sym} 1980 90 0 0 {name=l114 lab=EN}
C {lab_pin.sym} 2020 120 0 0 {name=l115 lab=AVSS}
C {lab_pin.sym} 2020 90 0 0 {name=l116 lab=AVSS}
