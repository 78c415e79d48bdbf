v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -240 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -210 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=VBN}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=PDB}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=RST}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=RSTB}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=AVDD}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=AVSS}
T {diode loads} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M5 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=OUTN}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=AVDD}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=OUTP}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=OUTP}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=AVDD}
T {l=0.5u for matching, wide for vsg under 0.56 v at ss_cold} 0 -390 0 0 0.2 0.2 {}
T {cross-coupled loads} 400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M7 l=0.5u w=5.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=AVDD}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=OUTP}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M8 l=0.5u w=5.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l13 lab=AVDD}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=OUTN}
C {lab_pin.sym} 620 -270 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 620 -300 0 0 {name=l16 lab=AVDD}
T {0.7 of the diode width, gain near 4 with margin to latching} 400 -390 0 0 0.2 0.2 {}
T {input pair} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=CS}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 220 30 0 0 {name=l23 lab=CS}
C {lab_pin.sym} 220 0 0 0 {name=l24 lab=AVSS}
T {12 um2 each for offset, weak inversion keeps cs near 0.2 v} 0 -90 0 0 0.2 0.2 {}
T {power-down switch} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=CS}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=PDB}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=AVSS}
T {above the tail, so vbn stays static and only cgd couples} 0 150 0 0 0.2 0.2 {}
T {tail} 300 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=M4 l=0.5u w=6.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 280 220 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 320 250 0 0 {name=l31 lab=AVSS}
C {lab_pin.sym} 320 220 0 0 {name=l32 lab=AVSS}
T {40 uA from the bias mirror, enough gain at the strobe for less power} 300 150 0 0 0.2 0.2 {}
T {output reset} 600 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 580 220 0 0 {name=l34 lab=RST}
C {lab_pin.sym} 620 250 0 0 {name=l35 lab=OUTN}
C {lab_pin.sym} 620 220 0 0 {name=l36 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 220 0 0 {name=M10 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 780 220 0 0 {name=l38 lab=RSTB}
C {lab_pin.sym} 820 250 0 0 {name=l39 lab=OUTN}
C {lab_pin.sym} 820 220 0 0 {name=l40 lab=AVDD}
T {pmos carries it while the outputs float high in power-down, 8 um to clear 400 mV in under 1 ns at ss_cold} 600 150 0 0 0.2 0.2 {}
