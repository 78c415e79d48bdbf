v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -770 0 0 {name=p2 lab=EN}
C {iopin.sym} -600 -740 0 0 {name=p3 lab=VRAIL}
C {iopin.sym} -600 -710 0 0 {name=p4 lab=VREF}
C {opin.sym} -600 -680 0 0 {name=p5 lab=STROBE}
C {opin.sym} -600 -650 0 0 {name=p6 lab=PDB}
C {opin.sym} -600 -620 0 0 {name=p7 lab=RST}
C {opin.sym} -600 -590 0 0 {name=p8 lab=RSTB}
C {opin.sym} -600 -560 0 0 {name=p9 lab=BOT}
C {opin.sym} -600 -530 0 0 {name=p10 lab=EQ}
C {opin.sym} -600 -500 0 0 {name=p11 lab=SAMPB}
C {opin.sym} -600 -470 0 0 {name=p12 lab=COMPB}
C {iopin.sym} -600 -440 0 0 {name=p13 lab=VWELL}
C {iopin.sym} -600 -410 0 0 {name=p14 lab=AVDD}
C {iopin.sym} -600 -380 0 0 {name=p15 lab=AVSS}
T {enable sync} 0 -800 0 0 0.3 0.3 {}
T {minimum size. ENS is set only while clk is low, so the first pulse after wake-up is whole} 0 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -670 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -700 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -20 -670 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -640 0 0 {name=l3 lab=AVSS}
C {lab_pin.sym} 20 -670 0 0 {name=l4 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -670 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -700 0 0 {name=l5 lab=AVDD}
C {lab_pin.sym} 180 -670 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 220 -640 0 0 {name=l7 lab=ENB}
C {lab_pin.sym} 220 -670 0 0 {name=l8 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -670 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -700 0 0 {name=l9 lab=SET}
C {lab_pin.sym} 380 -670 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 420 -640 0 0 {name=l11 lab=AVSS}
C {lab_pin.sym} 420 -670 0 0 {name=l12 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -670 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -700 0 0 {name=l13 lab=SET}
C {lab_pin.sym} 580 -670 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 620 -640 0 0 {name=l15 lab=AVSS}
C {lab_pin.sym} 620 -670 0 0 {name=l16 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -670 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -700 0 0 {name=l17 lab=SETMID}
C {lab_pin.sym} 780 -670 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 820 -640 0 0 {name=l19 lab=SET}
C {lab_pin.sym} 820 -670 0 0 {name=l20 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -670 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -700 0 0 {name=l21 lab=AVDD}
C {lab_pin.sym} 980 -670 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 1020 -640 0 0 {name=l23 lab=SETMID}
C {lab_pin.sym} 1020 -670 0 0 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -670 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -700 0 0 {name=l25 lab=ENSB}
C {lab_pin.sym} 1180 -670 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1220 -640 0 0 {name=l27 lab=SYNCn}
C {lab_pin.sym} 1220 -670 0 0 {name=l28 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -670 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -700 0 0 {name=l29 lab=SYNCn}
C {lab_pin.sym} 1380 -670 0 0 {name=l30 lab=ENS}
C {lab_pin.sym} 1420 -640 0 0 {name=l31 lab=AVSS}
C {lab_pin.sym} 1420 -670 0 0 {name=l32 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -670 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -700 0 0 {name=l33 lab=SYNCn}
C {lab_pin.sym} 1580 -670 0 0 {name=l34 lab=SET}
C {lab_pin.sym} 1620 -640 0 0 {name=l35 lab=AVSS}
C {lab_pin.sym} 1620 -670 0 0 {name=l36 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -670 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -700 0 0 {name=l37 lab=AVDD}
C {lab_pin.sym} 1780 -670 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 1820 -640 0 0 {name=l39 lab=ENSB}
C {lab_pin.sym} 1820 -670 0 0 {name=l40 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -670 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -700 0 0 {name=l41 lab=SYNCp}
C {lab_pin.sym} 1980 -670 0 0 {name=l42 lab=ENS}
C {lab_pin.sym} 2020 -640 0 0 {name=l43 lab=ENSB}
C {lab_pin.sym} 2020 -670 0 0 {name=l44 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -670 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -700 0 0 {name=l45 lab=AVDD}
C {lab_pin.sym} 2180 -670 0 0 {name=l46 lab=SET}
C {lab_pin.sym} 2220 -640 0 0 {name=l47 lab=SYNCp}
C {lab_pin.sym} 2220 -670 0 0 {name=l48 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -670 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -700 0 0 {name=l49 lab=ENS}
C {lab_pin.sym} 2380 -670 0 0 {name=l50 lab=ENSB}
C {lab_pin.sym} 2420 -640 0 0 {name=l51 lab=AVSS}
C {lab_pin.sym} 2420 -670 0 0 {name=l52 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -670 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -700 0 0 {name=l53 lab=AVDD}
C {lab_pin.sym} 2580 -670 0 0 {name=l54 lab=ENSB}
C {lab_pin.sym} 2620 -640 0 0 {name=l55 lab=ENS}
C {lab_pin.sym} 2620 -670 0 0 {name=l56 lab=AVDD}
T {clock gate} 0 -450 0 0 0.3 0.3 {}
T {clk meets ENS in the first gate it reaches, so nothing toggles in sleep} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 0 {name=l57 lab=CKB}
C {lab_pin.sym} -20 -320 0 0 {name=l58 lab=CLK}
C {lab_pin.sym} 20 -290 0 0 {name=l59 lab=CKBM1}
C {lab_pin.sym} 20 -320 0 0 {name=l60 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -350 0 0 {name=l61 lab=AVDD}
C {lab_pin.sym} 180 -320 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 220 -290 0 0 {name=l63 lab=CKB}
C {lab_pin.sym} 220 -320 0 0 {name=l64 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -320 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -350 0 0 {name=l65 lab=CKBM1}
C {lab_pin.sym} 380 -320 0 0 {name=l66 lab=ENS}
C {lab_pin.sym} 420 -290 0 0 {name=l67 lab=AVSS}
C {lab_pin.sym} 420 -320 0 0 {name=l68 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -320 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -350 0 0 {name=l69 lab=AVDD}
C {lab_pin.sym} 580 -320 0 0 {name=l70 lab=ENS}
C {lab_pin.sym} 620 -290 0 0 {name=l71 lab=CKB}
C {lab_pin.sym} 620 -320 0 0 {name=l72 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -320 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -350 0 0 {name=l73 lab=CK}
C {lab_pin.sym} 780 -320 0 0 {name=l74 lab=CKB}
C {lab_pin.sym} 820 -290 0 0 {name=l75 lab=AVSS}
C {lab_pin.sym} 820 -320 0 0 {name=l76 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -320 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -350 0 0 {name=l77 lab=AVDD}
C {lab_pin.sym} 980 -320 0 0 {name=l78 lab=CKB}
C {lab_pin.sym} 1020 -290 0 0 {name=l79 lab=CK}
C {lab_pin.sym} 1020 -320 0 0 {name=l80 lab=AVDD}
T {strobe} 0 -100 0 0 0.3 0.3 {}
T {two gates from clk for 0.14 ns into 160 ff at ss_cold: a wide nand3, then 22 um of pmos} 0 -70 0 0 0.2 0.2 {}
T {SDB ends it with the sample phase, just before the compare switches close} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M21 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l81 lab=SB}
C {lab_pin.sym} -20 60 0 0 {name=l82 lab=CLK}
C {lab_pin.sym} 20 90 0 0 {name=l83 lab=SBM1}
C {lab_pin.sym} 20 60 0 0 {name=l84 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M22 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l85 lab=SBM1}
C {lab_pin.sym} 180 60 0 0 {name=l86 lab=ENS}
C {lab_pin.sym} 220 90 0 0 {name=l87 lab=SBM2}
C {lab_pin.sym} 220 60 0 0 {name=l88 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M23 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l89 lab=SBM2}
C {lab_pin.sym} 380 60 0 0 {name=l90 lab=SDB}
C {lab_pin.sym} 420 90 0 0 {name=l91 lab=AVSS}
C {lab_pin.sym} 420 60 0 0 {name=l92 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 60 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l93 lab=AVDD}
C {lab_pin.sym} 580 60 0 0 {name=l94 lab=CLK}
C {lab_pin.sym} 620 90 0 0 {name=l95 lab=SB}
C {lab_pin.sym} 620 60 0 0 {name=l96 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l97 lab=AVDD}
C {lab_pin.sym} 780 60 0 0 {name=l98 lab=ENS}
C {lab_pin.sym} 820 90 0 0 {name=l99 lab=SB}
C {lab_pin.sym} 820 60 0 0 {name=l100 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 60 0 0 {name=M26 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l101 lab=AVDD}
C {lab_pin.sym} 980 60 0 0 {name=l102 lab=SDB}
C {lab_pin.sym} 1020 90 0 0 {name=l103 lab=SB}
C {lab_pin.sym} 1020 60 0 0 {name=l104 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=M27 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l105 lab=STROBE}
C {lab_pin.sym} 1180 60 0 0 {name=l106 lab=SB}
C {lab_pin.sym} 1220 90 0 0 {name=l107 lab=AVSS}
C {lab_pin.sym} 1220 60 0 0 {name=l108 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=M28 l=0.13u w=22u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l109 lab=AVDD}
C {lab_pin.sym} 1380 60 0 0 {name=l110 lab=SB}
C {lab_pin.sym} 1420 90 0 0 {name=l111 lab=STROBE}
C {lab_pin.sym} 1420 60 0 0 {name=l112 lab=AVDD}
T {wake delay} 0 280 0 0 0.3 0.3 {}
T {the node falls from avdd through the rppd once CK rises. the sense nmos lets go near its own threshold} 0 310 0 0 0.2 0.2 {}
T {against a weak pull-up, and the feedback pmos then snaps WSENSE high} 0 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l113 lab=AVDD}
C {lab_pin.sym} -20 440 0 0 {name=l114 lab=CK}
C {lab_pin.sym} 20 470 0 0 {name=l115 lab=WRC}
C {lab_pin.sym} 20 440 0 0 {name=l116 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l117 lab=WBOT}
C {lab_pin.sym} 180 440 0 0 {name=l118 lab=CK}
C {lab_pin.sym} 220 470 0 0 {name=l119 lab=AVSS}
C {lab_pin.sym} 220 440 0 0 {name=l120 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 0 {name=l121 lab=WSENSE}
C {lab_pin.sym} 380 440 0 0 {name=l122 lab=WRC}
C {lab_pin.sym} 420 470 0 0 {name=l123 lab=AVSS}
C {lab_pin.sym} 420 440 0 0 {name=l124 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=M32 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 0 {name=l125 lab=AVDD}
C {lab_pin.sym} 580 440 0 0 {name=l126 lab=CKB}
C {lab_pin.sym} 620 470 0 0 {name=l127 lab=WSENSE}
C {lab_pin.sym} 620 440 0 0 {name=l128 lab=AVDD}
T {weak on purpose: sets the trip near vtn} 580 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 440 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 410 0 0 {name=l129 lab=AVDD}
C {lab_pin.sym} 780 440 0 0 {name=l130 lab=WS1}
C {lab_pin.sym} 820 470 0 0 {name=l131 lab=WSENSE}
C {lab_pin.sym} 820 440 0 0 {name=l132 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 410 0 0 {name=l133 lab=WS1}
C {lab_pin.sym} 980 440 0 0 {name=l134 lab=WSENSE}
C {lab_pin.sym} 1020 470 0 0 {name=l135 lab=AVSS}
C {lab_pin.sym} 1020 440 0 0 {name=l136 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 0 {name=l137 lab=AVDD}
C {lab_pin.sym} 1180 440 0 0 {name=l138 lab=WSENSE}
C {lab_pin.sym} 1220 470 0 0 {name=l139 lab=WS1}
C {lab_pin.sym} 1220 440 0 0 {name=l140 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 410 0 0 {name=l141 lab=WR}
C {lab_pin.sym} 1380 440 0 0 {name=l142 lab=WS1}
C {lab_pin.sym} 1420 470 0 0 {name=l143 lab=AVSS}
C {lab_pin.sym} 1420 440 0 0 {name=l144 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 440 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 0 {name=l145 lab=AVDD}
C {lab_pin.sym} 1580 440 0 0 {name=l146 lab=WS1}
C {lab_pin.sym} 1620 470 0 0 {name=l147 lab=WR}
C {lab_pin.sym} 1620 440 0 0 {name=l148 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l149 lab=WB}
C {lab_pin.sym} 1780 440 0 0 {name=l150 lab=WR}
C {lab_pin.sym} 1820 470 0 0 {name=l151 lab=AVSS}
C {lab_pin.sym} 1820 440 0 0 {name=l152 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 440 0 0 {name=M39 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 410 0 0 {name=l153 lab=AVDD}
C {lab_pin.sym} 1980 440 0 0 {name=l154 lab=WR}
C {lab_pin.sym} 2020 470 0 0 {name=l155 lab=WB}
C {lab_pin.sym} 2020 440 0 0 {name=l156 lab=AVDD}
C {sg13g2_pr/rppd.sym} 2200 440 0 0 {name=RW w=0.5e-6 l=42e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 410 0 0 {name=l157 lab=WRC}
C {lab_pin.sym} 2200 470 0 0 {name=l158 lab=WBOT}
T {22 kohm} 2180 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 440 0 0 {name=CW model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 410 0 0 {name=l159 lab=WRC}
C {lab_pin.sym} 2400 470 0 0 {name=l160 lab=AVSS}
T {25 ff} 2380 490 0 0 0.2 0.2 {}
T {end delay} 0 660 0 0 0.3 0.3 {}
T {as the wake delay, 40 kohm. a low vtn lets the node fall further before the trip, so the cell is slow} 0 690 0 0 0.2 0.2 {}
T {where the gates are fast and the sampling instant moves only 0.3 ns between ss_cold and ff_hot} 0 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 820 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l161 lab=AVDD}
C {lab_pin.sym} -20 820 0 0 {name=l162 lab=CK}
C {lab_pin.sym} 20 850 0 0 {name=l163 lab=ERC}
C {lab_pin.sym} 20 820 0 0 {name=l164 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 820 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 790 0 0 {name=l165 lab=EBOT}
C {lab_pin.sym} 180 820 0 0 {name=l166 lab=CK}
C {lab_pin.sym} 220 850 0 0 {name=l167 lab=AVSS}
C {lab_pin.sym} 220 820 0 0 {name=l168 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 820 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 790 0 0 {name=l169 lab=ESENSE}
C {lab_pin.sym} 380 820 0 0 {name=l170 lab=ERC}
C {lab_pin.sym} 420 850 0 0 {name=l171 lab=AVSS}
C {lab_pin.sym} 420 820 0 0 {name=l172 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 820 0 0 {name=M43 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 790 0 0 {name=l173 lab=AVDD}
C {lab_pin.sym} 580 820 0 0 {name=l174 lab=CKB}
C {lab_pin.sym} 620 850 0 0 {name=l175 lab=ESENSE}
C {lab_pin.sym} 620 820 0 0 {name=l176 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 820 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 790 0 0 {name=l177 lab=AVDD}
C {lab_pin.sym} 780 820 0 0 {name=l178 lab=ES1}
C {lab_pin.sym} 820 850 0 0 {name=l179 lab=ESENSE}
C {lab_pin.sym} 820 820 0 0 {name=l180 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 820 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 790 0 0 {name=l181 lab=ES1}
C {lab_pin.sym} 980 820 0 0 {name=l182 lab=ESENSE}
C {lab_pin.sym} 1020 850 0 0 {name=l183 lab=AVSS}
C {lab_pin.sym} 1020 820 0 0 {name=l184 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 820 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 790 0 0 {name=l185 lab=AVDD}
C {lab_pin.sym} 1180 820 0 0 {name=l186 lab=ESENSE}
C {lab_pin.sym} 1220 850 0 0 {name=l187 lab=ES1}
C {lab_pin.sym} 1220 820 0 0 {name=l188 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 820 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 790 0 0 {name=l189 lab=E}
C {lab_pin.sym} 1380 820 0 0 {name=l190 lab=ES1}
C {lab_pin.sym} 1420 850 0 0 {name=l191 lab=AVSS}
C {lab_pin.sym} 1420 820 0 0 {name=l192 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 820 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 790 0 0 {name=l193 lab=AVDD}
C {lab_pin.sym} 1580 820 0 0 {name=l194 lab=ES1}
C {lab_pin.sym} 1620 850 0 0 {name=l195 lab=E}
C {lab_pin.sym} 1620 820 0 0 {name=l196 lab=AVDD}
C {sg13g2_pr/rppd.sym} 1800 820 0 0 {name=RE w=0.5e-6 l=77e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 790 0 0 {name=l197 lab=ERC}
C {lab_pin.sym} 1800 850 0 0 {name=l198 lab=EBOT}
C {sg13g2_pr/cap_cmim.sym} 2000 820 0 0 {name=CE model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 790 0 0 {name=l199 lab=ERC}
C {lab_pin.sym} 2000 850 0 0 {name=l200 lab=AVSS}
T {short delay} 0 1040 0 0 0.3 0.3 {}
T {six small inverters: the compare switches open at least 0.25 ns after the strobe at ff_hot} 0 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1170 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1140 0 0 {name=l201 lab=AD1}
C {lab_pin.sym} -20 1170 0 0 {name=l202 lab=CK}
C {lab_pin.sym} 20 1200 0 0 {name=l203 lab=AVSS}
C {lab_pin.sym} 20 1170 0 0 {name=l204 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1170 0 0 {name=M50 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1140 0 0 {name=l205 lab=AVDD}
C {lab_pin.sym} 180 1170 0 0 {name=l206 lab=CK}
C {lab_pin.sym} 220 1200 0 0 {name=l207 lab=AD1}
C {lab_pin.sym} 220 1170 0 0 {name=l208 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1170 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1140 0 0 {name=l209 lab=AD2}
C {lab_pin.sym} 380 1170 0 0 {name=l210 lab=AD1}
C {lab_pin.sym} 420 1200 0 0 {name=l211 lab=AVSS}
C {lab_pin.sym} 420 1170 0 0 {name=l212 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1170 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1140 0 0 {name=l213 lab=AVDD}
C {lab_pin.sym} 580 1170 0 0 {name=l214 lab=AD1}
C {lab_pin.sym} 620 1200 0 0 {name=l215 lab=AD2}
C {lab_pin.sym} 620 1170 0 0 {name=l216 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1170 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1140 0 0 {name=l217 lab=AD3}
C {lab_pin.sym} 780 1170 0 0 {name=l218 lab=AD2}
C {lab_pin.sym} 820 1200 0 0 {name=l219 lab=AVSS}
C {lab_pin.sym} 820 1170 0 0 {name=l220 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1170 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1140 0 0 {name=l221 lab=AVDD}
C {lab_pin.sym} 980 1170 0 0 {name=l222 lab=AD2}
C {lab_pin.sym} 1020 1200 0 0 {name=l223 lab=AD3}
C {lab_pin.sym} 1020 1170 0 0 {name=l224 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1170 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1140 0 0 {name=l225 lab=AD4}
C {lab_pin.sym} 1180 1170 0 0 {name=l226 lab=AD3}
C {lab_pin.sym} 1220 1200 0 0 {name=l227 lab=AVSS}
C {lab_pin.sym} 1220 1170 0 0 {name=l228 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1170 0 0 {name=M56 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1140 0 0 {name=l229 lab=AVDD}
C {lab_pin.sym} 1380 1170 0 0 {name=l230 lab=AD3}
C {lab_pin.sym} 1420 1200 0 0 {name=l231 lab=AD4}
C {lab_pin.sym} 1420 1170 0 0 {name=l232 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1170 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1140 0 0 {name=l233 lab=AD5}
C {lab_pin.sym} 1580 1170 0 0 {name=l234 lab=AD4}
C {lab_pin.sym} 1620 1200 0 0 {name=l235 lab=AVSS}
C {lab_pin.sym} 1620 1170 0 0 {name=l236 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1170 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1140 0 0 {name=l237 lab=AVDD}
C {lab_pin.sym} 1780 1170 0 0 {name=l238 lab=AD4}
C {lab_pin.sym} 1820 1200 0 0 {name=l239 lab=AD5}
C {lab_pin.sym} 1820 1170 0 0 {name=l240 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1170 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1140 0 0 {name=l241 lab=A}
C {lab_pin.sym} 1980 1170 0 0 {name=l242 lab=AD5}
C {lab_pin.sym} 2020 1200 0 0 {name=l243 lab=AVSS}
C {lab_pin.sym} 2020 1170 0 0 {name=l244 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1170 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1140 0 0 {name=l245 lab=AVDD}
C {lab_pin.sym} 2180 1170 0 0 {name=l246 lab=AD5}
C {lab_pin.sym} 2220 1200 0 0 {name=l247 lab=A}
C {lab_pin.sym} 2220 1170 0 0 {name=l248 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1170 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1140 0 0 {name=l249 lab=AB}
C {lab_pin.sym} 2380 1170 0 0 {name=l250 lab=A}
C {lab_pin.sym} 2420 1200 0 0 {name=l251 lab=AVSS}
C {lab_pin.sym} 2420 1170 0 0 {name=l252 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1170 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1140 0 0 {name=l253 lab=AVDD}
C {lab_pin.sym} 2580 1170 0 0 {name=l254 lab=A}
C {lab_pin.sym} 2620 1200 0 0 {name=l255 lab=AB}
C {lab_pin.sym} 2620 1170 0 0 {name=l256 lab=AVDD}
T {end taps} 0 1390 0 0 0.3 0.3 {}
T {EQE ends the equaliser, EDR the sample switches and the strobe two gates later} 0 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 0 {name=l257 lab=EB}
C {lab_pin.sym} -20 1520 0 0 {name=l258 lab=E}
C {lab_pin.sym} 20 1550 0 0 {name=l259 lab=AVSS}
C {lab_pin.sym} 20 1520 0 0 {name=l260 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1520 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1490 0 0 {name=l261 lab=AVDD}
C {lab_pin.sym} 180 1520 0 0 {name=l262 lab=E}
C {lab_pin.sym} 220 1550 0 0 {name=l263 lab=EB}
C {lab_pin.sym} 220 1520 0 0 {name=l264 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1520 0 0 {name=M65 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1490 0 0 {name=l265 lab=SWINB}
C {lab_pin.sym} 380 1520 0 0 {name=l266 lab=A}
C {lab_pin.sym} 420 1550 0 0 {name=l267 lab=SWINBM1}
C {lab_pin.sym} 420 1520 0 0 {name=l268 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1520 0 0 {name=M66 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1490 0 0 {name=l269 lab=AVDD}
C {lab_pin.sym} 580 1520 0 0 {name=l270 lab=A}
C {lab_pin.sym} 620 1550 0 0 {name=l271 lab=SWINB}
C {lab_pin.sym} 620 1520 0 0 {name=l272 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1520 0 0 {name=M67 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1490 0 0 {name=l273 lab=SWINBM1}
C {lab_pin.sym} 780 1520 0 0 {name=l274 lab=EB}
C {lab_pin.sym} 820 1550 0 0 {name=l275 lab=AVSS}
C {lab_pin.sym} 820 1520 0 0 {name=l276 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1520 0 0 {name=M68 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1490 0 0 {name=l277 lab=AVDD}
C {lab_pin.sym} 980 1520 0 0 {name=l278 lab=EB}
C {lab_pin.sym} 1020 1550 0 0 {name=l279 lab=SWINB}
C {lab_pin.sym} 1020 1520 0 0 {name=l280 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1520 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1490 0 0 {name=l281 lab=EQED1}
C {lab_pin.sym} 1180 1520 0 0 {name=l282 lab=E}
C {lab_pin.sym} 1220 1550 0 0 {name=l283 lab=AVSS}
C {lab_pin.sym} 1220 1520 0 0 {name=l284 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1520 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1490 0 0 {name=l285 lab=AVDD}
C {lab_pin.sym} 1380 1520 0 0 {name=l286 lab=E}
C {lab_pin.sym} 1420 1550 0 0 {name=l287 lab=EQED1}
C {lab_pin.sym} 1420 1520 0 0 {name=l288 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1520 0 0 {name=M71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1490 0 0 {name=l289 lab=EQE}
C {lab_pin.sym} 1580 1520 0 0 {name=l290 lab=EQED1}
C {lab_pin.sym} 1620 1550 0 0 {name=l291 lab=AVSS}
C {lab_pin.sym} 1620 1520 0 0 {name=l292 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1520 0 0 {name=M72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1490 0 0 {name=l293 lab=AVDD}
C {lab_pin.sym} 1780 1520 0 0 {name=l294 lab=EQED1}
C {lab_pin.sym} 1820 1550 0 0 {name=l295 lab=EQE}
C {lab_pin.sym} 1820 1520 0 0 {name=l296 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1520 0 0 {name=M73 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1490 0 0 {name=l297 lab=EDRD1}
C {lab_pin.sym} 1980 1520 0 0 {name=l298 lab=E}
C {lab_pin.sym} 2020 1550 0 0 {name=l299 lab=AVSS}
C {lab_pin.sym} 2020 1520 0 0 {name=l300 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1520 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1490 0 0 {name=l301 lab=AVDD}
C {lab_pin.sym} 2180 1520 0 0 {name=l302 lab=E}
C {lab_pin.sym} 2220 1550 0 0 {name=l303 lab=EDRD1}
C {lab_pin.sym} 2220 1520 0 0 {name=l304 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1520 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1490 0 0 {name=l305 lab=EDR}
C {lab_pin.sym} 2380 1520 0 0 {name=l306 lab=EDRD1}
C {lab_pin.sym} 2420 1550 0 0 {name=l307 lab=AVSS}
C {lab_pin.sym} 2420 1520 0 0 {name=l308 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1520 0 0 {name=M76 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1490 0 0 {name=l309 lab=AVDD}
C {lab_pin.sym} 2580 1520 0 0 {name=l310 lab=EDRD1}
C {lab_pin.sym} 2620 1550 0 0 {name=l311 lab=EDR}
C {lab_pin.sym} 2620 1520 0 0 {name=l312 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l313 lab=SDB}
C {lab_pin.sym} -20 1820 0 0 {name=l314 lab=EDR}
C {lab_pin.sym} 20 1850 0 0 {name=l315 lab=AVSS}
C {lab_pin.sym} 20 1820 0 0 {name=l316 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1820 0 0 {name=M78 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1790 0 0 {name=l317 lab=AVDD}
C {lab_pin.sym} 180 1820 0 0 {name=l318 lab=EDR}
C {lab_pin.sym} 220 1850 0 0 {name=l319 lab=SDB}
C {lab_pin.sym} 220 1820 0 0 {name=l320 lab=AVDD}
T {line requests} 0 2040 0 0 0.3 0.3 {}
T {SAMPX and COMPX read the other line in the well domain. the narrow nmos on the line input trips} 0 2070 0 0 0.2 0.2 {}
T {near the switch threshold, so each gap holds on the line itself} 0 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M79 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l321 lab=AVDD}
C {lab_pin.sym} -20 2200 0 0 {name=l322 lab=AB}
C {lab_pin.sym} 20 2230 0 0 {name=l323 lab=SWXP1}
C {lab_pin.sym} 20 2200 0 0 {name=l324 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=M80 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=l325 lab=SWX}
C {lab_pin.sym} 180 2200 0 0 {name=l326 lab=AB}
C {lab_pin.sym} 220 2230 0 0 {name=l327 lab=AVSS}
C {lab_pin.sym} 220 2200 0 0 {name=l328 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=M81 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=l329 lab=SWXP1}
C {lab_pin.sym} 380 2200 0 0 {name=l330 lab=EDR}
C {lab_pin.sym} 420 2230 0 0 {name=l331 lab=SWX}
C {lab_pin.sym} 420 2200 0 0 {name=l332 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=M82 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 0 {name=l333 lab=SWX}
C {lab_pin.sym} 580 2200 0 0 {name=l334 lab=EDR}
C {lab_pin.sym} 620 2230 0 0 {name=l335 lab=AVSS}
C {lab_pin.sym} 620 2200 0 0 {name=l336 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2200 0 0 {name=M83 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2170 0 0 {name=l337 lab=SAMPX}
C {lab_pin.sym} 780 2200 0 0 {name=l338 lab=COMPB}
C {lab_pin.sym} 820 2230 0 0 {name=l339 lab=SAMPXM1}
C {lab_pin.sym} 820 2200 0 0 {name=l340 lab=AVSS}
T {narrow: trips high} 780 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2200 0 0 {name=M84 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 0 {name=l341 lab=SAMPXM1}
C {lab_pin.sym} 980 2200 0 0 {name=l342 lab=SWX}
C {lab_pin.sym} 1020 2230 0 0 {name=l343 lab=AVSS}
C {lab_pin.sym} 1020 2200 0 0 {name=l344 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=M85 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=l345 lab=VWELL}
C {lab_pin.sym} 1180 2200 0 0 {name=l346 lab=COMPB}
C {lab_pin.sym} 1220 2230 0 0 {name=l347 lab=SAMPX}
C {lab_pin.sym} 1220 2200 0 0 {name=l348 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2200 0 0 {name=M86 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 0 {name=l349 lab=VWELL}
C {lab_pin.sym} 1380 2200 0 0 {name=l350 lab=SWX}
C {lab_pin.sym} 1420 2230 0 0 {name=l351 lab=SAMPX}
C {lab_pin.sym} 1420 2200 0 0 {name=l352 lab=VWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2200 0 0 {name=M87 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 0 {name=l353 lab=COMPX}
C {lab_pin.sym} 1580 2200 0 0 {name=l354 lab=SAMPB}
C {lab_pin.sym} 1620 2230 0 0 {name=l355 lab=COMPXM1}
C {lab_pin.sym} 1620 2200 0 0 {name=l356 lab=AVSS}
T {narrow: trips high} 1580 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2200 0 0 {name=M88 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l357 lab=COMPXM1}
C {lab_pin.sym} 1780 2200 0 0 {name=l358 lab=ENL}
C {lab_pin.sym} 1820 2230 0 0 {name=l359 lab=COMPXM2}
C {lab_pin.sym} 1820 2200 0 0 {name=l360 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2200 0 0 {name=M89 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 0 {name=l361 lab=COMPXM2}
C {lab_pin.sym} 1980 2200 0 0 {name=l362 lab=SWINB}
C {lab_pin.sym} 2020 2230 0 0 {name=l363 lab=AVSS}
C {lab_pin.sym} 2020 2200 0 0 {name=l364 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2200 0 0 {name=M90 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2170 0 0 {name=l365 lab=VWELL}
C {lab_pin.sym} 2180 2200 0 0 {name=l366 lab=SAMPB}
C {lab_pin.sym} 2220 2230 0 0 {name=l367 lab=COMPX}
C {lab_pin.sym} 2220 2200 0 0 {name=l368 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2200 0 0 {name=M91 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2170 0 0 {name=l369 lab=VWELL}
C {lab_pin.sym} 2380 2200 0 0 {name=l370 lab=ENL}
C {lab_pin.sym} 2420 2230 0 0 {name=l371 lab=COMPX}
C {lab_pin.sym} 2420 2200 0 0 {name=l372 lab=VWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2200 0 0 {name=M92 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2170 0 0 {name=l373 lab=VWELL}
C {lab_pin.sym} 2580 2200 0 0 {name=l374 lab=SWINB}
C {lab_pin.sym} 2620 2230 0 0 {name=l375 lab=COMPX}
C {lab_pin.sym} 2620 2200 0 0 {name=l376 lab=VWELL}
T {vcm switches open at the wake, 0.3 ns and more before the equaliser, so their edge settles first} 0 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=M93 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l377 lab=AVDD}
C {lab_pin.sym} -20 2500 0 0 {name=l378 lab=AB}
C {lab_pin.sym} 20 2530 0 0 {name=l379 lab=BOTXP1}
C {lab_pin.sym} 20 2500 0 0 {name=l380 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2500 0 0 {name=M94 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2470 0 0 {name=l381 lab=BOTX}
C {lab_pin.sym} 180 2500 0 0 {name=l382 lab=AB}
C {lab_pin.sym} 220 2530 0 0 {name=l383 lab=AVSS}
C {lab_pin.sym} 220 2500 0 0 {name=l384 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2500 0 0 {name=M95 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2470 0 0 {name=l385 lab=BOTXP1}
C {lab_pin.sym} 380 2500 0 0 {name=l386 lab=WR}
C {lab_pin.sym} 420 2530 0 0 {name=l387 lab=BOTX}
C {lab_pin.sym} 420 2500 0 0 {name=l388 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2500 0 0 {name=M96 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2470 0 0 {name=l389 lab=BOTX}
C {lab_pin.sym} 580 2500 0 0 {name=l390 lab=WR}
C {lab_pin.sym} 620 2530 0 0 {name=l391 lab=AVSS}
C {lab_pin.sym} 620 2500 0 0 {name=l392 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2500 0 0 {name=M97 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2470 0 0 {name=l393 lab=AVDD}
C {lab_pin.sym} 780 2500 0 0 {name=l394 lab=AB}
C {lab_pin.sym} 820 2530 0 0 {name=l395 lab=EQXP1}
C {lab_pin.sym} 820 2500 0 0 {name=l396 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2500 0 0 {name=M98 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2470 0 0 {name=l397 lab=EQX}
C {lab_pin.sym} 980 2500 0 0 {name=l398 lab=AB}
C {lab_pin.sym} 1020 2530 0 0 {name=l399 lab=AVSS}
C {lab_pin.sym} 1020 2500 0 0 {name=l400 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2500 0 0 {name=M99 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2470 0 0 {name=l401 lab=EQXP1}
C {lab_pin.sym} 1180 2500 0 0 {name=l402 lab=EQE}
C {lab_pin.sym} 1220 2530 0 0 {name=l403 lab=EQX}
C {lab_pin.sym} 1220 2500 0 0 {name=l404 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2500 0 0 {name=M100 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2470 0 0 {name=l405 lab=EQX}
C {lab_pin.sym} 1380 2500 0 0 {name=l406 lab=EQE}
C {lab_pin.sym} 1420 2530 0 0 {name=l407 lab=AVSS}
C {lab_pin.sym} 1420 2500 0 0 {name=l408 lab=AVSS}
T {line drivers} 0 2720 0 0 0.3 0.3 {}
T {every line swings between avss and VWELL, OUT = IN} 0 2750 0 0 0.2 0.2 {}
C {xschem/level_shifter.sym} 100 2870 0 0 {name=x1}
C {lab_pin.sym} 20 2820 0 0 {name=l409 lab=SAMPX}
C {lab_pin.sym} 20 2840 0 0 {name=l410 lab=SAMPB}
C {lab_pin.sym} 20 2860 0 0 {name=l411 lab=VWELL}
C {lab_pin.sym} 20 2880 0 0 {name=l412 lab=AVDD}
C {lab_pin.sym} 20 2900 0 0 {name=l413 lab=AVSS}
C {xschem/level_shifter.sym} 500 2870 0 0 {name=x2}
C {lab_pin.sym} 420 2820 0 0 {name=l414 lab=COMPX}
C {lab_pin.sym} 420 2840 0 0 {name=l415 lab=COMPB}
C {lab_pin.sym} 420 2860 0 0 {name=l416 lab=VWELL}
C {lab_pin.sym} 420 2880 0 0 {name=l417 lab=AVDD}
C {lab_pin.sym} 420 2900 0 0 {name=l418 lab=AVSS}
C {xschem/level_shifter.sym} 900 2870 0 0 {name=x3}
C {lab_pin.sym} 820 2820 0 0 {name=l419 lab=BOTX}
C {lab_pin.sym} 820 2840 0 0 {name=l420 lab=BOT}
C {lab_pin.sym} 820 2860 0 0 {name=l421 lab=VWELL}
C {lab_pin.sym} 820 2880 0 0 {name=l422 lab=AVDD}
C {lab_pin.sym} 820 2900 0 0 {name=l423 lab=AVSS}
C {xschem/level_shifter.sym} 1300 2870 0 0 {name=x4}
C {lab_pin.sym} 1220 2820 0 0 {name=l424 lab=EQX}
C {lab_pin.sym} 1220 2840 0 0 {name=l425 lab=EQ}
C {lab_pin.sym} 1220 2860 0 0 {name=l426 lab=VWELL}
C {lab_pin.sym} 1220 2880 0 0 {name=l427 lab=AVDD}
C {lab_pin.sym} 1220 2900 0 0 {name=l428 lab=AVSS}
T {late enable} 0 3070 0 0 0.3 0.3 {}
T {set by the short delay, so pdb and compb start with whole phases} 0 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=M101 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l429 lab=ENLB}
C {lab_pin.sym} -20 3200 0 0 {name=l430 lab=EN}
C {lab_pin.sym} 20 3230 0 0 {name=l431 lab=LATEn}
C {lab_pin.sym} 20 3200 0 0 {name=l432 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3200 0 0 {name=M102 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 0 {name=l433 lab=LATEn}
C {lab_pin.sym} 180 3200 0 0 {name=l434 lab=ENL}
C {lab_pin.sym} 220 3230 0 0 {name=l435 lab=AVSS}
C {lab_pin.sym} 220 3200 0 0 {name=l436 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3200 0 0 {name=M103 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=l437 lab=LATEn}
C {lab_pin.sym} 380 3200 0 0 {name=l438 lab=A}
C {lab_pin.sym} 420 3230 0 0 {name=l439 lab=AVSS}
C {lab_pin.sym} 420 3200 0 0 {name=l440 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3200 0 0 {name=M104 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=l441 lab=AVDD}
C {lab_pin.sym} 580 3200 0 0 {name=l442 lab=EN}
C {lab_pin.sym} 620 3230 0 0 {name=l443 lab=ENLB}
C {lab_pin.sym} 620 3200 0 0 {name=l444 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3200 0 0 {name=M105 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 0 {name=l445 lab=LATEp}
C {lab_pin.sym} 780 3200 0 0 {name=l446 lab=ENL}
C {lab_pin.sym} 820 3230 0 0 {name=l447 lab=ENLB}
C {lab_pin.sym} 820 3200 0 0 {name=l448 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3200 0 0 {name=M106 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 0 {name=l449 lab=AVDD}
C {lab_pin.sym} 980 3200 0 0 {name=l450 lab=A}
C {lab_pin.sym} 1020 3230 0 0 {name=l451 lab=LATEp}
C {lab_pin.sym} 1020 3200 0 0 {name=l452 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=M107 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=l453 lab=ENL}
C {lab_pin.sym} 1180 3200 0 0 {name=l454 lab=ENLB}
C {lab_pin.sym} 1220 3230 0 0 {name=l455 lab=AVSS}
C {lab_pin.sym} 1220 3200 0 0 {name=l456 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3200 0 0 {name=M108 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3170 0 0 {name=l457 lab=AVDD}
C {lab_pin.sym} 1380 3200 0 0 {name=l458 lab=ENLB}
C {lab_pin.sym} 1420 3230 0 0 {name=l459 lab=ENL}
C {lab_pin.sym} 1420 3200 0 0 {name=l460 lab=AVDD}
T {preamp power-down} 0 3420 0 0 0.3 0.3 {}
T {pdb is low from two gates after the short delay until the wake delay.} 0 3450 0 0 0.2 0.2 {}
T {the header is the sleep switch and holds pdb low with the late enable} 0 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3580 0 0 {name=M109 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3550 0 0 {name=l461 lab=APDD1}
C {lab_pin.sym} -20 3580 0 0 {name=l462 lab=A}
C {lab_pin.sym} 20 3610 0 0 {name=l463 lab=AVSS}
C {lab_pin.sym} 20 3580 0 0 {name=l464 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3580 0 0 {name=M110 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3550 0 0 {name=l465 lab=AVDD}
C {lab_pin.sym} 180 3580 0 0 {name=l466 lab=A}
C {lab_pin.sym} 220 3610 0 0 {name=l467 lab=APDD1}
C {lab_pin.sym} 220 3580 0 0 {name=l468 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3580 0 0 {name=M111 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3550 0 0 {name=l469 lab=APD}
C {lab_pin.sym} 380 3580 0 0 {name=l470 lab=APDD1}
C {lab_pin.sym} 420 3610 0 0 {name=l471 lab=AVSS}
C {lab_pin.sym} 420 3580 0 0 {name=l472 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3580 0 0 {name=M112 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3550 0 0 {name=l473 lab=AVDD}
C {lab_pin.sym} 580 3580 0 0 {name=l474 lab=APDD1}
C {lab_pin.sym} 620 3610 0 0 {name=l475 lab=APD}
C {lab_pin.sym} 620 3580 0 0 {name=l476 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3580 0 0 {name=M113 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3550 0 0 {name=l477 lab=PDB}
C {lab_pin.sym} 780 3580 0 0 {name=l478 lab=APD}
C {lab_pin.sym} 820 3610 0 0 {name=l479 lab=PDBMIDN}
C {lab_pin.sym} 820 3580 0 0 {name=l480 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3580 0 0 {name=M114 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3550 0 0 {name=l481 lab=PDBMIDN}
C {lab_pin.sym} 980 3580 0 0 {name=l482 lab=WB}
C {lab_pin.sym} 1020 3610 0 0 {name=l483 lab=AVSS}
C {lab_pin.sym} 1020 3580 0 0 {name=l484 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3580 0 0 {name=M115 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3550 0 0 {name=l485 lab=PDB}
C {lab_pin.sym} 1180 3580 0 0 {name=l486 lab=ENLB}
C {lab_pin.sym} 1220 3610 0 0 {name=l487 lab=AVSS}
C {lab_pin.sym} 1220 3580 0 0 {name=l488 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3580 0 0 {name=M116 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3550 0 0 {name=l489 lab=AVDD}
C {lab_pin.sym} 1380 3580 0 0 {name=l490 lab=WB}
C {lab_pin.sym} 1420 3610 0 0 {name=l491 lab=PDBMIDP}
C {lab_pin.sym} 1420 3580 0 0 {name=l492 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3580 0 0 {name=M117 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3550 0 0 {name=l493 lab=AVDD}
C {lab_pin.sym} 1580 3580 0 0 {name=l494 lab=APD}
C {lab_pin.sym} 1620 3610 0 0 {name=l495 lab=PDBMIDP}
C {lab_pin.sym} 1620 3580 0 0 {name=l496 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3580 0 0 {name=M118 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3550 0 0 {name=l497 lab=PDBMIDP}
C {lab_pin.sym} 1780 3580 0 0 {name=l498 lab=ENLB}
C {lab_pin.sym} 1820 3610 0 0 {name=l499 lab=PDB}
C {lab_pin.sym} 1820 3580 0 0 {name=l500 lab=AVDD}
T {reset} 0 3800 0 0 0.3 0.3 {}
T {rst and rstb rise with pdb and hold until apd falls after the clock's falling edge, 0.6 ns or more into the compare phase. the awake preamps would otherwise integrate the kick of the floating top plate between sample-off and compare-on, and a rail still settling as the compare switches close. the ENLB stack keeps the wide rst pull-up off in sleep} 0 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3930 0 0 {name=M119 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3900 0 0 {name=l501 lab=RSTB}
C {lab_pin.sym} -20 3930 0 0 {name=l502 lab=APD}
C {lab_pin.sym} 20 3960 0 0 {name=l503 lab=RSTBMID}
C {lab_pin.sym} 20 3930 0 0 {name=l504 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3930 0 0 {name=M120 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3900 0 0 {name=l505 lab=RSTBMID}
C {lab_pin.sym} 180 3930 0 0 {name=l506 lab=APD}
C {lab_pin.sym} 220 3960 0 0 {name=l507 lab=AVSS}
C {lab_pin.sym} 220 3930 0 0 {name=l508 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3930 0 0 {name=M121 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3900 0 0 {name=l509 lab=AVDD}
C {lab_pin.sym} 380 3930 0 0 {name=l510 lab=APD}
C {lab_pin.sym} 420 3960 0 0 {name=l511 lab=RSTB}
C {lab_pin.sym} 420 3930 0 0 {name=l512 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3930 0 0 {name=M122 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3900 0 0 {name=l513 lab=AVDD}
C {lab_pin.sym} 580 3930 0 0 {name=l514 lab=APD}
C {lab_pin.sym} 620 3960 0 0 {name=l515 lab=RSTB}
C {lab_pin.sym} 620 3930 0 0 {name=l516 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3930 0 0 {name=M123 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3900 0 0 {name=l517 lab=RSTX}
C {lab_pin.sym} 780 3930 0 0 {name=l518 lab=APD}
C {lab_pin.sym} 820 3960 0 0 {name=l519 lab=RSTXM1}
C {lab_pin.sym} 820 3930 0 0 {name=l520 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3930 0 0 {name=M124 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3900 0 0 {name=l521 lab=AVDD}
C {lab_pin.sym} 980 3930 0 0 {name=l522 lab=APD}
C {lab_pin.sym} 1020 3960 0 0 {name=l523 lab=RSTX}
C {lab_pin.sym} 1020 3930 0 0 {name=l524 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3930 0 0 {name=M125 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3900 0 0 {name=l525 lab=RSTXM1}
C {lab_pin.sym} 1180 3930 0 0 {name=l526 lab=APD}
C {lab_pin.sym} 1220 3960 0 0 {name=l527 lab=AVSS}
C {lab_pin.sym} 1220 3930 0 0 {name=l528 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3930 0 0 {name=M126 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3900 0 0 {name=l529 lab=AVDD}
C {lab_pin.sym} 1380 3930 0 0 {name=l530 lab=APD}
C {lab_pin.sym} 1420 3960 0 0 {name=l531 lab=RSTX}
C {lab_pin.sym} 1420 3930 0 0 {name=l532 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3930 0 0 {name=M127 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3900 0 0 {name=l533 lab=RST}
C {lab_pin.sym} 1580 3930 0 0 {name=l534 lab=RSTX}
C {lab_pin.sym} 1620 3960 0 0 {name=l535 lab=AVSS}
C {lab_pin.sym} 1620 3930 0 0 {name=l536 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3930 0 0 {name=M128 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3900 0 0 {name=l537 lab=RST}
C {lab_pin.sym} 1780 3930 0 0 {name=l538 lab=ENLB}
C {lab_pin.sym} 1820 3960 0 0 {name=l539 lab=AVSS}
C {lab_pin.sym} 1820 3930 0 0 {name=l540 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3930 0 0 {name=M129 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3900 0 0 {name=l541 lab=AVDD}
C {lab_pin.sym} 1980 3930 0 0 {name=l542 lab=ENLB}
C {lab_pin.sym} 2020 3960 0 0 {name=l543 lab=RSTP}
C {lab_pin.sym} 2020 3930 0 0 {name=l544 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3930 0 0 {name=M130 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3900 0 0 {name=l545 lab=RSTP}
C {lab_pin.sym} 2180 3930 0 0 {name=l546 lab=RSTX}
C {lab_pin.sym} 2220 3960 0 0 {name=l547 lab=RST}
C {lab_pin.sym} 2220 3930 0 0 {name=l548 lab=AVDD}
T {well supply} 0 4150 0 0 0.3 0.3 {}
C {xschem/well_selector.sym} 100 4270 0 0 {name=x5}
C {lab_pin.sym} 20 4220 0 0 {name=l549 lab=AVDD}
C {lab_pin.sym} 20 4240 0 0 {name=l550 lab=VRAIL}
C {lab_pin.sym} 20 4260 0 0 {name=l551 lab=VREF}
C {lab_pin.sym} 20 4280 0 0 {name=l552 lab=EN}
C {lab_pin.sym} 20 4300 0 0 {name=l553 lab=VWELL}
C {lab_pin.sym} 20 4320 0 0 {name=l554 lab=AVSS}
