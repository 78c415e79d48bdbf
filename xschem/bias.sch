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
T {tail finger at a quarter width} -20 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=M4 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -10 0 0 {name=l13 lab=NP}
C {lab_pin.sym} 280 20 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 320 50 0 0 {name=l15 lab=RS}
C {lab_pin.sym} 320 20 0 0 {name=l16 lab=AVSS}
T {k = 4, same 2u fingers} 280 95 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 20 0 0 {name=R1 w=2e-6 l=80e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -10 0 0 {name=l17 lab=RS}
C {lab_pin.sym} 600 50 0 0 {name=l18 lab=AVSS}
T {10 kohm, 6 ua per branch at tt} 580 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 20 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -10 0 0 {name=l19 lab=AVDD}
C {lab_pin.sym} 880 20 0 0 {name=l20 lab=NP}
C {lab_pin.sym} 920 50 0 0 {name=l21 lab=NP}
C {lab_pin.sym} 920 20 0 0 {name=l22 lab=AVDD}
T {l=1u for mirror accuracy} 880 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 20 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -10 0 0 {name=l23 lab=AVDD}
C {lab_pin.sym} 1180 20 0 0 {name=l24 lab=NP}
C {lab_pin.sym} 1220 50 0 0 {name=l25 lab=NG}
C {lab_pin.sym} 1220 20 0 0 {name=l26 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 20 0 0 {name=M7 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -10 0 0 {name=l27 lab=AVDD}
C {lab_pin.sym} 1480 20 0 0 {name=l28 lab=NP}
C {lab_pin.sym} 1520 50 0 0 {name=l29 lab=D}
C {lab_pin.sym} 1520 20 0 0 {name=l30 lab=AVDD}
T {twice the branch current} 1480 95 0 0 0.2 0.2 {}
T {vbn regulated diode} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l31 lab=D}
C {lab_pin.sym} -20 340 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=AVSS}
C {lab_pin.sym} 20 340 0 0 {name=l34 lab=AVSS}
T {quarter tail, 12.5 ua sets 50 ua tails} -20 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 0 {name=l35 lab=FD}
C {lab_pin.sym} 280 340 0 0 {name=l36 lab=D}
C {lab_pin.sym} 320 370 0 0 {name=l37 lab=VBN}
C {lab_pin.sym} 320 340 0 0 {name=l38 lab=AVSS}
T {follower, long for low vth and headroom} 280 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 0 {name=l39 lab=AVDD}
C {lab_pin.sym} 580 340 0 0 {name=l40 lab=ENB}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=FD}
C {lab_pin.sym} 620 340 0 0 {name=l42 lab=AVDD}
T {pmos so the follower drain reaches avdd at ss_cold} 580 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 340 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 0 {name=l43 lab=VBN}
C {lab_pin.sym} 880 340 0 0 {name=l44 lab=VBN}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=AVSS}
C {lab_pin.sym} 920 340 0 0 {name=l46 lab=AVSS}
T {follower load, 6 ua} 880 415 0 0 0.2 0.2 {}
T {vbn reservoir} 0 540 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 0 690 0 0 {name=l48 lab=AVSS}
T {6 pf holds the tails within 3% of dc} -20 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 660 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 630 0 0 {name=l49 lab=VBN}
C {lab_pin.sym} 300 690 0 0 {name=l50 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 600 660 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 630 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 600 690 0 0 {name=l52 lab=AVSS}
T {vcm replica of one preamp half} 0 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=M12 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l53 lab=AVDD}
C {lab_pin.sym} -20 980 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 20 1010 0 0 {name=l55 lab=HD}
C {lab_pin.sym} 20 980 0 0 {name=l56 lab=AVDD}
T {header, cuts the replica in sleep} -20 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 980 0 0 {name=M13 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 950 0 0 {name=l57 lab=HD}
C {lab_pin.sym} 280 980 0 0 {name=l58 lab=VCM}
C {lab_pin.sym} 320 1010 0 0 {name=l59 lab=VCM}
C {lab_pin.sym} 320 980 0 0 {name=l60 lab=AVDD}
T {diode load as in the preamp} 280 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 980 0 0 {name=M14 l=0.5u w=5.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 950 0 0 {name=l61 lab=HD}
C {lab_pin.sym} 580 980 0 0 {name=l62 lab=VCM}
C {lab_pin.sym} 620 1010 0 0 {name=l63 lab=VCM}
C {lab_pin.sym} 620 980 0 0 {name=l64 lab=AVDD}
T {cross-coupled load, diode here} 580 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 980 0 0 {name=M15 l=0.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 950 0 0 {name=l65 lab=VCM}
C {lab_pin.sym} 880 980 0 0 {name=l66 lab=VCM}
C {lab_pin.sym} 920 1010 0 0 {name=l67 lab=CR}
C {lab_pin.sym} 920 980 0 0 {name=l68 lab=AVSS}
T {input device, sets the tail vds} 880 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 980 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 950 0 0 {name=l69 lab=CR}
C {lab_pin.sym} 1180 980 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 1220 1010 0 0 {name=l71 lab=TR}
C {lab_pin.sym} 1220 980 0 0 {name=l72 lab=AVSS}
T {half the power-down switch} 1180 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 980 0 0 {name=M17 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 950 0 0 {name=l73 lab=TR}
C {lab_pin.sym} 1480 980 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 1520 1010 0 0 {name=l75 lab=AVSS}
C {lab_pin.sym} 1520 980 0 0 {name=l76 lab=AVSS}
T {half tail, 25 ua} 1480 1055 0 0 0.2 0.2 {}
T {vcm reservoir} 0 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l77 lab=VCM}
C {lab_pin.sym} 0 1330 0 0 {name=l78 lab=AVSS}
T {4 pf, larger slows the wake-up} -20 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1300 0 0 {name=C5 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1270 0 0 {name=l79 lab=VCM}
C {lab_pin.sym} 300 1330 0 0 {name=l80 lab=AVSS}
T {start-up} 0 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=M18 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l81 lab=AVDD}
C {lab_pin.sym} -20 1620 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 20 1650 0 0 {name=l83 lab=SU}
C {lab_pin.sym} 20 1620 0 0 {name=l84 lab=AVDD}
T {weak pull-up, about 1 ua} -20 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1620 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1590 0 0 {name=l85 lab=SU}
C {lab_pin.sym} 280 1620 0 0 {name=l86 lab=NG}
C {lab_pin.sym} 320 1650 0 0 {name=l87 lab=AVSS}
C {lab_pin.sym} 320 1620 0 0 {name=l88 lab=AVSS}
T {releases once the core conducts} 280 1695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1620 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1590 0 0 {name=l89 lab=NP}
C {lab_pin.sym} 580 1620 0 0 {name=l90 lab=SU}
C {lab_pin.sym} 620 1650 0 0 {name=l91 lab=AVSS}
C {lab_pin.sym} 620 1620 0 0 {name=l92 lab=AVSS}
T {pulls the pmos gates down from zero current} 580 1670 0 0 0.2 0.2 {}
T {sleep clamps} 0 1820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1940 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 0 {name=l93 lab=AVDD}
C {lab_pin.sym} -20 1940 0 0 {name=l94 lab=EN}
C {lab_pin.sym} 20 1970 0 0 {name=l95 lab=NP}
C {lab_pin.sym} 20 1940 0 0 {name=l96 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1940 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1910 0 0 {name=l97 lab=NG}
C {lab_pin.sym} 280 1940 0 0 {name=l98 lab=ENB}
C {lab_pin.sym} 320 1970 0 0 {name=l99 lab=AVSS}
C {lab_pin.sym} 320 1940 0 0 {name=l100 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1940 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1910 0 0 {name=l101 lab=D}
C {lab_pin.sym} 580 1940 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 620 1970 0 0 {name=l103 lab=AVSS}
C {lab_pin.sym} 620 1940 0 0 {name=l104 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1940 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1910 0 0 {name=l105 lab=VBN}
C {lab_pin.sym} 880 1940 0 0 {name=l106 lab=ENB}
C {lab_pin.sym} 920 1970 0 0 {name=l107 lab=AVSS}
C {lab_pin.sym} 920 1940 0 0 {name=l108 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1940 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1910 0 0 {name=l109 lab=VCM}
C {lab_pin.sym} 1180 1940 0 0 {name=l110 lab=ENB}
C {lab_pin.sym} 1220 1970 0 0 {name=l111 lab=AVSS}
C {lab_pin.sym} 1220 1940 0 0 {name=l112 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1940 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1910 0 0 {name=l113 lab=SU}
C {lab_pin.sym} 1480 1940 0 0 {name=l114 lab=ENB}
C {lab_pin.sym} 1520 1970 0 0 {name=l115 lab=AVSS}
C {lab_pin.sym} 1520 1940 0 0 {name=l116 lab=AVSS}
