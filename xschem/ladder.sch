v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=VREF}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=EN}
C {opin.sym} -400 -240 0 0 {name=p3 lab=TAP1}
C {opin.sym} -400 -210 0 0 {name=p4 lab=TAP2}
C {opin.sym} -400 -180 0 0 {name=p5 lab=TAP3}
C {opin.sym} -400 -150 0 0 {name=p6 lab=TAP4}
C {opin.sym} -400 -120 0 0 {name=p7 lab=TAP5}
C {opin.sym} -400 -90 0 0 {name=p8 lab=TAP6}
C {opin.sym} -400 -60 0 0 {name=p9 lab=TAP7}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=AVSS}
T {ladder, 48 units from the bottom} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=5.65e-6 l=2.23e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=N1}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=BOT}
T {one unit less the switch, about 122 ohm} -20 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R2 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l3 lab=N2}
C {lab_pin.sym} 300 -270 0 0 {name=l4 lab=N1}
T {150 ohm, 5.65u x 2.81u, about 0.44% matching per unit; 7.2k for power, taps still settle by the strobe} 280 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R3 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l5 lab=N3}
C {lab_pin.sym} 600 -270 0 0 {name=l6 lab=N2}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=R4 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -330 0 0 {name=l7 lab=N4}
C {lab_pin.sym} 900 -270 0 0 {name=l8 lab=N3}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=R5 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l9 lab=N5}
C {lab_pin.sym} 1200 -270 0 0 {name=l10 lab=N4}
C {sg13g2_pr/rppd.sym} 1500 -300 0 0 {name=R6 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -330 0 0 {name=l11 lab=N6}
C {lab_pin.sym} 1500 -270 0 0 {name=l12 lab=N5}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=R7 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -330 0 0 {name=l13 lab=N7}
C {lab_pin.sym} 1800 -270 0 0 {name=l14 lab=N6}
C {sg13g2_pr/rppd.sym} 2100 -300 0 0 {name=R8 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -330 0 0 {name=l15 lab=N8}
C {lab_pin.sym} 2100 -270 0 0 {name=l16 lab=N7}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=R9 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -10 0 0 {name=l17 lab=N9}
C {lab_pin.sym} 0 50 0 0 {name=l18 lab=N8}
C {sg13g2_pr/rppd.sym} 300 20 0 0 {name=R10 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -10 0 0 {name=l19 lab=N10}
C {lab_pin.sym} 300 50 0 0 {name=l20 lab=N9}
C {sg13g2_pr/rppd.sym} 600 20 0 0 {name=R11 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -10 0 0 {name=l21 lab=N11}
C {lab_pin.sym} 600 50 0 0 {name=l22 lab=N10}
C {sg13g2_pr/rppd.sym} 900 20 0 0 {name=R12 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -10 0 0 {name=l23 lab=N12}
C {lab_pin.sym} 900 50 0 0 {name=l24 lab=N11}
C {sg13g2_pr/rppd.sym} 1200 20 0 0 {name=R13 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -10 0 0 {name=l25 lab=N13}
C {lab_pin.sym} 1200 50 0 0 {name=l26 lab=N12}
C {sg13g2_pr/rppd.sym} 1500 20 0 0 {name=R14 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -10 0 0 {name=l27 lab=N14}
C {lab_pin.sym} 1500 50 0 0 {name=l28 lab=N13}
C {sg13g2_pr/rppd.sym} 1800 20 0 0 {name=R15 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -10 0 0 {name=l29 lab=N15}
C {lab_pin.sym} 1800 50 0 0 {name=l30 lab=N14}
C {sg13g2_pr/rppd.sym} 2100 20 0 0 {name=R16 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -10 0 0 {name=l31 lab=N16}
C {lab_pin.sym} 2100 50 0 0 {name=l32 lab=N15}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=R17 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 310 0 0 {name=l33 lab=N17}
C {lab_pin.sym} 0 370 0 0 {name=l34 lab=N16}
C {sg13g2_pr/rppd.sym} 300 340 0 0 {name=R18 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 310 0 0 {name=l35 lab=N18}
C {lab_pin.sym} 300 370 0 0 {name=l36 lab=N17}
C {sg13g2_pr/rppd.sym} 600 340 0 0 {name=R19 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 310 0 0 {name=l37 lab=N19}
C {lab_pin.sym} 600 370 0 0 {name=l38 lab=N18}
C {sg13g2_pr/rppd.sym} 900 340 0 0 {name=R20 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 310 0 0 {name=l39 lab=N20}
C {lab_pin.sym} 900 370 0 0 {name=l40 lab=N19}
C {sg13g2_pr/rppd.sym} 1200 340 0 0 {name=R21 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 310 0 0 {name=l41 lab=N21}
C {lab_pin.sym} 1200 370 0 0 {name=l42 lab=N20}
C {sg13g2_pr/rppd.sym} 1500 340 0 0 {name=R22 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 310 0 0 {name=l43 lab=N22}
C {lab_pin.sym} 1500 370 0 0 {name=l44 lab=N21}
C {sg13g2_pr/rppd.sym} 1800 340 0 0 {name=R23 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 310 0 0 {name=l45 lab=N23}
C {lab_pin.sym} 1800 370 0 0 {name=l46 lab=N22}
C {sg13g2_pr/rppd.sym} 2100 340 0 0 {name=R24 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 310 0 0 {name=l47 lab=N24}
C {lab_pin.sym} 2100 370 0 0 {name=l48 lab=N23}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=R25 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 0 {name=l49 lab=N25}
C {lab_pin.sym} 0 690 0 0 {name=l50 lab=N24}
C {sg13g2_pr/rppd.sym} 300 660 0 0 {name=R26 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 630 0 0 {name=l51 lab=N26}
C {lab_pin.sym} 300 690 0 0 {name=l52 lab=N25}
C {sg13g2_pr/rppd.sym} 600 660 0 0 {name=R27 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 630 0 0 {name=l53 lab=N27}
C {lab_pin.sym} 600 690 0 0 {name=l54 lab=N26}
C {sg13g2_pr/rppd.sym} 900 660 0 0 {name=R28 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 630 0 0 {name=l55 lab=N28}
C {lab_pin.sym} 900 690 0 0 {name=l56 lab=N27}
C {sg13g2_pr/rppd.sym} 1200 660 0 0 {name=R29 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 630 0 0 {name=l57 lab=N29}
C {lab_pin.sym} 1200 690 0 0 {name=l58 lab=N28}
C {sg13g2_pr/rppd.sym} 1500 660 0 0 {name=R30 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 630 0 0 {name=l59 lab=N30}
C {lab_pin.sym} 1500 690 0 0 {name=l60 lab=N29}
C {sg13g2_pr/rppd.sym} 1800 660 0 0 {name=R31 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 630 0 0 {name=l61 lab=N31}
C {lab_pin.sym} 1800 690 0 0 {name=l62 lab=N30}
C {sg13g2_pr/rppd.sym} 2100 660 0 0 {name=R32 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 630 0 0 {name=l63 lab=N32}
C {lab_pin.sym} 2100 690 0 0 {name=l64 lab=N31}
C {sg13g2_pr/rppd.sym} 0 980 0 0 {name=R33 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 950 0 0 {name=l65 lab=N33}
C {lab_pin.sym} 0 1010 0 0 {name=l66 lab=N32}
C {sg13g2_pr/rppd.sym} 300 980 0 0 {name=R34 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 950 0 0 {name=l67 lab=N34}
C {lab_pin.sym} 300 1010 0 0 {name=l68 lab=N33}
C {sg13g2_pr/rppd.sym} 600 980 0 0 {name=R35 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 950 0 0 {name=l69 lab=N35}
C {lab_pin.sym} 600 1010 0 0 {name=l70 lab=N34}
C {sg13g2_pr/rppd.sym} 900 980 0 0 {name=R36 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 950 0 0 {name=l71 lab=N36}
C {lab_pin.sym} 900 1010 0 0 {name=l72 lab=N35}
C {sg13g2_pr/rppd.sym} 1200 980 0 0 {name=R37 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 950 0 0 {name=l73 lab=N37}
C {lab_pin.sym} 1200 1010 0 0 {name=l74 lab=N36}
C {sg13g2_pr/rppd.sym} 1500 980 0 0 {name=R38 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 950 0 0 {name=l75 lab=N38}
C {lab_pin.sym} 1500 1010 0 0 {name=l76 lab=N37}
C {sg13g2_pr/rppd.sym} 1800 980 0 0 {name=R39 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 950 0 0 {name=l77 lab=N39}
C {lab_pin.sym} 1800 1010 0 0 {name=l78 lab=N38}
C {sg13g2_pr/rppd.sym} 2100 980 0 0 {name=R40 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 950 0 0 {name=l79 lab=N40}
C {lab_pin.sym} 2100 1010 0 0 {name=l80 lab=N39}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R41 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l81 lab=TAP1}
C {lab_pin.sym} 0 1330 0 0 {name=l82 lab=N40}
C {sg13g2_pr/rppd.sym} 300 1300 0 0 {name=R42 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1270 0 0 {name=l83 lab=TAP2}
C {lab_pin.sym} 300 1330 0 0 {name=l84 lab=TAP1}
C {sg13g2_pr/rppd.sym} 600 1300 0 0 {name=R43 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1270 0 0 {name=l85 lab=TAP3}
C {lab_pin.sym} 600 1330 0 0 {name=l86 lab=TAP2}
C {sg13g2_pr/rppd.sym} 900 1300 0 0 {name=R44 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1270 0 0 {name=l87 lab=TAP4}
C {lab_pin.sym} 900 1330 0 0 {name=l88 lab=TAP3}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=R45 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l89 lab=TAP5}
C {lab_pin.sym} 1200 1330 0 0 {name=l90 lab=TAP4}
C {sg13g2_pr/rppd.sym} 1500 1300 0 0 {name=R46 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1270 0 0 {name=l91 lab=TAP6}
C {lab_pin.sym} 1500 1330 0 0 {name=l92 lab=TAP5}
C {sg13g2_pr/rppd.sym} 1800 1300 0 0 {name=R47 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1270 0 0 {name=l93 lab=TAP7}
C {lab_pin.sym} 1800 1330 0 0 {name=l94 lab=TAP6}
C {sg13g2_pr/rppd.sym} 2100 1300 0 0 {name=R48 w=5.65e-6 l=2.81e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1270 0 0 {name=l95 lab=VREF}
C {lab_pin.sym} 2100 1330 0 0 {name=l96 lab=TAP7}
T {enable switch} 0 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=M1 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l97 lab=BOT}
C {lab_pin.sym} -20 1620 0 0 {name=l98 lab=EN}
C {lab_pin.sym} 20 1650 0 0 {name=l99 lab=MID}
C {lab_pin.sym} 20 1620 0 0 {name=l100 lab=AVSS}
T {stacked minimum length, 28 ohm on} -20 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1620 0 0 {name=M2 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1590 0 0 {name=l101 lab=MID}
C {lab_pin.sym} 280 1620 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 320 1650 0 0 {name=l103 lab=AVSS}
C {lab_pin.sym} 320 1620 0 0 {name=l104 lab=AVSS}
T {stack cuts the sleep leakage about five times} 280 1695 0 0 0.2 0.2 {}
