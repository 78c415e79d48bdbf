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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -670 0 0 {name=l3 lab=AVSS}
C {lab_pin.sym} 20 -700 0 0 {name=l4 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 0 {name=l5 lab=AVDD}
C {lab_pin.sym} 180 -700 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 220 -670 0 0 {name=l7 lab=ENB}
C {lab_pin.sym} 220 -700 0 0 {name=l8 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l9 lab=SET}
C {lab_pin.sym} 380 -700 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 420 -670 0 0 {name=l11 lab=AVSS}
C {lab_pin.sym} 420 -700 0 0 {name=l12 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -700 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -730 0 0 {name=l13 lab=SET}
C {lab_pin.sym} 580 -700 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 620 -670 0 0 {name=l15 lab=AVSS}
C {lab_pin.sym} 620 -700 0 0 {name=l16 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -730 0 0 {name=l17 lab=SETMID}
C {lab_pin.sym} 780 -700 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 820 -670 0 0 {name=l19 lab=SET}
C {lab_pin.sym} 820 -700 0 0 {name=l20 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 0 {name=l21 lab=AVDD}
C {lab_pin.sym} 980 -700 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 1020 -670 0 0 {name=l23 lab=SETMID}
C {lab_pin.sym} 1020 -700 0 0 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -700 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 0 {name=l25 lab=ENSB}
C {lab_pin.sym} 1180 -700 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1220 -670 0 0 {name=l27 lab=SYNCn}
C {lab_pin.sym} 1220 -700 0 0 {name=l28 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -700 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -730 0 0 {name=l29 lab=SYNCn}
C {lab_pin.sym} 1380 -700 0 0 {name=l30 lab=ENS}
C {lab_pin.sym} 1420 -670 0 0 {name=l31 lab=AVSS}
C {lab_pin.sym} 1420 -700 0 0 {name=l32 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -700 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 0 {name=l33 lab=SYNCn}
C {lab_pin.sym} 1580 -700 0 0 {name=l34 lab=SET}
C {lab_pin.sym} 1620 -670 0 0 {name=l35 lab=AVSS}
C {lab_pin.sym} 1620 -700 0 0 {name=l36 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 0 {name=l37 lab=AVDD}
C {lab_pin.sym} 1780 -700 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 1820 -670 0 0 {name=l39 lab=ENSB}
C {lab_pin.sym} 1820 -700 0 0 {name=l40 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -700 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 0 {name=l41 lab=SYNCp}
C {lab_pin.sym} 1980 -700 0 0 {name=l42 lab=ENS}
C {lab_pin.sym} 2020 -670 0 0 {name=l43 lab=ENSB}
C {lab_pin.sym} 2020 -700 0 0 {name=l44 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -700 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -730 0 0 {name=l45 lab=AVDD}
C {lab_pin.sym} 2180 -700 0 0 {name=l46 lab=SET}
C {lab_pin.sym} 2220 -670 0 0 {name=l47 lab=SYNCp}
C {lab_pin.sym} 2220 -700 0 0 {name=l48 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -700 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -730 0 0 {name=l49 lab=ENS}
C {lab_pin.sym} 2380 -700 0 0 {name=l50 lab=ENSB}
C {lab_pin.sym} 2420 -670 0 0 {name=l51 lab=AVSS}
C {lab_pin.sym} 2420 -700 0 0 {name=l52 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -700 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -730 0 0 {name=l53 lab=AVDD}
C {lab_pin.sym} 2580 -700 0 0 {name=l54 lab=ENSB}
C {lab_pin.sym} 2620 -670 0 0 {name=l55 lab=ENS}
C {lab_pin.sym} 2620 -700 0 0 {name=l56 lab=AVDD}
T {clock gate} 0 -500 0 0 0.3 0.3 {}
T {clk next to ground in the stack, so nothing toggles in sleep. sized for the strobe and reset edges} 0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l57 lab=CKB}
C {lab_pin.sym} -20 -400 0 0 {name=l58 lab=ENS}
C {lab_pin.sym} 20 -370 0 0 {name=l59 lab=GATEMID}
C {lab_pin.sym} 20 -400 0 0 {name=l60 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l61 lab=GATEMID}
C {lab_pin.sym} 180 -400 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 220 -370 0 0 {name=l63 lab=AVSS}
C {lab_pin.sym} 220 -400 0 0 {name=l64 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M17 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l65 lab=AVDD}
C {lab_pin.sym} 380 -400 0 0 {name=l66 lab=ENS}
C {lab_pin.sym} 420 -370 0 0 {name=l67 lab=CKB}
C {lab_pin.sym} 420 -400 0 0 {name=l68 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M18 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l69 lab=AVDD}
C {lab_pin.sym} 580 -400 0 0 {name=l70 lab=CLK}
C {lab_pin.sym} 620 -370 0 0 {name=l71 lab=CKB}
C {lab_pin.sym} 620 -400 0 0 {name=l72 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l73 lab=CK}
C {lab_pin.sym} 780 -400 0 0 {name=l74 lab=CKB}
C {lab_pin.sym} 820 -370 0 0 {name=l75 lab=AVSS}
C {lab_pin.sym} 820 -400 0 0 {name=l76 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l77 lab=AVDD}
C {lab_pin.sym} 980 -400 0 0 {name=l78 lab=CKB}
C {lab_pin.sym} 1020 -370 0 0 {name=l79 lab=CK}
C {lab_pin.sym} 1020 -400 0 0 {name=l80 lab=AVDD}
T {delay line} 0 -200 0 0 0.3 0.3 {}
T {two stages, wide for the taps they carry} 0 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l81 lab=D1}
C {lab_pin.sym} -20 -100 0 0 {name=l82 lab=CK}
C {lab_pin.sym} 20 -70 0 0 {name=l83 lab=AVSS}
C {lab_pin.sym} 20 -100 0 0 {name=l84 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l85 lab=AVDD}
C {lab_pin.sym} 180 -100 0 0 {name=l86 lab=CK}
C {lab_pin.sym} 220 -70 0 0 {name=l87 lab=D1}
C {lab_pin.sym} 220 -100 0 0 {name=l88 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l89 lab=D2}
C {lab_pin.sym} 380 -100 0 0 {name=l90 lab=D1}
C {lab_pin.sym} 420 -70 0 0 {name=l91 lab=AVSS}
C {lab_pin.sym} 420 -100 0 0 {name=l92 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M24 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l93 lab=AVDD}
C {lab_pin.sym} 580 -100 0 0 {name=l94 lab=D1}
C {lab_pin.sym} 620 -70 0 0 {name=l95 lab=D2}
C {lab_pin.sym} 620 -100 0 0 {name=l96 lab=AVDD}
T {sample request} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l97 lab=XB}
C {lab_pin.sym} -20 200 0 0 {name=l98 lab=CK}
C {lab_pin.sym} 20 230 0 0 {name=l99 lab=AVSS}
C {lab_pin.sym} 20 200 0 0 {name=l100 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l101 lab=AVDD}
C {lab_pin.sym} 180 200 0 0 {name=l102 lab=CK}
C {lab_pin.sym} 220 230 0 0 {name=l103 lab=XB}
C {lab_pin.sym} 220 200 0 0 {name=l104 lab=AVDD}
T {non-overlap} 0 400 0 0 0.3 0.3 {}
T {each switch waits until the other line itself reads off, so the gap holds at every corner} 0 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l105 lab=COMPOFFB}
C {lab_pin.sym} -20 500 0 0 {name=l106 lab=COMPB}
C {lab_pin.sym} 20 530 0 0 {name=l107 lab=AVSS}
C {lab_pin.sym} 20 500 0 0 {name=l108 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l109 lab=AVDD}
C {lab_pin.sym} 180 500 0 0 {name=l110 lab=COMPB}
C {lab_pin.sym} 220 530 0 0 {name=l111 lab=COMPOFFB}
C {lab_pin.sym} 220 500 0 0 {name=l112 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l113 lab=SAMPOFFB}
C {lab_pin.sym} 380 500 0 0 {name=l114 lab=SAMPB}
C {lab_pin.sym} 420 530 0 0 {name=l115 lab=AVSS}
C {lab_pin.sym} 420 500 0 0 {name=l116 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l117 lab=AVDD}
C {lab_pin.sym} 580 500 0 0 {name=l118 lab=SAMPB}
C {lab_pin.sym} 620 530 0 0 {name=l119 lab=SAMPOFFB}
C {lab_pin.sym} 620 500 0 0 {name=l120 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l121 lab=SAMP}
C {lab_pin.sym} 780 500 0 0 {name=l122 lab=COMPOFFB}
C {lab_pin.sym} 820 530 0 0 {name=l123 lab=AVSS}
C {lab_pin.sym} 820 500 0 0 {name=l124 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l125 lab=SAMP}
C {lab_pin.sym} 980 500 0 0 {name=l126 lab=XB}
C {lab_pin.sym} 1020 530 0 0 {name=l127 lab=AVSS}
C {lab_pin.sym} 1020 500 0 0 {name=l128 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=M33 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l129 lab=SAMPMID}
C {lab_pin.sym} 1180 500 0 0 {name=l130 lab=COMPOFFB}
C {lab_pin.sym} 1220 530 0 0 {name=l131 lab=SAMP}
C {lab_pin.sym} 1220 500 0 0 {name=l132 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=M34 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l133 lab=AVDD}
C {lab_pin.sym} 1380 500 0 0 {name=l134 lab=XB}
C {lab_pin.sym} 1420 530 0 0 {name=l135 lab=SAMPMID}
C {lab_pin.sym} 1420 500 0 0 {name=l136 lab=AVDD}
T {compare request} 0 700 0 0 0.3 0.3 {}
T {clk goes straight in to save two stages before the compare switches open, ENLB holds them open in sleep} 0 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l137 lab=COMP}
C {lab_pin.sym} -20 800 0 0 {name=l138 lab=CLK}
C {lab_pin.sym} 20 830 0 0 {name=l139 lab=AVSS}
C {lab_pin.sym} 20 800 0 0 {name=l140 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l141 lab=COMP}
C {lab_pin.sym} 180 800 0 0 {name=l142 lab=CK}
C {lab_pin.sym} 220 830 0 0 {name=l143 lab=AVSS}
C {lab_pin.sym} 220 800 0 0 {name=l144 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l145 lab=COMP}
C {lab_pin.sym} 380 800 0 0 {name=l146 lab=ENLB}
C {lab_pin.sym} 420 830 0 0 {name=l147 lab=AVSS}
C {lab_pin.sym} 420 800 0 0 {name=l148 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l149 lab=COMP}
C {lab_pin.sym} 580 800 0 0 {name=l150 lab=SAMPOFFB}
C {lab_pin.sym} 620 830 0 0 {name=l151 lab=AVSS}
C {lab_pin.sym} 620 800 0 0 {name=l152 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M39 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l153 lab=AVDD}
C {lab_pin.sym} 780 800 0 0 {name=l154 lab=CLK}
C {lab_pin.sym} 820 830 0 0 {name=l155 lab=COMPM1}
C {lab_pin.sym} 820 800 0 0 {name=l156 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=M40 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l157 lab=COMPM1}
C {lab_pin.sym} 980 800 0 0 {name=l158 lab=CK}
C {lab_pin.sym} 1020 830 0 0 {name=l159 lab=COMPM2}
C {lab_pin.sym} 1020 800 0 0 {name=l160 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l161 lab=COMPM2}
C {lab_pin.sym} 1180 800 0 0 {name=l162 lab=ENLB}
C {lab_pin.sym} 1220 830 0 0 {name=l163 lab=COMPM3}
C {lab_pin.sym} 1220 800 0 0 {name=l164 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l165 lab=COMPM3}
C {lab_pin.sym} 1380 800 0 0 {name=l166 lab=SAMPOFFB}
C {lab_pin.sym} 1420 830 0 0 {name=l167 lab=COMP}
C {lab_pin.sym} 1420 800 0 0 {name=l168 lab=AVDD}
C {xschem/level_shifter.sym} 1700 800 0 0 {name=x1}
C {lab_pin.sym} 1620 750 0 0 {name=l169 lab=SAMP}
C {lab_pin.sym} 1620 770 0 0 {name=l170 lab=SAMPB}
C {lab_pin.sym} 1620 790 0 0 {name=l171 lab=VWELL}
C {lab_pin.sym} 1620 810 0 0 {name=l172 lab=AVDD}
C {lab_pin.sym} 1620 830 0 0 {name=l173 lab=AVSS}
C {xschem/level_shifter.sym} 2100 800 0 0 {name=x2}
C {lab_pin.sym} 2020 750 0 0 {name=l174 lab=COMP}
C {lab_pin.sym} 2020 770 0 0 {name=l175 lab=COMPB}
C {lab_pin.sym} 2020 790 0 0 {name=l176 lab=VWELL}
C {lab_pin.sym} 2020 810 0 0 {name=l177 lab=AVDD}
C {lab_pin.sym} 2020 830 0 0 {name=l178 lab=AVSS}
T {late enable} 0 1000 0 0 0.3 0.3 {}
T {set after the reset tap is high, so pdb and compb start with whole phases} 0 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l179 lab=ENLB}
C {lab_pin.sym} -20 1100 0 0 {name=l180 lab=EN}
C {lab_pin.sym} 20 1130 0 0 {name=l181 lab=LATEn}
C {lab_pin.sym} 20 1100 0 0 {name=l182 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l183 lab=LATEn}
C {lab_pin.sym} 180 1100 0 0 {name=l184 lab=ENL}
C {lab_pin.sym} 220 1130 0 0 {name=l185 lab=AVSS}
C {lab_pin.sym} 220 1100 0 0 {name=l186 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l187 lab=LATEn}
C {lab_pin.sym} 380 1100 0 0 {name=l188 lab=D2}
C {lab_pin.sym} 420 1130 0 0 {name=l189 lab=AVSS}
C {lab_pin.sym} 420 1100 0 0 {name=l190 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l191 lab=AVDD}
C {lab_pin.sym} 580 1100 0 0 {name=l192 lab=EN}
C {lab_pin.sym} 620 1130 0 0 {name=l193 lab=ENLB}
C {lab_pin.sym} 620 1100 0 0 {name=l194 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l195 lab=LATEp}
C {lab_pin.sym} 780 1100 0 0 {name=l196 lab=ENL}
C {lab_pin.sym} 820 1130 0 0 {name=l197 lab=ENLB}
C {lab_pin.sym} 820 1100 0 0 {name=l198 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l199 lab=AVDD}
C {lab_pin.sym} 980 1100 0 0 {name=l200 lab=D2}
C {lab_pin.sym} 1020 1130 0 0 {name=l201 lab=LATEp}
C {lab_pin.sym} 1020 1100 0 0 {name=l202 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l203 lab=ENL}
C {lab_pin.sym} 1180 1100 0 0 {name=l204 lab=ENLB}
C {lab_pin.sym} 1220 1130 0 0 {name=l205 lab=AVSS}
C {lab_pin.sym} 1220 1100 0 0 {name=l206 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l207 lab=AVDD}
C {lab_pin.sym} 1380 1100 0 0 {name=l208 lab=ENLB}
C {lab_pin.sym} 1420 1130 0 0 {name=l209 lab=ENL}
C {lab_pin.sym} 1420 1100 0 0 {name=l210 lab=AVDD}
T {strobe} 0 1300 0 0 0.3 0.3 {}
T {high from clk rise until the late tap falls. only the clock pmos is wide, for a fast rise into 160 ff} 0 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l211 lab=STROBE}
C {lab_pin.sym} -20 1400 0 0 {name=l212 lab=D1}
C {lab_pin.sym} 20 1430 0 0 {name=l213 lab=STROBEMID}
C {lab_pin.sym} 20 1400 0 0 {name=l214 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l215 lab=STROBEMID}
C {lab_pin.sym} 180 1400 0 0 {name=l216 lab=CKB}
C {lab_pin.sym} 220 1430 0 0 {name=l217 lab=AVSS}
C {lab_pin.sym} 220 1400 0 0 {name=l218 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=M53 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l219 lab=AVDD}
C {lab_pin.sym} 380 1400 0 0 {name=l220 lab=CKB}
C {lab_pin.sym} 420 1430 0 0 {name=l221 lab=STROBE}
C {lab_pin.sym} 420 1400 0 0 {name=l222 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l223 lab=AVDD}
C {lab_pin.sym} 580 1400 0 0 {name=l224 lab=D1}
C {lab_pin.sym} 620 1430 0 0 {name=l225 lab=STROBE}
C {lab_pin.sym} 620 1400 0 0 {name=l226 lab=AVDD}
T {reset} 0 1600 0 0 0.3 0.3 {}
T {rst falls two gates and rstb rises one gate after clk falls, the tap devices are small} 0 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=M55 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l227 lab=RST}
C {lab_pin.sym} -20 1700 0 0 {name=l228 lab=CKB}
C {lab_pin.sym} 20 1730 0 0 {name=l229 lab=AVSS}
C {lab_pin.sym} 20 1700 0 0 {name=l230 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 0 {name=l231 lab=RST}
C {lab_pin.sym} 180 1700 0 0 {name=l232 lab=D1}
C {lab_pin.sym} 220 1730 0 0 {name=l233 lab=AVSS}
C {lab_pin.sym} 220 1700 0 0 {name=l234 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1700 0 0 {name=M57 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l235 lab=RSTMID}
C {lab_pin.sym} 380 1700 0 0 {name=l236 lab=CKB}
C {lab_pin.sym} 420 1730 0 0 {name=l237 lab=RST}
C {lab_pin.sym} 420 1700 0 0 {name=l238 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1700 0 0 {name=M58 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=l239 lab=AVDD}
C {lab_pin.sym} 580 1700 0 0 {name=l240 lab=D1}
C {lab_pin.sym} 620 1730 0 0 {name=l241 lab=RSTMID}
C {lab_pin.sym} 620 1700 0 0 {name=l242 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 0 {name=l243 lab=RSTB}
C {lab_pin.sym} 780 1700 0 0 {name=l244 lab=CK}
C {lab_pin.sym} 820 1730 0 0 {name=l245 lab=RSTBMID}
C {lab_pin.sym} 820 1700 0 0 {name=l246 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1700 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 0 {name=l247 lab=RSTBMID}
C {lab_pin.sym} 980 1700 0 0 {name=l248 lab=CLK}
C {lab_pin.sym} 1020 1730 0 0 {name=l249 lab=AVSS}
C {lab_pin.sym} 1020 1700 0 0 {name=l250 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1700 0 0 {name=M61 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l251 lab=AVDD}
C {lab_pin.sym} 1180 1700 0 0 {name=l252 lab=CLK}
C {lab_pin.sym} 1220 1730 0 0 {name=l253 lab=RSTB}
C {lab_pin.sym} 1220 1700 0 0 {name=l254 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1700 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 0 {name=l255 lab=AVDD}
C {lab_pin.sym} 1380 1700 0 0 {name=l256 lab=CK}
C {lab_pin.sym} 1420 1730 0 0 {name=l257 lab=RSTB}
C {lab_pin.sym} 1420 1700 0 0 {name=l258 lab=AVDD}
T {preamp power-down} 0 1900 0 0 0.3 0.3 {}
T {the header is the sleep switch and holds pdb low with the late enable, clk pmos for the fast rise} 0 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l259 lab=PDB}
C {lab_pin.sym} -20 2000 0 0 {name=l260 lab=CK}
C {lab_pin.sym} 20 2030 0 0 {name=l261 lab=PDBMIDN}
C {lab_pin.sym} 20 2000 0 0 {name=l262 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l263 lab=PDBMIDN}
C {lab_pin.sym} 180 2000 0 0 {name=l264 lab=CLK}
C {lab_pin.sym} 220 2030 0 0 {name=l265 lab=AVSS}
C {lab_pin.sym} 220 2000 0 0 {name=l266 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=M65 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l267 lab=PDB}
C {lab_pin.sym} 380 2000 0 0 {name=l268 lab=ENLB}
C {lab_pin.sym} 420 2030 0 0 {name=l269 lab=AVSS}
C {lab_pin.sym} 420 2000 0 0 {name=l270 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=M66 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l271 lab=AVDD}
C {lab_pin.sym} 580 2000 0 0 {name=l272 lab=CLK}
C {lab_pin.sym} 620 2030 0 0 {name=l273 lab=PDBMIDP}
C {lab_pin.sym} 620 2000 0 0 {name=l274 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l275 lab=AVDD}
C {lab_pin.sym} 780 2000 0 0 {name=l276 lab=CK}
C {lab_pin.sym} 820 2030 0 0 {name=l277 lab=PDBMIDP}
C {lab_pin.sym} 820 2000 0 0 {name=l278 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=M68 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l279 lab=PDBMIDP}
C {lab_pin.sym} 980 2000 0 0 {name=l280 lab=ENLB}
C {lab_pin.sym} 1020 2030 0 0 {name=l281 lab=PDB}
C {lab_pin.sym} 1020 2000 0 0 {name=l282 lab=AVDD}
T {bottom plate and equaliser} 0 2200 0 0 0.3 0.3 {}
T {the weak eq pre-driver makes eq open about 50 ps after bot} 0 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l283 lab=BOTB}
C {lab_pin.sym} -20 2300 0 0 {name=l284 lab=CK}
C {lab_pin.sym} 20 2330 0 0 {name=l285 lab=AVSS}
C {lab_pin.sym} 20 2300 0 0 {name=l286 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2300 0 0 {name=M70 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2270 0 0 {name=l287 lab=AVDD}
C {lab_pin.sym} 180 2300 0 0 {name=l288 lab=CK}
C {lab_pin.sym} 220 2330 0 0 {name=l289 lab=BOTB}
C {lab_pin.sym} 220 2300 0 0 {name=l290 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2300 0 0 {name=M71 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2270 0 0 {name=l291 lab=BOT}
C {lab_pin.sym} 380 2300 0 0 {name=l292 lab=BOTB}
C {lab_pin.sym} 420 2330 0 0 {name=l293 lab=AVSS}
C {lab_pin.sym} 420 2300 0 0 {name=l294 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2300 0 0 {name=M72 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2270 0 0 {name=l295 lab=AVDD}
C {lab_pin.sym} 580 2300 0 0 {name=l296 lab=BOTB}
C {lab_pin.sym} 620 2330 0 0 {name=l297 lab=BOT}
C {lab_pin.sym} 620 2300 0 0 {name=l298 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2300 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2270 0 0 {name=l299 lab=EQB}
C {lab_pin.sym} 780 2300 0 0 {name=l300 lab=CK}
C {lab_pin.sym} 820 2330 0 0 {name=l301 lab=AVSS}
C {lab_pin.sym} 820 2300 0 0 {name=l302 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2300 0 0 {name=M74 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 0 {name=l303 lab=AVDD}
C {lab_pin.sym} 980 2300 0 0 {name=l304 lab=CK}
C {lab_pin.sym} 1020 2330 0 0 {name=l305 lab=EQB}
C {lab_pin.sym} 1020 2300 0 0 {name=l306 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2300 0 0 {name=M75 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 0 {name=l307 lab=EQ}
C {lab_pin.sym} 1180 2300 0 0 {name=l308 lab=EQB}
C {lab_pin.sym} 1220 2330 0 0 {name=l309 lab=AVSS}
C {lab_pin.sym} 1220 2300 0 0 {name=l310 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2300 0 0 {name=M76 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 0 {name=l311 lab=AVDD}
C {lab_pin.sym} 1380 2300 0 0 {name=l312 lab=EQB}
C {lab_pin.sym} 1420 2330 0 0 {name=l313 lab=EQ}
C {lab_pin.sym} 1420 2300 0 0 {name=l314 lab=AVDD}
T {well supply} 0 2500 0 0 0.3 0.3 {}
C {xschem/well_selector.sym} 100 2600 0 0 {name=x3}
C {lab_pin.sym} 20 2550 0 0 {name=l315 lab=AVDD}
C {lab_pin.sym} 20 2570 0 0 {name=l316 lab=VRAIL}
C {lab_pin.sym} 20 2590 0 0 {name=l317 lab=VREF}
C {lab_pin.sym} 20 2610 0 0 {name=l318 lab=VWELL}
C {lab_pin.sym} 20 2630 0 0 {name=l319 lab=AVSS}
