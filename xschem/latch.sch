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
T {strobe inverse} 0 -420 0 0 0.3 0.3 {}
T {made in the cell, the second stage opens one gate delay after the first} 0 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l1 lab=STB}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=STROBE}
C {lab_pin.sym} 20 -220 0 0 {name=l3 lab=AVSS}
C {lab_pin.sym} 20 -250 0 0 {name=l4 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l5 lab=AVDD}
C {lab_pin.sym} 180 -250 0 0 {name=l6 lab=STROBE}
C {lab_pin.sym} 220 -220 0 0 {name=l7 lab=STB}
C {lab_pin.sym} 220 -250 0 0 {name=l8 lab=AVDD}
T {first stage} 600 -420 0 0 0.3 0.3 {}
T {narrow tail starves the pair and raises its gm/id, which sets the gain before m14 and m15 release} 600 -390 0 0 0.2 0.2 {}
T {l=0.35u for low vth at the 0.54 v input common mode of ss_cold, 1.4 um2 each for offset} 600 220 0 0 0.2 0.2 {}
T {four fingers keep the junctions on dp and dn small} 600 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 580 -250 0 0 {name=l10 lab=STROBE}
C {lab_pin.sym} 620 -220 0 0 {name=l11 lab=AVSS}
C {lab_pin.sym} 620 -250 0 0 {name=l12 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=M4 l=0.35u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l13 lab=DP}
C {lab_pin.sym} 780 -250 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 820 -220 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 820 -250 0 0 {name=l16 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=M5 l=0.35u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l17 lab=DN}
C {lab_pin.sym} 980 -250 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 1020 -220 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 1020 -250 0 0 {name=l20 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=M6 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l21 lab=AVDD}
C {lab_pin.sym} 1180 -250 0 0 {name=l22 lab=STROBE}
C {lab_pin.sym} 1220 -220 0 0 {name=l23 lab=DP}
C {lab_pin.sym} 1220 -250 0 0 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=AVDD}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=STROBE}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=DN}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=AVDD}
T {second stage} 1600 -420 0 0 0.3 0.3 {}
T {a strobe switch per side, with one shared source the pmos pair mismatch was the largest offset term} 1600 -390 0 0 0.2 0.2 {}
T {nmos pair at l=0.35u for low vth at 1.08 v} 1600 220 0 0 0.2 0.2 {}
T {m14 and m15 hold op and on low until dp and dn fall} 1600 250 0 0 0.2 0.2 {}
T {m8 to m11 are sized for the drawn wiring, about 5 ff on op and on and 2 ff on xp and xn} 1600 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -250 0 0 {name=M8 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l29 lab=AVDD}
C {lab_pin.sym} 1580 -250 0 0 {name=l30 lab=STB}
C {lab_pin.sym} 1620 -220 0 0 {name=l31 lab=XP}
C {lab_pin.sym} 1620 -250 0 0 {name=l32 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=M9 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 0 {name=l33 lab=AVDD}
C {lab_pin.sym} 1780 -250 0 0 {name=l34 lab=STB}
C {lab_pin.sym} 1820 -220 0 0 {name=l35 lab=XN}
C {lab_pin.sym} 1820 -250 0 0 {name=l36 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -250 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 0 {name=l37 lab=XP}
C {lab_pin.sym} 1980 -250 0 0 {name=l38 lab=ON}
C {lab_pin.sym} 2020 -220 0 0 {name=l39 lab=OP}
C {lab_pin.sym} 2020 -250 0 0 {name=l40 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -250 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 0 {name=l41 lab=XN}
C {lab_pin.sym} 2180 -250 0 0 {name=l42 lab=OP}
C {lab_pin.sym} 2220 -220 0 0 {name=l43 lab=ON}
C {lab_pin.sym} 2220 -250 0 0 {name=l44 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M12 l=0.35u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l45 lab=OP}
C {lab_pin.sym} 1580 0 0 0 {name=l46 lab=ON}
C {lab_pin.sym} 1620 30 0 0 {name=l47 lab=AVSS}
C {lab_pin.sym} 1620 0 0 0 {name=l48 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M13 l=0.35u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l49 lab=ON}
C {lab_pin.sym} 1780 0 0 0 {name=l50 lab=OP}
C {lab_pin.sym} 1820 30 0 0 {name=l51 lab=AVSS}
C {lab_pin.sym} 1820 0 0 0 {name=l52 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M14 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l53 lab=OP}
C {lab_pin.sym} 1980 0 0 0 {name=l54 lab=DP}
C {lab_pin.sym} 2020 30 0 0 {name=l55 lab=AVSS}
C {lab_pin.sym} 2020 0 0 0 {name=l56 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M15 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l57 lab=ON}
C {lab_pin.sym} 2180 0 0 0 {name=l58 lab=DN}
C {lab_pin.sym} 2220 30 0 0 {name=l59 lab=AVSS}
C {lab_pin.sym} 2220 0 0 0 {name=l60 lab=AVSS}
T {set and reset gates} 2600 -420 0 0 0.3 0.3 {}
T {op and on idle low, one inversion gives the idle-high sb and rb of the latch} 2600 -390 0 0 0.2 0.2 {}
T {equal loads on op and on to keep the systematic offset small} 2600 220 0 0 0.2 0.2 {}
T {0.8 um nmos pull sb and rb down through the drawn wiring, 0.22 um pmos only restore them} 2600 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -250 0 0 {name=M16 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -280 0 0 {name=l61 lab=AVDD}
C {lab_pin.sym} 2580 -250 0 0 {name=l62 lab=OP}
C {lab_pin.sym} 2620 -220 0 0 {name=l63 lab=SB}
C {lab_pin.sym} 2620 -250 0 0 {name=l64 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -250 0 0 {name=M17 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -280 0 0 {name=l65 lab=AVDD}
C {lab_pin.sym} 2780 -250 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 2820 -220 0 0 {name=l67 lab=SB}
C {lab_pin.sym} 2820 -250 0 0 {name=l68 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -250 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -280 0 0 {name=l69 lab=SB}
C {lab_pin.sym} 2980 -250 0 0 {name=l70 lab=OP}
C {lab_pin.sym} 3020 -220 0 0 {name=l71 lab=S1}
C {lab_pin.sym} 3020 -250 0 0 {name=l72 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -250 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -280 0 0 {name=l73 lab=S1}
C {lab_pin.sym} 3180 -250 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 3220 -220 0 0 {name=l75 lab=AVSS}
C {lab_pin.sym} 3220 -250 0 0 {name=l76 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M20 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l77 lab=AVDD}
C {lab_pin.sym} 2580 0 0 0 {name=l78 lab=ON}
C {lab_pin.sym} 2620 30 0 0 {name=l79 lab=RB}
C {lab_pin.sym} 2620 0 0 0 {name=l80 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M21 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l81 lab=AVDD}
C {lab_pin.sym} 2780 0 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 2820 30 0 0 {name=l83 lab=RB}
C {lab_pin.sym} 2820 0 0 0 {name=l84 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l85 lab=RB}
C {lab_pin.sym} 2980 0 0 0 {name=l86 lab=ON}
C {lab_pin.sym} 3020 30 0 0 {name=l87 lab=R1}
C {lab_pin.sym} 3020 0 0 0 {name=l88 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M23 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l89 lab=R1}
C {lab_pin.sym} 3180 0 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 3220 30 0 0 {name=l91 lab=AVSS}
C {lab_pin.sym} 3220 0 0 0 {name=l92 lab=AVSS}
T {output latch} 3600 -420 0 0 0.3 0.3 {}
T {on resets out in one gate, op sets it through sb in two} 3600 -390 0 0 0.2 0.2 {}
T {m24 and m26 drive 20 ff and the drawn out and qb lines, about 7 ff each} 3600 470 0 0 0.2 0.2 {}
T {minimum keepers, en low holds qb high and out low} 3600 500 0 0 0.2 0.2 {}
T {m34 opens the nmos keeper in sleep, so m33 resets qb without a fight at any corner} 3600 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -250 0 0 {name=M24 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -280 0 0 {name=l93 lab=AVDD}
C {lab_pin.sym} 3580 -250 0 0 {name=l94 lab=SB}
C {lab_pin.sym} 3620 -220 0 0 {name=l95 lab=OUT}
C {lab_pin.sym} 3620 -250 0 0 {name=l96 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -250 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -280 0 0 {name=l97 lab=OUT}
C {lab_pin.sym} 3780 -250 0 0 {name=l98 lab=ON}
C {lab_pin.sym} 3820 -220 0 0 {name=l99 lab=AVSS}
C {lab_pin.sym} 3820 -250 0 0 {name=l100 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -250 0 0 {name=M26 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -280 0 0 {name=l101 lab=AVDD}
C {lab_pin.sym} 3980 -250 0 0 {name=l102 lab=RB}
C {lab_pin.sym} 4020 -220 0 0 {name=l103 lab=QB}
C {lab_pin.sym} 4020 -250 0 0 {name=l104 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -250 0 0 {name=M27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -280 0 0 {name=l105 lab=QB}
C {lab_pin.sym} 4180 -250 0 0 {name=l106 lab=OP}
C {lab_pin.sym} 4220 -220 0 0 {name=l107 lab=Q1}
C {lab_pin.sym} 4220 -250 0 0 {name=l108 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=M28 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l109 lab=Q1}
C {lab_pin.sym} 3580 0 0 0 {name=l110 lab=EN}
C {lab_pin.sym} 3620 30 0 0 {name=l111 lab=AVSS}
C {lab_pin.sym} 3620 0 0 0 {name=l112 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 0 {name=l113 lab=AVDD}
C {lab_pin.sym} 3780 0 0 0 {name=l114 lab=QB}
C {lab_pin.sym} 3820 30 0 0 {name=l115 lab=OUT}
C {lab_pin.sym} 3820 0 0 0 {name=l116 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l117 lab=OUT}
C {lab_pin.sym} 3980 0 0 0 {name=l118 lab=QB}
C {lab_pin.sym} 4020 30 0 0 {name=l119 lab=AVSS}
C {lab_pin.sym} 4020 0 0 0 {name=l120 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l121 lab=AVDD}
C {lab_pin.sym} 4180 0 0 0 {name=l122 lab=OUT}
C {lab_pin.sym} 4220 30 0 0 {name=l123 lab=QB}
C {lab_pin.sym} 4220 0 0 0 {name=l124 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 250 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 220 0 0 {name=l125 lab=QB}
C {lab_pin.sym} 3580 250 0 0 {name=l126 lab=OUT}
C {lab_pin.sym} 3620 280 0 0 {name=l127 lab=Q2}
C {lab_pin.sym} 3620 250 0 0 {name=l128 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 250 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 220 0 0 {name=l129 lab=AVDD}
C {lab_pin.sym} 3780 250 0 0 {name=l130 lab=EN}
C {lab_pin.sym} 3820 280 0 0 {name=l131 lab=QB}
C {lab_pin.sym} 3820 250 0 0 {name=l132 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 250 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 220 0 0 {name=l133 lab=Q2}
C {lab_pin.sym} 3980 250 0 0 {name=l134 lab=EN}
C {lab_pin.sym} 4020 280 0 0 {name=l135 lab=AVSS}
C {lab_pin.sym} 4020 250 0 0 {name=l136 lab=AVSS}
