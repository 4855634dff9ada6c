v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML 2/3 cell} -300 -120 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=modin}
C {ipin.sym} -300 200 0 0 {name=p6 lab=p}
C {ipin.sym} -300 240 0 0 {name=p7 lab=ib}
C {opin.sym} -300 280 0 0 {name=p8 lab=outp}
C {opin.sym} -300 320 0 0 {name=p9 lab=outn}
C {opin.sym} -300 360 0 0 {name=p10 lab=modout}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input diode for the 50 uA sink, long for matching} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=clk_bias}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {copies 50 uA into the clock bias diode} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=clk_bias}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=clk_bias}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {bias diode, half a clocked tail, so the clock rides on its gate voltage} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=clk_bias}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=vss}
T {holds the clock bias quiet} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CK1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 1280 30 0 0 {name=l16 lab=clk_p}
T {AC coupling of the clock, about 150 fF against 20 fF of gates} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CK2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=clk_n}
T {AC coupling, matches CK1} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RK1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l19 lab=clk_p}
C {lab_pin.sym} 0 290 0 0 {name=l20 lab=clk_bias}
T {10 kOhm, corner near 100 MHz and a short start} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=RK2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 0 {name=l21 lab=clk_n}
C {lab_pin.sym} 320 290 0 0 {name=l22 lab=clk_bias}
T {10 kOhm, matches RK1} 260 320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 640 260 0 0 {name=X1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 580 240 0 0 {name=l23 lab=modin}
C {lab_pin.sym} 580 280 0 0 {name=l24 lab=p}
C {lab_pin.sym} 700 260 0 0 {name=l25 lab=swallow_n}
T {kit NAND2, the request changes once per output period} 580 320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 260 0 0 {name=X2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 920 260 0 0 {name=l26 lab=swallow_n}
C {lab_pin.sym} 1000 260 0 0 {name=l27 lab=modout}
T {kit inverter, true request for the switches and modout} 900 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 260 0 0 {name=RA1 w=1u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 230 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1280 290 0 0 {name=l29 lab=outp}
T {load, 1.6 kOhm for about 0.35 V swing (master A)} 1220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=RA2 w=1u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 230 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1600 290 0 0 {name=l31 lab=outn}
T {load, matches the other side} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MA1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l32 lab=outn}
C {lab_pin.sym} -20 520 0 0 {name=l33 lab=a_n}
C {lab_pin.sym} 20 550 0 0 {name=l34 lab=A_track}
C {lab_pin.sym} 20 520 0 0 {name=l35 lab=vss}
T {tracking device, 4 um keeps the overdrive low at 1.14 V} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=MA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l36 lab=outp}
C {lab_pin.sym} 300 520 0 0 {name=l37 lab=a_p}
C {lab_pin.sym} 340 550 0 0 {name=l38 lab=A_track}
C {lab_pin.sym} 340 520 0 0 {name=l39 lab=vss}
T {tracking device, 4 um keeps the overdrive low at 1.14 V} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MA3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l40 lab=outp}
C {lab_pin.sym} 620 520 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 660 550 0 0 {name=l42 lab=A_hold}
C {lab_pin.sym} 660 520 0 0 {name=l43 lab=vss}
T {hold pair, as wide as the tracking side so it regenerates at the slow corner} 580 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=MA4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l44 lab=outn}
C {lab_pin.sym} 940 520 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 980 550 0 0 {name=l46 lab=A_hold}
C {lab_pin.sym} 980 520 0 0 {name=l47 lab=vss}
T {hold pair, matches the other side} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=MA5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l48 lab=A_track}
C {lab_pin.sym} 1260 520 0 0 {name=l49 lab=clk_n}
C {lab_pin.sym} 1300 550 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1300 520 0 0 {name=l51 lab=vss}
T {clocked tail, twice the bias diode, about 100 uA at rest and more on the clock peak} 1220 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MA6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l52 lab=A_hold}
C {lab_pin.sym} 1580 520 0 0 {name=l53 lab=clk_p}
C {lab_pin.sym} 1620 550 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1620 520 0 0 {name=l55 lab=vss}
T {clocked tail of the hold side, matches the tracking tail} 1540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MF1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l56 lab=outp}
C {lab_pin.sym} -20 780 0 0 {name=l57 lab=b_p}
C {lab_pin.sym} 20 810 0 0 {name=l58 lab=force}
C {lab_pin.sym} 20 780 0 0 {name=l59 lab=vss}
T {steers the forcing current into outp while B is high} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=MF2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 300 780 0 0 {name=l61 lab=b_n}
C {lab_pin.sym} 340 810 0 0 {name=l62 lab=force}
C {lab_pin.sym} 340 780 0 0 {name=l63 lab=vss}
T {dumps the forcing current to vdd while B is low} 260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=MF3 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l64 lab=force}
C {lab_pin.sym} 620 780 0 0 {name=l65 lab=clk_bias}
C {lab_pin.sym} 660 810 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 660 780 0 0 {name=l67 lab=vss}
T {forcing tail, 400 uA, above the peak of the clocked tracking tail} 580 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 780 0 0 {name=RS1 w=1u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 750 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 960 810 0 0 {name=l69 lab=a_p}
T {load, 1.6 kOhm for about 0.35 V swing (slave A)} 900 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 780 0 0 {name=RS2 w=1u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 750 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1280 810 0 0 {name=l71 lab=a_n}
T {load, matches the other side} 1220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l72 lab=a_n}
C {lab_pin.sym} 1580 780 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 1620 810 0 0 {name=l74 lab=S_track}
C {lab_pin.sym} 1620 780 0 0 {name=l75 lab=vss}
T {tracking device, 4 um keeps the overdrive low at 1.14 V} 1540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l76 lab=a_p}
C {lab_pin.sym} -20 1040 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 20 1070 0 0 {name=l78 lab=S_track}
C {lab_pin.sym} 20 1040 0 0 {name=l79 lab=vss}
T {tracking device, 4 um keeps the overdrive low at 1.14 V} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=MS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l80 lab=a_p}
C {lab_pin.sym} 300 1040 0 0 {name=l81 lab=a_n}
C {lab_pin.sym} 340 1070 0 0 {name=l82 lab=S_hold}
C {lab_pin.sym} 340 1040 0 0 {name=l83 lab=vss}
T {hold pair, as wide as the tracking side so it regenerates at the slow corner} 260 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1040 0 0 {name=MS4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l84 lab=a_n}
C {lab_pin.sym} 620 1040 0 0 {name=l85 lab=a_p}
C {lab_pin.sym} 660 1070 0 0 {name=l86 lab=S_hold}
C {lab_pin.sym} 660 1040 0 0 {name=l87 lab=vss}
T {hold pair, matches the other side} 580 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1040 0 0 {name=MS5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l88 lab=S_track}
C {lab_pin.sym} 940 1040 0 0 {name=l89 lab=clk_p}
C {lab_pin.sym} 980 1070 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 980 1040 0 0 {name=l91 lab=vss}
T {clocked tail, twice the bias diode, about 100 uA at rest and more on the clock peak} 900 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1040 0 0 {name=MS6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l92 lab=S_hold}
C {lab_pin.sym} 1260 1040 0 0 {name=l93 lab=clk_n}
C {lab_pin.sym} 1300 1070 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1300 1040 0 0 {name=l95 lab=vss}
T {clocked tail of the hold side, matches the tracking tail} 1220 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1040 0 0 {name=RB1 w=1u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1010 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1600 1070 0 0 {name=l97 lab=mb_p}
T {load, 1.6 kOhm for about 0.35 V swing (master B)} 1540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RB2 w=1u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 0 1330 0 0 {name=l99 lab=mb_n}
T {load, matches the other side} -60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=MB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l100 lab=b_steer}
C {lab_pin.sym} 300 1300 0 0 {name=l101 lab=a_p}
C {lab_pin.sym} 340 1330 0 0 {name=l102 lab=B_track}
C {lab_pin.sym} 340 1300 0 0 {name=l103 lab=vss}
T {tracking device, 4 um keeps the overdrive low at 1.14 V} 260 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=MB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=l104 lab=mb_p}
C {lab_pin.sym} 620 1300 0 0 {name=l105 lab=a_n}
C {lab_pin.sym} 660 1330 0 0 {name=l106 lab=B_track}
C {lab_pin.sym} 660 1300 0 0 {name=l107 lab=vss}
T {tracking device, 4 um keeps the overdrive low at 1.14 V} 580 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1300 0 0 {name=MB3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 0 {name=l108 lab=mb_p}
C {lab_pin.sym} 940 1300 0 0 {name=l109 lab=mb_n}
C {lab_pin.sym} 980 1330 0 0 {name=l110 lab=B_hold}
C {lab_pin.sym} 980 1300 0 0 {name=l111 lab=vss}
T {hold pair, as wide as the tracking side so it regenerates at the slow corner} 900 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1300 0 0 {name=MB4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l112 lab=mb_n}
C {lab_pin.sym} 1260 1300 0 0 {name=l113 lab=mb_p}
C {lab_pin.sym} 1300 1330 0 0 {name=l114 lab=B_hold}
C {lab_pin.sym} 1300 1300 0 0 {name=l115 lab=vss}
T {hold pair, matches the other side} 1220 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MB5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l116 lab=B_track}
C {lab_pin.sym} 1580 1300 0 0 {name=l117 lab=clk_n}
C {lab_pin.sym} 1620 1330 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l119 lab=vss}
T {clocked tail, twice the bias diode, about 100 uA at rest and more on the clock peak} 1540 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MB6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l120 lab=B_hold}
C {lab_pin.sym} -20 1560 0 0 {name=l121 lab=clk_p}
C {lab_pin.sym} 20 1590 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l123 lab=vss}
T {clocked tail of the hold side, matches the tracking tail} -60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1560 0 0 {name=MW1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 0 {name=l124 lab=mb_n}
C {lab_pin.sym} 300 1560 0 0 {name=l125 lab=modout}
C {lab_pin.sym} 340 1590 0 0 {name=l126 lab=b_steer}
C {lab_pin.sym} 340 1560 0 0 {name=l127 lab=vss}
T {CMOS-driven switch, 4 um for a small drop under the load} 260 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1560 0 0 {name=MW2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 0 {name=l128 lab=mb_p}
C {lab_pin.sym} 620 1560 0 0 {name=l129 lab=swallow_n}
C {lab_pin.sym} 660 1590 0 0 {name=l130 lab=b_steer}
C {lab_pin.sym} 660 1560 0 0 {name=l131 lab=vss}
T {CMOS-driven switch, matches MW1} 580 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1560 0 0 {name=RT1 w=1u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1530 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 960 1590 0 0 {name=l133 lab=b_p}
T {load, 1.6 kOhm for about 0.35 V swing (slave B)} 900 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1560 0 0 {name=RT2 w=1u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1530 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1280 1590 0 0 {name=l135 lab=b_n}
T {load, matches the other side} 1220 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=MT1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l136 lab=b_n}
C {lab_pin.sym} 1580 1560 0 0 {name=l137 lab=mb_p}
C {lab_pin.sym} 1620 1590 0 0 {name=l138 lab=T_track}
C {lab_pin.sym} 1620 1560 0 0 {name=l139 lab=vss}
T {tracking device, 4 um keeps the overdrive low at 1.14 V} 1540 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MT2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l140 lab=b_p}
C {lab_pin.sym} -20 1820 0 0 {name=l141 lab=mb_n}
C {lab_pin.sym} 20 1850 0 0 {name=l142 lab=T_track}
C {lab_pin.sym} 20 1820 0 0 {name=l143 lab=vss}
T {tracking device, 4 um keeps the overdrive low at 1.14 V} -60 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1820 0 0 {name=MT3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 0 {name=l144 lab=b_p}
C {lab_pin.sym} 300 1820 0 0 {name=l145 lab=b_n}
C {lab_pin.sym} 340 1850 0 0 {name=l146 lab=T_hold}
C {lab_pin.sym} 340 1820 0 0 {name=l147 lab=vss}
T {hold pair, as wide as the tracking side so it regenerates at the slow corner} 260 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1820 0 0 {name=MT4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1790 0 0 {name=l148 lab=b_n}
C {lab_pin.sym} 620 1820 0 0 {name=l149 lab=b_p}
C {lab_pin.sym} 660 1850 0 0 {name=l150 lab=T_hold}
C {lab_pin.sym} 660 1820 0 0 {name=l151 lab=vss}
T {hold pair, matches the other side} 580 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1820 0 0 {name=MT5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 0 {name=l152 lab=T_track}
C {lab_pin.sym} 940 1820 0 0 {name=l153 lab=clk_p}
C {lab_pin.sym} 980 1850 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 980 1820 0 0 {name=l155 lab=vss}
T {clocked tail, twice the bias diode, about 100 uA at rest and more on the clock peak} 900 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1820 0 0 {name=MT6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l156 lab=T_hold}
C {lab_pin.sym} 1260 1820 0 0 {name=l157 lab=clk_n}
C {lab_pin.sym} 1300 1850 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1300 1820 0 0 {name=l159 lab=vss}
T {clocked tail of the hold side, matches the tracking tail} 1220 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1820 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1790 0 0 {name=l160 lab=inp}
C {lab_pin.sym} 1600 1850 0 0 {name=l161 lab=vss}
T {clock wire to four latches} 1540 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l162 lab=inn}
C {lab_pin.sym} 0 2110 0 0 {name=l163 lab=vss}
T {clock wire to four latches} -60 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 2080 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 320 2050 0 0 {name=l164 lab=outp}
C {lab_pin.sym} 320 2110 0 0 {name=l165 lab=vss}
T {wire to the converter} 260 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 2080 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 640 2050 0 0 {name=l166 lab=outn}
C {lab_pin.sym} 640 2110 0 0 {name=l167 lab=vss}
T {wire to the converter} 580 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 2080 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 2050 0 0 {name=l168 lab=modin}
C {lab_pin.sym} 960 2110 0 0 {name=l169 lab=vss}
T {wire from the first TSPC cell} 900 2140 0 0 0.2 0.2 {}
