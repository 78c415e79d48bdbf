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
T {clk low with ENS low stops the clock here, and clk sits next to ground in the stack so nothing toggles in sleep} 0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l57 lab=CKB}
C {lab_pin.sym} -20 -400 0 0 {name=l58 lab=ENS}
C {lab_pin.sym} 20 -370 0 0 {name=l59 lab=GATEMID}
C {lab_pin.sym} 20 -400 0 0 {name=l60 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l61 lab=GATEMID}
C {lab_pin.sym} 180 -400 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 220 -370 0 0 {name=l63 lab=AVSS}
C {lab_pin.sym} 220 -400 0 0 {name=l64 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l65 lab=AVDD}
C {lab_pin.sym} 380 -400 0 0 {name=l66 lab=ENS}
C {lab_pin.sym} 420 -370 0 0 {name=l67 lab=CKB}
C {lab_pin.sym} 420 -400 0 0 {name=l68 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l69 lab=AVDD}
C {lab_pin.sym} 580 -400 0 0 {name=l70 lab=CLK}
C {lab_pin.sym} 620 -370 0 0 {name=l71 lab=CKB}
C {lab_pin.sym} 620 -400 0 0 {name=l72 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l73 lab=CK}
C {lab_pin.sym} 780 -400 0 0 {name=l74 lab=CKB}
C {lab_pin.sym} 820 -370 0 0 {name=l75 lab=AVSS}
C {lab_pin.sym} 820 -400 0 0 {name=l76 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M20 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l77 lab=AVDD}
C {lab_pin.sym} 980 -400 0 0 {name=l78 lab=CKB}
C {lab_pin.sym} 1020 -370 0 0 {name=l79 lab=CK}
C {lab_pin.sym} 1020 -400 0 0 {name=l80 lab=AVDD}
T {delay line} 0 -200 0 0 0.3 0.3 {}
T {stacked minimum devices, slow per stage and low in leakage} 0 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l81 lab=D1}
C {lab_pin.sym} -20 -100 0 0 {name=l82 lab=CK}
C {lab_pin.sym} 20 -70 0 0 {name=l83 lab=DS1n}
C {lab_pin.sym} 20 -100 0 0 {name=l84 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l85 lab=DS1n}
C {lab_pin.sym} 180 -100 0 0 {name=l86 lab=CK}
C {lab_pin.sym} 220 -70 0 0 {name=l87 lab=AVSS}
C {lab_pin.sym} 220 -100 0 0 {name=l88 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l89 lab=DS1p}
C {lab_pin.sym} 380 -100 0 0 {name=l90 lab=CK}
C {lab_pin.sym} 420 -70 0 0 {name=l91 lab=D1}
C {lab_pin.sym} 420 -100 0 0 {name=l92 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l93 lab=AVDD}
C {lab_pin.sym} 580 -100 0 0 {name=l94 lab=CK}
C {lab_pin.sym} 620 -70 0 0 {name=l95 lab=DS1p}
C {lab_pin.sym} 620 -100 0 0 {name=l96 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l97 lab=D2}
C {lab_pin.sym} 780 -100 0 0 {name=l98 lab=D1}
C {lab_pin.sym} 820 -70 0 0 {name=l99 lab=DS2n}
C {lab_pin.sym} 820 -100 0 0 {name=l100 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l101 lab=DS2n}
C {lab_pin.sym} 980 -100 0 0 {name=l102 lab=D1}
C {lab_pin.sym} 1020 -70 0 0 {name=l103 lab=AVSS}
C {lab_pin.sym} 1020 -100 0 0 {name=l104 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l105 lab=DS2p}
C {lab_pin.sym} 1180 -100 0 0 {name=l106 lab=D1}
C {lab_pin.sym} 1220 -70 0 0 {name=l107 lab=D2}
C {lab_pin.sym} 1220 -100 0 0 {name=l108 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l109 lab=AVDD}
C {lab_pin.sym} 1380 -100 0 0 {name=l110 lab=D1}
C {lab_pin.sym} 1420 -70 0 0 {name=l111 lab=DS2p}
C {lab_pin.sym} 1420 -100 0 0 {name=l112 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l113 lab=D3}
C {lab_pin.sym} 1580 -100 0 0 {name=l114 lab=D2}
C {lab_pin.sym} 1620 -70 0 0 {name=l115 lab=DS3n}
C {lab_pin.sym} 1620 -100 0 0 {name=l116 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l117 lab=DS3n}
C {lab_pin.sym} 1780 -100 0 0 {name=l118 lab=D2}
C {lab_pin.sym} 1820 -70 0 0 {name=l119 lab=AVSS}
C {lab_pin.sym} 1820 -100 0 0 {name=l120 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l121 lab=DS3p}
C {lab_pin.sym} 1980 -100 0 0 {name=l122 lab=D2}
C {lab_pin.sym} 2020 -70 0 0 {name=l123 lab=D3}
C {lab_pin.sym} 2020 -100 0 0 {name=l124 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=l125 lab=AVDD}
C {lab_pin.sym} 2180 -100 0 0 {name=l126 lab=D2}
C {lab_pin.sym} 2220 -70 0 0 {name=l127 lab=DS3p}
C {lab_pin.sym} 2220 -100 0 0 {name=l128 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l129 lab=D4}
C {lab_pin.sym} 2380 -100 0 0 {name=l130 lab=D3}
C {lab_pin.sym} 2420 -70 0 0 {name=l131 lab=DS4n}
C {lab_pin.sym} 2420 -100 0 0 {name=l132 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -100 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 0 {name=l133 lab=DS4n}
C {lab_pin.sym} 2580 -100 0 0 {name=l134 lab=D3}
C {lab_pin.sym} 2620 -70 0 0 {name=l135 lab=AVSS}
C {lab_pin.sym} 2620 -100 0 0 {name=l136 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 0 {name=l137 lab=DS4p}
C {lab_pin.sym} 2780 -100 0 0 {name=l138 lab=D3}
C {lab_pin.sym} 2820 -70 0 0 {name=l139 lab=D4}
C {lab_pin.sym} 2820 -100 0 0 {name=l140 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 0 {name=l141 lab=AVDD}
C {lab_pin.sym} 2980 -100 0 0 {name=l142 lab=D3}
C {lab_pin.sym} 3020 -70 0 0 {name=l143 lab=DS4p}
C {lab_pin.sym} 3020 -100 0 0 {name=l144 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l145 lab=D5}
C {lab_pin.sym} -20 40 0 0 {name=l146 lab=D4}
C {lab_pin.sym} 20 70 0 0 {name=l147 lab=DS5n}
C {lab_pin.sym} 20 40 0 0 {name=l148 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 0 {name=l149 lab=DS5n}
C {lab_pin.sym} 180 40 0 0 {name=l150 lab=D4}
C {lab_pin.sym} 220 70 0 0 {name=l151 lab=AVSS}
C {lab_pin.sym} 220 40 0 0 {name=l152 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 40 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 0 {name=l153 lab=DS5p}
C {lab_pin.sym} 380 40 0 0 {name=l154 lab=D4}
C {lab_pin.sym} 420 70 0 0 {name=l155 lab=D5}
C {lab_pin.sym} 420 40 0 0 {name=l156 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 40 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 0 {name=l157 lab=AVDD}
C {lab_pin.sym} 580 40 0 0 {name=l158 lab=D4}
C {lab_pin.sym} 620 70 0 0 {name=l159 lab=DS5p}
C {lab_pin.sym} 620 40 0 0 {name=l160 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 10 0 0 {name=l161 lab=D6}
C {lab_pin.sym} 780 40 0 0 {name=l162 lab=D5}
C {lab_pin.sym} 820 70 0 0 {name=l163 lab=DS6n}
C {lab_pin.sym} 820 40 0 0 {name=l164 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 0 {name=l165 lab=DS6n}
C {lab_pin.sym} 980 40 0 0 {name=l166 lab=D5}
C {lab_pin.sym} 1020 70 0 0 {name=l167 lab=AVSS}
C {lab_pin.sym} 1020 40 0 0 {name=l168 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 40 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 10 0 0 {name=l169 lab=DS6p}
C {lab_pin.sym} 1180 40 0 0 {name=l170 lab=D5}
C {lab_pin.sym} 1220 70 0 0 {name=l171 lab=D6}
C {lab_pin.sym} 1220 40 0 0 {name=l172 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 40 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 10 0 0 {name=l173 lab=AVDD}
C {lab_pin.sym} 1380 40 0 0 {name=l174 lab=D5}
C {lab_pin.sym} 1420 70 0 0 {name=l175 lab=DS6p}
C {lab_pin.sym} 1420 40 0 0 {name=l176 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 40 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 10 0 0 {name=l177 lab=D7}
C {lab_pin.sym} 1580 40 0 0 {name=l178 lab=D6}
C {lab_pin.sym} 1620 70 0 0 {name=l179 lab=DS7n}
C {lab_pin.sym} 1620 40 0 0 {name=l180 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 40 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 10 0 0 {name=l181 lab=DS7n}
C {lab_pin.sym} 1780 40 0 0 {name=l182 lab=D6}
C {lab_pin.sym} 1820 70 0 0 {name=l183 lab=AVSS}
C {lab_pin.sym} 1820 40 0 0 {name=l184 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 40 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 10 0 0 {name=l185 lab=DS7p}
C {lab_pin.sym} 1980 40 0 0 {name=l186 lab=D6}
C {lab_pin.sym} 2020 70 0 0 {name=l187 lab=D7}
C {lab_pin.sym} 2020 40 0 0 {name=l188 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 40 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 10 0 0 {name=l189 lab=AVDD}
C {lab_pin.sym} 2180 40 0 0 {name=l190 lab=D6}
C {lab_pin.sym} 2220 70 0 0 {name=l191 lab=DS7p}
C {lab_pin.sym} 2220 40 0 0 {name=l192 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 40 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 10 0 0 {name=l193 lab=D8}
C {lab_pin.sym} 2380 40 0 0 {name=l194 lab=D7}
C {lab_pin.sym} 2420 70 0 0 {name=l195 lab=DS8n}
C {lab_pin.sym} 2420 40 0 0 {name=l196 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 40 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 10 0 0 {name=l197 lab=DS8n}
C {lab_pin.sym} 2580 40 0 0 {name=l198 lab=D7}
C {lab_pin.sym} 2620 70 0 0 {name=l199 lab=AVSS}
C {lab_pin.sym} 2620 40 0 0 {name=l200 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 40 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 10 0 0 {name=l201 lab=DS8p}
C {lab_pin.sym} 2780 40 0 0 {name=l202 lab=D7}
C {lab_pin.sym} 2820 70 0 0 {name=l203 lab=D8}
C {lab_pin.sym} 2820 40 0 0 {name=l204 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 40 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 10 0 0 {name=l205 lab=AVDD}
C {lab_pin.sym} 2980 40 0 0 {name=l206 lab=D7}
C {lab_pin.sym} 3020 70 0 0 {name=l207 lab=DS8p}
C {lab_pin.sym} 3020 40 0 0 {name=l208 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l209 lab=D9}
C {lab_pin.sym} -20 180 0 0 {name=l210 lab=D8}
C {lab_pin.sym} 20 210 0 0 {name=l211 lab=DS9n}
C {lab_pin.sym} 20 180 0 0 {name=l212 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 0 {name=l213 lab=DS9n}
C {lab_pin.sym} 180 180 0 0 {name=l214 lab=D8}
C {lab_pin.sym} 220 210 0 0 {name=l215 lab=AVSS}
C {lab_pin.sym} 220 180 0 0 {name=l216 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 180 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 0 {name=l217 lab=DS9p}
C {lab_pin.sym} 380 180 0 0 {name=l218 lab=D8}
C {lab_pin.sym} 420 210 0 0 {name=l219 lab=D9}
C {lab_pin.sym} 420 180 0 0 {name=l220 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 180 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 0 {name=l221 lab=AVDD}
C {lab_pin.sym} 580 180 0 0 {name=l222 lab=D8}
C {lab_pin.sym} 620 210 0 0 {name=l223 lab=DS9p}
C {lab_pin.sym} 620 180 0 0 {name=l224 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 0 {name=l225 lab=D10}
C {lab_pin.sym} 780 180 0 0 {name=l226 lab=D9}
C {lab_pin.sym} 820 210 0 0 {name=l227 lab=DS10n}
C {lab_pin.sym} 820 180 0 0 {name=l228 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 150 0 0 {name=l229 lab=DS10n}
C {lab_pin.sym} 980 180 0 0 {name=l230 lab=D9}
C {lab_pin.sym} 1020 210 0 0 {name=l231 lab=AVSS}
C {lab_pin.sym} 1020 180 0 0 {name=l232 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 180 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 150 0 0 {name=l233 lab=DS10p}
C {lab_pin.sym} 1180 180 0 0 {name=l234 lab=D9}
C {lab_pin.sym} 1220 210 0 0 {name=l235 lab=D10}
C {lab_pin.sym} 1220 180 0 0 {name=l236 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 180 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 150 0 0 {name=l237 lab=AVDD}
C {lab_pin.sym} 1380 180 0 0 {name=l238 lab=D9}
C {lab_pin.sym} 1420 210 0 0 {name=l239 lab=DS10p}
C {lab_pin.sym} 1420 180 0 0 {name=l240 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 180 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 150 0 0 {name=l241 lab=D11}
C {lab_pin.sym} 1580 180 0 0 {name=l242 lab=D10}
C {lab_pin.sym} 1620 210 0 0 {name=l243 lab=DS11n}
C {lab_pin.sym} 1620 180 0 0 {name=l244 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 180 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 150 0 0 {name=l245 lab=DS11n}
C {lab_pin.sym} 1780 180 0 0 {name=l246 lab=D10}
C {lab_pin.sym} 1820 210 0 0 {name=l247 lab=AVSS}
C {lab_pin.sym} 1820 180 0 0 {name=l248 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 180 0 0 {name=M63 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 150 0 0 {name=l249 lab=DS11p}
C {lab_pin.sym} 1980 180 0 0 {name=l250 lab=D10}
C {lab_pin.sym} 2020 210 0 0 {name=l251 lab=D11}
C {lab_pin.sym} 2020 180 0 0 {name=l252 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 180 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 150 0 0 {name=l253 lab=AVDD}
C {lab_pin.sym} 2180 180 0 0 {name=l254 lab=D10}
C {lab_pin.sym} 2220 210 0 0 {name=l255 lab=DS11p}
C {lab_pin.sym} 2220 180 0 0 {name=l256 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 180 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 150 0 0 {name=l257 lab=D12}
C {lab_pin.sym} 2380 180 0 0 {name=l258 lab=D11}
C {lab_pin.sym} 2420 210 0 0 {name=l259 lab=DS12n}
C {lab_pin.sym} 2420 180 0 0 {name=l260 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 180 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 150 0 0 {name=l261 lab=DS12n}
C {lab_pin.sym} 2580 180 0 0 {name=l262 lab=D11}
C {lab_pin.sym} 2620 210 0 0 {name=l263 lab=AVSS}
C {lab_pin.sym} 2620 180 0 0 {name=l264 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 180 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 150 0 0 {name=l265 lab=DS12p}
C {lab_pin.sym} 2780 180 0 0 {name=l266 lab=D11}
C {lab_pin.sym} 2820 210 0 0 {name=l267 lab=D12}
C {lab_pin.sym} 2820 180 0 0 {name=l268 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 180 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 150 0 0 {name=l269 lab=AVDD}
C {lab_pin.sym} 2980 180 0 0 {name=l270 lab=D11}
C {lab_pin.sym} 3020 210 0 0 {name=l271 lab=DS12p}
C {lab_pin.sym} 3020 180 0 0 {name=l272 lab=AVDD}
T {sample request} 0 380 0 0 0.3 0.3 {}
T {rises with the early tap, falls with the late one} 0 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l273 lab=XB}
C {lab_pin.sym} -20 480 0 0 {name=l274 lab=D4}
C {lab_pin.sym} 20 510 0 0 {name=l275 lab=AVSS}
C {lab_pin.sym} 20 480 0 0 {name=l276 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l277 lab=XB}
C {lab_pin.sym} 180 480 0 0 {name=l278 lab=D10}
C {lab_pin.sym} 220 510 0 0 {name=l279 lab=AVSS}
C {lab_pin.sym} 220 480 0 0 {name=l280 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=M71 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l281 lab=REQMID}
C {lab_pin.sym} 380 480 0 0 {name=l282 lab=D4}
C {lab_pin.sym} 420 510 0 0 {name=l283 lab=XB}
C {lab_pin.sym} 420 480 0 0 {name=l284 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=M72 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l285 lab=AVDD}
C {lab_pin.sym} 580 480 0 0 {name=l286 lab=D10}
C {lab_pin.sym} 620 510 0 0 {name=l287 lab=REQMID}
C {lab_pin.sym} 620 480 0 0 {name=l288 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l289 lab=X}
C {lab_pin.sym} 780 480 0 0 {name=l290 lab=XB}
C {lab_pin.sym} 820 510 0 0 {name=l291 lab=AVSS}
C {lab_pin.sym} 820 480 0 0 {name=l292 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=M74 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l293 lab=AVDD}
C {lab_pin.sym} 980 480 0 0 {name=l294 lab=XB}
C {lab_pin.sym} 1020 510 0 0 {name=l295 lab=X}
C {lab_pin.sym} 1020 480 0 0 {name=l296 lab=AVDD}
T {non-overlap} 0 680 0 0 0.3 0.3 {}
T {each switch waits for the other line itself to read off, so the gap holds at every corner} 0 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M75 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l297 lab=SAMPBI}
C {lab_pin.sym} -20 780 0 0 {name=l298 lab=X}
C {lab_pin.sym} 20 810 0 0 {name=l299 lab=SAMPMID}
C {lab_pin.sym} 20 780 0 0 {name=l300 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=M76 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l301 lab=SAMPMID}
C {lab_pin.sym} 180 780 0 0 {name=l302 lab=COMPB}
C {lab_pin.sym} 220 810 0 0 {name=l303 lab=AVSS}
C {lab_pin.sym} 220 780 0 0 {name=l304 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=M77 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l305 lab=AVDD}
C {lab_pin.sym} 380 780 0 0 {name=l306 lab=X}
C {lab_pin.sym} 420 810 0 0 {name=l307 lab=SAMPBI}
C {lab_pin.sym} 420 780 0 0 {name=l308 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=M78 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l309 lab=AVDD}
C {lab_pin.sym} 580 780 0 0 {name=l310 lab=COMPB}
C {lab_pin.sym} 620 810 0 0 {name=l311 lab=SAMPBI}
C {lab_pin.sym} 620 780 0 0 {name=l312 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M79 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l313 lab=COMPBI}
C {lab_pin.sym} 780 780 0 0 {name=l314 lab=XB}
C {lab_pin.sym} 820 810 0 0 {name=l315 lab=COMPMID1}
C {lab_pin.sym} 820 780 0 0 {name=l316 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 780 0 0 {name=M80 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 750 0 0 {name=l317 lab=COMPMID1}
C {lab_pin.sym} 980 780 0 0 {name=l318 lab=SAMPB}
C {lab_pin.sym} 1020 810 0 0 {name=l319 lab=COMPMID2}
C {lab_pin.sym} 1020 780 0 0 {name=l320 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M81 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l321 lab=COMPMID2}
C {lab_pin.sym} 1180 780 0 0 {name=l322 lab=ENL}
C {lab_pin.sym} 1220 810 0 0 {name=l323 lab=AVSS}
C {lab_pin.sym} 1220 780 0 0 {name=l324 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=M82 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 750 0 0 {name=l325 lab=AVDD}
C {lab_pin.sym} 1380 780 0 0 {name=l326 lab=XB}
C {lab_pin.sym} 1420 810 0 0 {name=l327 lab=COMPBI}
C {lab_pin.sym} 1420 780 0 0 {name=l328 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l329 lab=AVDD}
C {lab_pin.sym} 1580 780 0 0 {name=l330 lab=SAMPB}
C {lab_pin.sym} 1620 810 0 0 {name=l331 lab=COMPBI}
C {lab_pin.sym} 1620 780 0 0 {name=l332 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l333 lab=AVDD}
C {lab_pin.sym} 1780 780 0 0 {name=l334 lab=ENL}
C {lab_pin.sym} 1820 810 0 0 {name=l335 lab=COMPBI}
C {lab_pin.sym} 1820 780 0 0 {name=l336 lab=AVDD}
C {xschem/level_shifter.sym} 2100 780 0 0 {name=x1}
C {lab_pin.sym} 2020 730 0 0 {name=l337 lab=SAMPBI}
C {lab_pin.sym} 2020 750 0 0 {name=l338 lab=SAMPB}
C {lab_pin.sym} 2020 770 0 0 {name=l339 lab=VWELL}
C {lab_pin.sym} 2020 790 0 0 {name=l340 lab=AVDD}
C {lab_pin.sym} 2020 810 0 0 {name=l341 lab=AVSS}
C {xschem/level_shifter.sym} 2500 780 0 0 {name=x2}
C {lab_pin.sym} 2420 730 0 0 {name=l342 lab=COMPBI}
C {lab_pin.sym} 2420 750 0 0 {name=l343 lab=COMPB}
C {lab_pin.sym} 2420 770 0 0 {name=l344 lab=VWELL}
C {lab_pin.sym} 2420 790 0 0 {name=l345 lab=AVDD}
C {lab_pin.sym} 2420 810 0 0 {name=l346 lab=AVSS}
T {late enable} 0 980 0 0 0.3 0.3 {}
T {set by the first delayed pulse, so pdb and compb start with whole phases} 0 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=M85 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l347 lab=ENLB}
C {lab_pin.sym} -20 1080 0 0 {name=l348 lab=EN}
C {lab_pin.sym} 20 1110 0 0 {name=l349 lab=LATEn}
C {lab_pin.sym} 20 1080 0 0 {name=l350 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1080 0 0 {name=M86 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1050 0 0 {name=l351 lab=LATEn}
C {lab_pin.sym} 180 1080 0 0 {name=l352 lab=ENL}
C {lab_pin.sym} 220 1110 0 0 {name=l353 lab=AVSS}
C {lab_pin.sym} 220 1080 0 0 {name=l354 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1080 0 0 {name=M87 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1050 0 0 {name=l355 lab=LATEn}
C {lab_pin.sym} 380 1080 0 0 {name=l356 lab=D10}
C {lab_pin.sym} 420 1110 0 0 {name=l357 lab=AVSS}
C {lab_pin.sym} 420 1080 0 0 {name=l358 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1080 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1050 0 0 {name=l359 lab=AVDD}
C {lab_pin.sym} 580 1080 0 0 {name=l360 lab=EN}
C {lab_pin.sym} 620 1110 0 0 {name=l361 lab=ENLB}
C {lab_pin.sym} 620 1080 0 0 {name=l362 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1080 0 0 {name=M89 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1050 0 0 {name=l363 lab=LATEp}
C {lab_pin.sym} 780 1080 0 0 {name=l364 lab=ENL}
C {lab_pin.sym} 820 1110 0 0 {name=l365 lab=ENLB}
C {lab_pin.sym} 820 1080 0 0 {name=l366 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1080 0 0 {name=M90 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1050 0 0 {name=l367 lab=AVDD}
C {lab_pin.sym} 980 1080 0 0 {name=l368 lab=D10}
C {lab_pin.sym} 1020 1110 0 0 {name=l369 lab=LATEp}
C {lab_pin.sym} 1020 1080 0 0 {name=l370 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1080 0 0 {name=M91 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1050 0 0 {name=l371 lab=ENL}
C {lab_pin.sym} 1180 1080 0 0 {name=l372 lab=ENLB}
C {lab_pin.sym} 1220 1110 0 0 {name=l373 lab=AVSS}
C {lab_pin.sym} 1220 1080 0 0 {name=l374 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1080 0 0 {name=M92 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1050 0 0 {name=l375 lab=AVDD}
C {lab_pin.sym} 1380 1080 0 0 {name=l376 lab=ENLB}
C {lab_pin.sym} 1420 1110 0 0 {name=l377 lab=ENL}
C {lab_pin.sym} 1420 1080 0 0 {name=l378 lab=AVDD}
T {strobe} 0 1280 0 0 0.3 0.3 {}
T {two inputs high from clk rise to the end of sampling} 0 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1380 0 0 {name=M93 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l379 lab=STROBE}
C {lab_pin.sym} -20 1380 0 0 {name=l380 lab=SAMPBI}
C {lab_pin.sym} 20 1410 0 0 {name=l381 lab=STROBEMID}
C {lab_pin.sym} 20 1380 0 0 {name=l382 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1380 0 0 {name=M94 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1350 0 0 {name=l383 lab=STROBEMID}
C {lab_pin.sym} 180 1380 0 0 {name=l384 lab=CKB}
C {lab_pin.sym} 220 1410 0 0 {name=l385 lab=AVSS}
C {lab_pin.sym} 220 1380 0 0 {name=l386 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1380 0 0 {name=M95 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1350 0 0 {name=l387 lab=AVDD}
C {lab_pin.sym} 380 1380 0 0 {name=l388 lab=SAMPBI}
C {lab_pin.sym} 420 1410 0 0 {name=l389 lab=STROBE}
C {lab_pin.sym} 420 1380 0 0 {name=l390 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1380 0 0 {name=M96 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1350 0 0 {name=l391 lab=AVDD}
C {lab_pin.sym} 580 1380 0 0 {name=l392 lab=CKB}
C {lab_pin.sym} 620 1410 0 0 {name=l393 lab=STROBE}
C {lab_pin.sym} 620 1380 0 0 {name=l394 lab=AVDD}
T {reset} 0 1580 0 0 0.3 0.3 {}
T {fast edge from clk fall} 0 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=M97 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l395 lab=RST}
C {lab_pin.sym} -20 1680 0 0 {name=l396 lab=CKB}
C {lab_pin.sym} 20 1710 0 0 {name=l397 lab=AVSS}
C {lab_pin.sym} 20 1680 0 0 {name=l398 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1680 0 0 {name=M98 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1650 0 0 {name=l399 lab=RST}
C {lab_pin.sym} 180 1680 0 0 {name=l400 lab=D11}
C {lab_pin.sym} 220 1710 0 0 {name=l401 lab=AVSS}
C {lab_pin.sym} 220 1680 0 0 {name=l402 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1680 0 0 {name=M99 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1650 0 0 {name=l403 lab=RSTMID}
C {lab_pin.sym} 380 1680 0 0 {name=l404 lab=CKB}
C {lab_pin.sym} 420 1710 0 0 {name=l405 lab=RST}
C {lab_pin.sym} 420 1680 0 0 {name=l406 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1680 0 0 {name=M100 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1650 0 0 {name=l407 lab=AVDD}
C {lab_pin.sym} 580 1680 0 0 {name=l408 lab=D11}
C {lab_pin.sym} 620 1710 0 0 {name=l409 lab=RSTMID}
C {lab_pin.sym} 620 1680 0 0 {name=l410 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1680 0 0 {name=M101 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1650 0 0 {name=l411 lab=RSTB}
C {lab_pin.sym} 780 1680 0 0 {name=l412 lab=D10}
C {lab_pin.sym} 820 1710 0 0 {name=l413 lab=RSTBMID}
C {lab_pin.sym} 820 1680 0 0 {name=l414 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1680 0 0 {name=M102 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1650 0 0 {name=l415 lab=RSTBMID}
C {lab_pin.sym} 980 1680 0 0 {name=l416 lab=CK}
C {lab_pin.sym} 1020 1710 0 0 {name=l417 lab=AVSS}
C {lab_pin.sym} 1020 1680 0 0 {name=l418 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1680 0 0 {name=M103 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 0 {name=l419 lab=AVDD}
C {lab_pin.sym} 1180 1680 0 0 {name=l420 lab=D10}
C {lab_pin.sym} 1220 1710 0 0 {name=l421 lab=RSTB}
C {lab_pin.sym} 1220 1680 0 0 {name=l422 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1680 0 0 {name=M104 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1650 0 0 {name=l423 lab=AVDD}
C {lab_pin.sym} 1380 1680 0 0 {name=l424 lab=CK}
C {lab_pin.sym} 1420 1710 0 0 {name=l425 lab=RSTB}
C {lab_pin.sym} 1420 1680 0 0 {name=l426 lab=AVDD}
T {preamp power-down} 0 1880 0 0 0.3 0.3 {}
T {forced low by the late enable} 0 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=M105 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l427 lab=PDB}
C {lab_pin.sym} -20 1980 0 0 {name=l428 lab=D10}
C {lab_pin.sym} 20 2010 0 0 {name=l429 lab=PDBMIDn}
C {lab_pin.sym} 20 1980 0 0 {name=l430 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1980 0 0 {name=M106 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1950 0 0 {name=l431 lab=PDBMIDn}
C {lab_pin.sym} 180 1980 0 0 {name=l432 lab=CK}
C {lab_pin.sym} 220 2010 0 0 {name=l433 lab=AVSS}
C {lab_pin.sym} 220 1980 0 0 {name=l434 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1980 0 0 {name=M107 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1950 0 0 {name=l435 lab=PDB}
C {lab_pin.sym} 380 1980 0 0 {name=l436 lab=ENLB}
C {lab_pin.sym} 420 2010 0 0 {name=l437 lab=AVSS}
C {lab_pin.sym} 420 1980 0 0 {name=l438 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1980 0 0 {name=M108 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1950 0 0 {name=l439 lab=AVDD}
C {lab_pin.sym} 580 1980 0 0 {name=l440 lab=D10}
C {lab_pin.sym} 620 2010 0 0 {name=l441 lab=PDBMIDp}
C {lab_pin.sym} 620 1980 0 0 {name=l442 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1980 0 0 {name=M109 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1950 0 0 {name=l443 lab=AVDD}
C {lab_pin.sym} 780 1980 0 0 {name=l444 lab=CK}
C {lab_pin.sym} 820 2010 0 0 {name=l445 lab=PDBMIDp}
C {lab_pin.sym} 820 1980 0 0 {name=l446 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1980 0 0 {name=M110 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1950 0 0 {name=l447 lab=PDBMIDp}
C {lab_pin.sym} 980 1980 0 0 {name=l448 lab=ENLB}
C {lab_pin.sym} 1020 2010 0 0 {name=l449 lab=PDB}
C {lab_pin.sym} 1020 1980 0 0 {name=l450 lab=AVDD}
T {bottom plate and equaliser} 0 2180 0 0 0.3 0.3 {}
T {eq taps two stages later than bot, about 50 ps} 0 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=M111 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 0 {name=l451 lab=BOTB}
C {lab_pin.sym} -20 2280 0 0 {name=l452 lab=D10}
C {lab_pin.sym} 20 2310 0 0 {name=l453 lab=AVSS}
C {lab_pin.sym} 20 2280 0 0 {name=l454 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2280 0 0 {name=M112 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2250 0 0 {name=l455 lab=AVDD}
C {lab_pin.sym} 180 2280 0 0 {name=l456 lab=D10}
C {lab_pin.sym} 220 2310 0 0 {name=l457 lab=BOTB}
C {lab_pin.sym} 220 2280 0 0 {name=l458 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2280 0 0 {name=M113 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2250 0 0 {name=l459 lab=BOT}
C {lab_pin.sym} 380 2280 0 0 {name=l460 lab=BOTB}
C {lab_pin.sym} 420 2310 0 0 {name=l461 lab=AVSS}
C {lab_pin.sym} 420 2280 0 0 {name=l462 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2280 0 0 {name=M114 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2250 0 0 {name=l463 lab=AVDD}
C {lab_pin.sym} 580 2280 0 0 {name=l464 lab=BOTB}
C {lab_pin.sym} 620 2310 0 0 {name=l465 lab=BOT}
C {lab_pin.sym} 620 2280 0 0 {name=l466 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2280 0 0 {name=M115 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2250 0 0 {name=l467 lab=EQB}
C {lab_pin.sym} 780 2280 0 0 {name=l468 lab=D12}
C {lab_pin.sym} 820 2310 0 0 {name=l469 lab=AVSS}
C {lab_pin.sym} 820 2280 0 0 {name=l470 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2280 0 0 {name=M116 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2250 0 0 {name=l471 lab=AVDD}
C {lab_pin.sym} 980 2280 0 0 {name=l472 lab=D12}
C {lab_pin.sym} 1020 2310 0 0 {name=l473 lab=EQB}
C {lab_pin.sym} 1020 2280 0 0 {name=l474 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2280 0 0 {name=M117 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2250 0 0 {name=l475 lab=EQ}
C {lab_pin.sym} 1180 2280 0 0 {name=l476 lab=EQB}
C {lab_pin.sym} 1220 2310 0 0 {name=l477 lab=AVSS}
C {lab_pin.sym} 1220 2280 0 0 {name=l478 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2280 0 0 {name=M118 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2250 0 0 {name=l479 lab=AVDD}
C {lab_pin.sym} 1380 2280 0 0 {name=l480 lab=EQB}
C {lab_pin.sym} 1420 2310 0 0 {name=l481 lab=EQ}
C {lab_pin.sym} 1420 2280 0 0 {name=l482 lab=AVDD}
T {well supply} 0 2480 0 0 0.3 0.3 {}
C {xschem/well_selector.sym} 100 2580 0 0 {name=x3}
C {lab_pin.sym} 20 2530 0 0 {name=l483 lab=AVDD}
C {lab_pin.sym} 20 2550 0 0 {name=l484 lab=VRAIL}
C {lab_pin.sym} 20 2570 0 0 {name=l485 lab=VREF}
C {lab_pin.sym} 20 2590 0 0 {name=l486 lab=VWELL}
C {lab_pin.sym} 20 2610 0 0 {name=l487 lab=AVSS}
