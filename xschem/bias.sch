v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=EN}
C {opin.sym} -400 -270 0 0 {name=p2 lab=VBN}
C {opin.sym} -400 -240 0 0 {name=p3 lab=VCM}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=AVDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=AVSS}
T {enable inverter} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=AVSS}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=AVDD}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 -270 0 0 {name=l7 lab=ENB}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=AVDD}
T {beta multiplier} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l9 lab=NG}
C {lab_pin.sym} -20 20 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 20 50 0 0 {name=l11 lab=AVSS}
C {lab_pin.sym} 20 20 0 0 {name=l12 lab=AVSS}
T {tail finger at a quarter width} -20 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=M4 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -10 0 0 {name=l13 lab=NX}
C {lab_pin.sym} 280 20 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 320 50 0 0 {name=l15 lab=RS}
C {lab_pin.sym} 320 20 0 0 {name=l16 lab=AVSS}
T {k = 4, same 2u fingers} 280 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=M50 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -10 0 0 {name=l17 lab=NP}
C {lab_pin.sym} 580 20 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 620 50 0 0 {name=l19 lab=NX}
C {lab_pin.sym} 620 20 0 0 {name=l20 lab=AVSS}
T {stacked under the off m4, which leaks 0.2 ua alone at ff_hot} 580 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 20 0 0 {name=R1 w=2e-6 l=80e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -10 0 0 {name=l21 lab=RS}
C {lab_pin.sym} 900 50 0 0 {name=l22 lab=AVSS}
T {10 kohm, 6 ua per branch at tt} 880 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 20 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -10 0 0 {name=l23 lab=AVDD}
C {lab_pin.sym} 1180 20 0 0 {name=l24 lab=NP}
C {lab_pin.sym} 1220 50 0 0 {name=l25 lab=NP}
C {lab_pin.sym} 1220 20 0 0 {name=l26 lab=AVDD}
T {l=0.5u, with 1u the gate load on np made the core settle in 27 ns at ss_cold} 1180 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 20 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -10 0 0 {name=l27 lab=AVDD}
C {lab_pin.sym} 1480 20 0 0 {name=l28 lab=NP}
C {lab_pin.sym} 1520 50 0 0 {name=l29 lab=NG}
C {lab_pin.sym} 1520 20 0 0 {name=l30 lab=AVDD}
T {start-up} 0 220 0 0 0.3 0.3 {}
T {su is precharged high in sleep so the core is kicked as soon as en rises} 0 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l31 lab=AVDD}
C {lab_pin.sym} -20 340 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=SU}
C {lab_pin.sym} 20 340 0 0 {name=l34 lab=AVDD}
T {precharge} -20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 340 0 0 {name=C7 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 310 0 0 {name=l35 lab=SU}
C {lab_pin.sym} 300 370 0 0 {name=l36 lab=AVSS}
T {keeps su high while ss falls through the cgs of m20} 280 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=M18 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 0 {name=l37 lab=AVDD}
C {lab_pin.sym} 580 340 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 620 370 0 0 {name=l39 lab=SU}
C {lab_pin.sym} 620 340 0 0 {name=l40 lab=AVDD}
T {weak pull-up for a slow supply ramp} 580 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 340 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 0 {name=l41 lab=SU}
C {lab_pin.sym} 880 340 0 0 {name=l42 lab=NG}
C {lab_pin.sym} 920 370 0 0 {name=l43 lab=SS}
C {lab_pin.sym} 920 340 0 0 {name=l44 lab=AVSS}
T {releases once the core conducts} 880 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 340 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 310 0 0 {name=l45 lab=NP}
C {lab_pin.sym} 1180 340 0 0 {name=l46 lab=SU}
C {lab_pin.sym} 1220 370 0 0 {name=l47 lab=SS}
C {lab_pin.sym} 1220 340 0 0 {name=l48 lab=AVSS}
T {pulls the pmos gates down from zero current, half width to limit the overshoot} 1180 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 340 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 310 0 0 {name=l49 lab=SS}
C {lab_pin.sym} 1480 340 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 1520 370 0 0 {name=l51 lab=AVSS}
C {lab_pin.sym} 1520 340 0 0 {name=l52 lab=AVSS}
T {foot, open in sleep} 1480 400 0 0 0.2 0.2 {}
T {vbn regulated diode} 0 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M7 l=0.5u w=3.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l53 lab=AVDD}
C {lab_pin.sym} -20 660 0 0 {name=l54 lab=NP}
C {lab_pin.sym} 20 690 0 0 {name=l55 lab=D}
C {lab_pin.sym} 20 660 0 0 {name=l56 lab=AVDD}
T {twice the branch current, 3.8u keeps vbn where the 1u mirrors had it} -20 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l57 lab=D}
C {lab_pin.sym} 280 660 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 320 690 0 0 {name=l59 lab=AVSS}
C {lab_pin.sym} 320 660 0 0 {name=l60 lab=AVSS}
T {quarter tail, 12.5 ua sets 50 ua tails} 280 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l61 lab=FD}
C {lab_pin.sym} 580 660 0 0 {name=l62 lab=D}
C {lab_pin.sym} 620 690 0 0 {name=l63 lab=VBN}
C {lab_pin.sym} 620 660 0 0 {name=l64 lab=AVSS}
T {follower, slews the reservoir in a few ns} 580 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=M10 l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l65 lab=AVDD}
C {lab_pin.sym} 880 660 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 920 690 0 0 {name=l67 lab=FD}
C {lab_pin.sym} 920 660 0 0 {name=l68 lab=AVDD}
T {12u slews the reservoir at ss_cold, l=0.25u for sleep leakage} 880 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l69 lab=VBN}
C {lab_pin.sym} 1180 660 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 1220 690 0 0 {name=l71 lab=AVSS}
C {lab_pin.sym} 1220 660 0 0 {name=l72 lab=AVSS}
T {follower load, 25 ua, sinks the tail kicks} 1180 720 0 0 0.2 0.2 {}
T {vbn reservoir} 0 860 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 980 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 950 0 0 {name=l73 lab=VBN}
C {lab_pin.sym} 0 1010 0 0 {name=l74 lab=AVSS}
T {6 pf keeps the switched tails within 3% of dc} -20 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 980 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 950 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} 300 1010 0 0 {name=l76 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 600 980 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 950 0 0 {name=l77 lab=VBN}
C {lab_pin.sym} 600 1010 0 0 {name=l78 lab=AVSS}
T {vcm replica of one preamp half} 0 1180 0 0 0.3 0.3 {}
T {the load gates are switched instead of a header, so nothing leaks into the clamped vcm} 0 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M13 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l79 lab=AVDD}
C {lab_pin.sym} -20 1300 0 0 {name=l80 lab=GM}
C {lab_pin.sym} 20 1330 0 0 {name=l81 lab=VCM}
C {lab_pin.sym} 20 1300 0 0 {name=l82 lab=AVDD}
T {diode load as in the preamp} -20 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=M14 l=0.5u w=5.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l83 lab=AVDD}
C {lab_pin.sym} 280 1300 0 0 {name=l84 lab=GM}
C {lab_pin.sym} 320 1330 0 0 {name=l85 lab=VCM}
C {lab_pin.sym} 320 1300 0 0 {name=l86 lab=AVDD}
T {cross-coupled load, diode here} 280 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l87 lab=GM}
C {lab_pin.sym} 580 1300 0 0 {name=l88 lab=EN}
C {lab_pin.sym} 620 1330 0 0 {name=l89 lab=VCM}
C {lab_pin.sym} 620 1300 0 0 {name=l90 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=M43 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l91 lab=VCM}
C {lab_pin.sym} 880 1300 0 0 {name=l92 lab=ENB}
C {lab_pin.sym} 920 1330 0 0 {name=l93 lab=GM}
C {lab_pin.sym} 920 1300 0 0 {name=l94 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l95 lab=AVDD}
C {lab_pin.sym} 1180 1300 0 0 {name=l96 lab=EN}
C {lab_pin.sym} 1220 1330 0 0 {name=l97 lab=GM}
C {lab_pin.sym} 1220 1300 0 0 {name=l98 lab=AVDD}
T {loads off in sleep} 1180 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=M15 l=0.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l99 lab=VCM}
C {lab_pin.sym} 1480 1300 0 0 {name=l100 lab=VCM}
C {lab_pin.sym} 1520 1330 0 0 {name=l101 lab=CR}
C {lab_pin.sym} 1520 1300 0 0 {name=l102 lab=AVSS}
T {input device, sets the tail vds} 1480 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l103 lab=CR}
C {lab_pin.sym} 1780 1300 0 0 {name=l104 lab=EN}
C {lab_pin.sym} 1820 1330 0 0 {name=l105 lab=TR}
C {lab_pin.sym} 1820 1300 0 0 {name=l106 lab=AVSS}
T {half the power-down switch} 1780 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=M17 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l107 lab=TR}
C {lab_pin.sym} 2080 1300 0 0 {name=l108 lab=VBN}
C {lab_pin.sym} 2120 1330 0 0 {name=l109 lab=AVSS}
C {lab_pin.sym} 2120 1300 0 0 {name=l110 lab=AVSS}
T {half tail, 25 ua} 2080 1360 0 0 0.2 0.2 {}
T {vcm reservoir} 0 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1620 0 0 {name=C4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1590 0 0 {name=l111 lab=VCM}
C {lab_pin.sym} 0 1650 0 0 {name=l112 lab=AVSS}
T {2 pf, the bottom plates add about 6 pf} -20 1680 0 0 0.2 0.2 {}
T {wake boost} 0 1820 0 0 0.3 0.3 {}
T {three more replica halves on vcm while bst is high} 0 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1940 0 0 {name=M28 l=0.5u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 0 {name=l113 lab=AVDD}
C {lab_pin.sym} -20 1940 0 0 {name=l114 lab=GB}
C {lab_pin.sym} 20 1970 0 0 {name=l115 lab=VCM}
C {lab_pin.sym} 20 1940 0 0 {name=l116 lab=AVDD}
T {3.5 loads on 3 tails, so vcm leaves the boost near its clocked level} -20 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1940 0 0 {name=M29 l=0.5u w=19.6u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1910 0 0 {name=l117 lab=AVDD}
C {lab_pin.sym} 280 1940 0 0 {name=l118 lab=GB}
C {lab_pin.sym} 320 1970 0 0 {name=l119 lab=VCM}
C {lab_pin.sym} 320 1940 0 0 {name=l120 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1940 0 0 {name=M44 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1910 0 0 {name=l121 lab=GB}
C {lab_pin.sym} 580 1940 0 0 {name=l122 lab=BST}
C {lab_pin.sym} 620 1970 0 0 {name=l123 lab=VCM}
C {lab_pin.sym} 620 1940 0 0 {name=l124 lab=AVSS}
T {l=0.5u, a minimum nmos is off at mid-rail at ss_cold and gb lagged vcm by 40 mv} 580 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1940 0 0 {name=M45 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1910 0 0 {name=l125 lab=VCM}
C {lab_pin.sym} 880 1940 0 0 {name=l126 lab=BSTB}
C {lab_pin.sym} 920 1970 0 0 {name=l127 lab=GB}
C {lab_pin.sym} 920 1940 0 0 {name=l128 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1940 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1910 0 0 {name=l129 lab=AVDD}
C {lab_pin.sym} 1180 1940 0 0 {name=l130 lab=BST}
C {lab_pin.sym} 1220 1970 0 0 {name=l131 lab=GB}
C {lab_pin.sym} 1220 1940 0 0 {name=l132 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1940 0 0 {name=M30 l=0.5u w=72u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1910 0 0 {name=l133 lab=VCM}
C {lab_pin.sym} 1480 1940 0 0 {name=l134 lab=VCM}
C {lab_pin.sym} 1520 1970 0 0 {name=l135 lab=CB}
C {lab_pin.sym} 1520 1940 0 0 {name=l136 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1940 0 0 {name=M32 l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1910 0 0 {name=l137 lab=CB}
C {lab_pin.sym} 1780 1940 0 0 {name=l138 lab=GT}
C {lab_pin.sym} 1820 1970 0 0 {name=l139 lab=AVSS}
C {lab_pin.sym} 1820 1940 0 0 {name=l140 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1940 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1910 0 0 {name=l145 lab=GT}
C {lab_pin.sym} 2380 1940 0 0 {name=l146 lab=BST}
C {lab_pin.sym} 2420 1970 0 0 {name=l147 lab=VBN}
C {lab_pin.sym} 2420 1940 0 0 {name=l148 lab=AVSS}
T {the tail gates are switched, not the drains, so the release puts no charge on vbn} 2380 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1940 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1910 0 0 {name=l149 lab=GT}
C {lab_pin.sym} 2680 1940 0 0 {name=l150 lab=BSTB}
C {lab_pin.sym} 2720 1970 0 0 {name=l151 lab=AVSS}
C {lab_pin.sym} 2720 1940 0 0 {name=l152 lab=AVSS}
T {wake timer} 0 2140 0 0 0.3 0.3 {}
T {bst is high from en until tmb, discharged by a copy of the tail current, trips the inverter} 0 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2260 0 0 {name=M33 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l153 lab=TMB}
C {lab_pin.sym} -20 2260 0 0 {name=l154 lab=VBN}
C {lab_pin.sym} 20 2290 0 0 {name=l155 lab=AVSS}
C {lab_pin.sym} 20 2260 0 0 {name=l156 lab=AVSS}
T {gate on vbn, so the ramp couples into the 6 pf reservoir and not into the core} -20 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2260 0 0 {name=C5 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2230 0 0 {name=l157 lab=TMB}
C {lab_pin.sym} 300 2290 0 0 {name=l158 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2260 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2230 0 0 {name=l159 lab=AVDD}
C {lab_pin.sym} 580 2260 0 0 {name=l160 lab=EN}
C {lab_pin.sym} 620 2290 0 0 {name=l161 lab=TMB}
C {lab_pin.sym} 620 2260 0 0 {name=l162 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2260 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2230 0 0 {name=l163 lab=BST}
C {lab_pin.sym} 880 2260 0 0 {name=l164 lab=BSTB}
C {lab_pin.sym} 920 2290 0 0 {name=l165 lab=TK}
C {lab_pin.sym} 920 2260 0 0 {name=l166 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2260 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 0 {name=l167 lab=TK}
C {lab_pin.sym} 1180 2260 0 0 {name=l168 lab=TM}
C {lab_pin.sym} 1220 2290 0 0 {name=l169 lab=AVSS}
C {lab_pin.sym} 1220 2260 0 0 {name=l170 lab=AVSS}
T {holds bst low once bstb rises, so the edge is sharp} 1180 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2260 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2230 0 0 {name=l171 lab=BST}
C {lab_pin.sym} 1480 2260 0 0 {name=l172 lab=TM}
C {lab_pin.sym} 1520 2290 0 0 {name=l173 lab=AVSS}
C {lab_pin.sym} 1520 2260 0 0 {name=l174 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2260 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2230 0 0 {name=l175 lab=BST}
C {lab_pin.sym} 1780 2260 0 0 {name=l176 lab=ENB}
C {lab_pin.sym} 1820 2290 0 0 {name=l177 lab=AVSS}
C {lab_pin.sym} 1820 2260 0 0 {name=l178 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2260 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2230 0 0 {name=l179 lab=AVDD}
C {lab_pin.sym} 2080 2260 0 0 {name=l180 lab=TM}
C {lab_pin.sym} 2120 2290 0 0 {name=l181 lab=NR}
C {lab_pin.sym} 2120 2260 0 0 {name=l182 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2260 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2230 0 0 {name=l183 lab=NR}
C {lab_pin.sym} 2380 2260 0 0 {name=l184 lab=ENB}
C {lab_pin.sym} 2420 2290 0 0 {name=l185 lab=BST}
C {lab_pin.sym} 2420 2260 0 0 {name=l186 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2260 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2230 0 0 {name=l187 lab=BSTB}
C {lab_pin.sym} 2680 2260 0 0 {name=l188 lab=BST}
C {lab_pin.sym} 2720 2290 0 0 {name=l189 lab=AVSS}
C {lab_pin.sym} 2720 2260 0 0 {name=l190 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2260 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2230 0 0 {name=l191 lab=AVDD}
C {lab_pin.sym} 2980 2260 0 0 {name=l192 lab=BST}
C {lab_pin.sym} 3020 2290 0 0 {name=l193 lab=BSTB}
C {lab_pin.sym} 3020 2260 0 0 {name=l194 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2260 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 2230 0 0 {name=l215 lab=TM}
C {lab_pin.sym} 3280 2260 0 0 {name=l216 lab=TMB}
C {lab_pin.sym} 3320 2290 0 0 {name=l217 lab=AVSS}
C {lab_pin.sym} 3320 2260 0 0 {name=l218 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 2260 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2230 0 0 {name=l219 lab=AVDD}
C {lab_pin.sym} 3580 2260 0 0 {name=l220 lab=TMB}
C {lab_pin.sym} 3620 2290 0 0 {name=l221 lab=TM}
C {lab_pin.sym} 3620 2260 0 0 {name=l222 lab=AVDD}
T {sleep clamps} 0 2460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2580 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2550 0 0 {name=l195 lab=AVDD}
C {lab_pin.sym} -20 2580 0 0 {name=l196 lab=EN}
C {lab_pin.sym} 20 2610 0 0 {name=l197 lab=NP}
C {lab_pin.sym} 20 2580 0 0 {name=l198 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2580 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2550 0 0 {name=l199 lab=NG}
C {lab_pin.sym} 280 2580 0 0 {name=l200 lab=ENB}
C {lab_pin.sym} 320 2610 0 0 {name=l201 lab=AVSS}
C {lab_pin.sym} 320 2580 0 0 {name=l202 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2580 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2550 0 0 {name=l203 lab=D}
C {lab_pin.sym} 580 2580 0 0 {name=l204 lab=ENB}
C {lab_pin.sym} 620 2610 0 0 {name=l205 lab=AVSS}
C {lab_pin.sym} 620 2580 0 0 {name=l206 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2580 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2550 0 0 {name=l207 lab=VBN}
C {lab_pin.sym} 880 2580 0 0 {name=l208 lab=ENB}
C {lab_pin.sym} 920 2610 0 0 {name=l209 lab=AVSS}
C {lab_pin.sym} 920 2580 0 0 {name=l210 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2580 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2550 0 0 {name=l211 lab=VCM}
C {lab_pin.sym} 1180 2580 0 0 {name=l212 lab=ENB}
C {lab_pin.sym} 1220 2610 0 0 {name=l213 lab=AVSS}
C {lab_pin.sym} 1220 2580 0 0 {name=l214 lab=AVSS}
