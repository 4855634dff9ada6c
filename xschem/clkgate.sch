v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Glitch-free clock gate} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=rst}
C {opin.sym} -400 -250 0 0 {name=p6 lab=gclk}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_clkn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=clk_n}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
T {small load on the converter} -60 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP_clkn l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 280 30 0 0 {name=l13 lab=clk_n}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=vdd}
T {p/n 2.2 for even edges} 200 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN_clki l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l15 lab=clk_i}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=clk_n}
C {lab_pin.sym} 540 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l18 lab=vss}
T {drives gate phases} 460 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP_clki l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l20 lab=clk_n}
C {lab_pin.sym} 800 30 0 0 {name=l21 lab=clk_i}
C {lab_pin.sym} 800 0 0 0 {name=l22 lab=vdd}
T {p/n 2.2 for even edges} 720 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN_clkb l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l23 lab=clk_b}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=clk_i}
C {lab_pin.sym} 1060 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l26 lab=vss}
T {drives NOR and gate phases} 980 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP_clkb l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l28 lab=clk_i}
C {lab_pin.sym} 1320 30 0 0 {name=l29 lab=clk_b}
C {lab_pin.sym} 1320 0 0 0 {name=l30 lab=vdd}
T {p/n 2.2 for even edges} 1240 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MN_rstb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l31 lab=rst_b}
C {lab_pin.sym} 1540 0 0 0 {name=l32 lab=rst}
C {lab_pin.sym} 1580 30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=vss}
T {static, small} 1500 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MP_rstb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1800 0 0 0 {name=l36 lab=rst}
C {lab_pin.sym} 1840 30 0 0 {name=l37 lab=rst_b}
C {lab_pin.sym} 1840 0 0 0 {name=l38 lab=vdd}
T {static, small} 1760 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 180 0 0 {name=CP_clk model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 150 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 0 210 0 0 {name=l40 lab=vss}
T {clk input wire} -60 220 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 260 180 0 0 {name=CP_clki model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 260 150 0 0 {name=l41 lab=clk_i}
C {lab_pin.sym} 260 210 0 0 {name=l42 lab=vss}
T {phase wire across cell} 200 220 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 180 0 0 {name=CP_clkb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 150 0 0 {name=l43 lab=clk_b}
C {lab_pin.sym} 520 210 0 0 {name=l44 lab=vss}
T {phase wire across cell} 460 220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MN_m1in l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l45 lab=master1}
C {lab_pin.sym} -20 360 0 0 {name=l46 lab=clk_b}
C {lab_pin.sym} 20 390 0 0 {name=l47 lab=en}
C {lab_pin.sym} 20 360 0 0 {name=l48 lab=vss}
T {input pass, speed} -60 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 360 0 0 {name=MP_m1in l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l49 lab=en}
C {lab_pin.sym} 240 360 0 0 {name=l50 lab=clk_i}
C {lab_pin.sym} 280 390 0 0 {name=l51 lab=master1}
C {lab_pin.sym} 280 360 0 0 {name=l52 lab=vdd}
T {input pass, speed} 200 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=MN_m1a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 0 {name=l53 lab=master1_b}
C {lab_pin.sym} 500 360 0 0 {name=l54 lab=master1}
C {lab_pin.sym} 540 390 0 0 {name=l55 lab=m1_stack}
C {lab_pin.sym} 540 360 0 0 {name=l56 lab=vss}
T {series pair, clears master} 460 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 360 0 0 {name=MN_m1b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=l57 lab=m1_stack}
C {lab_pin.sym} 760 360 0 0 {name=l58 lab=rst_b}
C {lab_pin.sym} 800 390 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 800 360 0 0 {name=l60 lab=vss}
T {series pair, clears master} 720 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 360 0 0 {name=MP_m1a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1020 360 0 0 {name=l62 lab=master1}
C {lab_pin.sym} 1060 390 0 0 {name=l63 lab=master1_b}
C {lab_pin.sym} 1060 360 0 0 {name=l64 lab=vdd}
T {parallel, rst_b forces 1} 980 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 360 0 0 {name=MP_m1b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1280 360 0 0 {name=l66 lab=rst_b}
C {lab_pin.sym} 1320 390 0 0 {name=l67 lab=master1_b}
C {lab_pin.sym} 1320 360 0 0 {name=l68 lab=vdd}
T {parallel, rst_b forces 1} 1240 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=MN_m1f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 0 {name=l69 lab=master1_f}
C {lab_pin.sym} 1540 360 0 0 {name=l70 lab=master1_b}
C {lab_pin.sym} 1580 390 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1580 360 0 0 {name=l72 lab=vss}
T {keeper, weak} 1500 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 360 0 0 {name=MP_m1f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 330 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1800 360 0 0 {name=l74 lab=master1_b}
C {lab_pin.sym} 1840 390 0 0 {name=l75 lab=master1_f}
C {lab_pin.sym} 1840 360 0 0 {name=l76 lab=vdd}
T {keeper, weak} 1760 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MN_m1fb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l77 lab=master1}
C {lab_pin.sym} -20 540 0 0 {name=l78 lab=clk_i}
C {lab_pin.sym} 20 570 0 0 {name=l79 lab=master1_f}
C {lab_pin.sym} 20 540 0 0 {name=l80 lab=vss}
T {keeper pass, min} -60 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 540 0 0 {name=MP_m1fb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 510 0 0 {name=l81 lab=master1_f}
C {lab_pin.sym} 240 540 0 0 {name=l82 lab=clk_b}
C {lab_pin.sym} 280 570 0 0 {name=l83 lab=master1}
C {lab_pin.sym} 280 540 0 0 {name=l84 lab=vdd}
T {keeper pass, min} 200 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MN_s1in l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l85 lab=slave1}
C {lab_pin.sym} -20 720 0 0 {name=l86 lab=clk_i}
C {lab_pin.sym} 20 750 0 0 {name=l87 lab=master1_b}
C {lab_pin.sym} 20 720 0 0 {name=l88 lab=vss}
T {slave pass, sets clk-q} -60 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 720 0 0 {name=MP_s1in l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 0 {name=l89 lab=master1_b}
C {lab_pin.sym} 240 720 0 0 {name=l90 lab=clk_b}
C {lab_pin.sym} 280 750 0 0 {name=l91 lab=slave1}
C {lab_pin.sym} 280 720 0 0 {name=l92 lab=vdd}
T {slave pass, sets clk-q} 200 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=MP_s1a l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 500 720 0 0 {name=l94 lab=slave1}
C {lab_pin.sym} 540 750 0 0 {name=l95 lab=s1_stack}
C {lab_pin.sym} 540 720 0 0 {name=l96 lab=vdd}
T {series pair, rise speed} 460 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 720 0 0 {name=MP_s1b l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l97 lab=s1_stack}
C {lab_pin.sym} 760 720 0 0 {name=l98 lab=rst}
C {lab_pin.sym} 800 750 0 0 {name=l99 lab=q1}
C {lab_pin.sym} 800 720 0 0 {name=l100 lab=vdd}
T {series pair, rise speed} 720 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 720 0 0 {name=MN_s1a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l101 lab=q1}
C {lab_pin.sym} 1020 720 0 0 {name=l102 lab=slave1}
C {lab_pin.sym} 1060 750 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1060 720 0 0 {name=l104 lab=vss}
T {parallel, rst forces 0} 980 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 720 0 0 {name=MN_s1b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 0 {name=l105 lab=q1}
C {lab_pin.sym} 1280 720 0 0 {name=l106 lab=rst}
C {lab_pin.sym} 1320 750 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1320 720 0 0 {name=l108 lab=vss}
T {parallel, rst forces 0} 1240 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 720 0 0 {name=MN_s1f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 0 {name=l109 lab=slave1_f}
C {lab_pin.sym} 1540 720 0 0 {name=l110 lab=q1}
C {lab_pin.sym} 1580 750 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1580 720 0 0 {name=l112 lab=vss}
T {keeper, weak} 1500 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 720 0 0 {name=MP_s1f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 690 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1800 720 0 0 {name=l114 lab=q1}
C {lab_pin.sym} 1840 750 0 0 {name=l115 lab=slave1_f}
C {lab_pin.sym} 1840 720 0 0 {name=l116 lab=vdd}
T {keeper, weak} 1760 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN_s1fb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l117 lab=slave1}
C {lab_pin.sym} -20 900 0 0 {name=l118 lab=clk_b}
C {lab_pin.sym} 20 930 0 0 {name=l119 lab=slave1_f}
C {lab_pin.sym} 20 900 0 0 {name=l120 lab=vss}
T {keeper pass, min} -60 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 900 0 0 {name=MP_s1fb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l121 lab=slave1_f}
C {lab_pin.sym} 240 900 0 0 {name=l122 lab=clk_i}
C {lab_pin.sym} 280 930 0 0 {name=l123 lab=slave1}
C {lab_pin.sym} 280 900 0 0 {name=l124 lab=vdd}
T {keeper pass, min} 200 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MN_m2in l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l125 lab=master2}
C {lab_pin.sym} -20 1080 0 0 {name=l126 lab=clk_b}
C {lab_pin.sym} 20 1110 0 0 {name=l127 lab=q1}
C {lab_pin.sym} 20 1080 0 0 {name=l128 lab=vss}
T {input pass, speed} -60 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1080 0 0 {name=MP_m2in l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1050 0 0 {name=l129 lab=q1}
C {lab_pin.sym} 240 1080 0 0 {name=l130 lab=clk_i}
C {lab_pin.sym} 280 1110 0 0 {name=l131 lab=master2}
C {lab_pin.sym} 280 1080 0 0 {name=l132 lab=vdd}
T {input pass, speed} 200 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1080 0 0 {name=MN_m2a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1050 0 0 {name=l133 lab=master2_b}
C {lab_pin.sym} 500 1080 0 0 {name=l134 lab=master2}
C {lab_pin.sym} 540 1110 0 0 {name=l135 lab=m2_stack}
C {lab_pin.sym} 540 1080 0 0 {name=l136 lab=vss}
T {series pair, clears master} 460 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1080 0 0 {name=MN_m2b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1050 0 0 {name=l137 lab=m2_stack}
C {lab_pin.sym} 760 1080 0 0 {name=l138 lab=rst_b}
C {lab_pin.sym} 800 1110 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 800 1080 0 0 {name=l140 lab=vss}
T {series pair, clears master} 720 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1080 0 0 {name=MP_m2a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1050 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1020 1080 0 0 {name=l142 lab=master2}
C {lab_pin.sym} 1060 1110 0 0 {name=l143 lab=master2_b}
C {lab_pin.sym} 1060 1080 0 0 {name=l144 lab=vdd}
T {parallel, rst_b forces 1} 980 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1080 0 0 {name=MP_m2b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1050 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1280 1080 0 0 {name=l146 lab=rst_b}
C {lab_pin.sym} 1320 1110 0 0 {name=l147 lab=master2_b}
C {lab_pin.sym} 1320 1080 0 0 {name=l148 lab=vdd}
T {parallel, rst_b forces 1} 1240 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1080 0 0 {name=MN_m2f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1050 0 0 {name=l149 lab=master2_f}
C {lab_pin.sym} 1540 1080 0 0 {name=l150 lab=master2_b}
C {lab_pin.sym} 1580 1110 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1580 1080 0 0 {name=l152 lab=vss}
T {keeper, weak} 1500 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1080 0 0 {name=MP_m2f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1050 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1800 1080 0 0 {name=l154 lab=master2_b}
C {lab_pin.sym} 1840 1110 0 0 {name=l155 lab=master2_f}
C {lab_pin.sym} 1840 1080 0 0 {name=l156 lab=vdd}
T {keeper, weak} 1760 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MN_m2fb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l157 lab=master2}
C {lab_pin.sym} -20 1260 0 0 {name=l158 lab=clk_i}
C {lab_pin.sym} 20 1290 0 0 {name=l159 lab=master2_f}
C {lab_pin.sym} 20 1260 0 0 {name=l160 lab=vss}
T {keeper pass, min} -60 1300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1260 0 0 {name=MP_m2fb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1230 0 0 {name=l161 lab=master2_f}
C {lab_pin.sym} 240 1260 0 0 {name=l162 lab=clk_b}
C {lab_pin.sym} 280 1290 0 0 {name=l163 lab=master2}
C {lab_pin.sym} 280 1260 0 0 {name=l164 lab=vdd}
T {keeper pass, min} 200 1300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MN_s2in l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l165 lab=slave2}
C {lab_pin.sym} -20 1440 0 0 {name=l166 lab=clk_i}
C {lab_pin.sym} 20 1470 0 0 {name=l167 lab=master2_b}
C {lab_pin.sym} 20 1440 0 0 {name=l168 lab=vss}
T {slave pass, sets clk-q} -60 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1440 0 0 {name=MP_s2in l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1410 0 0 {name=l169 lab=master2_b}
C {lab_pin.sym} 240 1440 0 0 {name=l170 lab=clk_b}
C {lab_pin.sym} 280 1470 0 0 {name=l171 lab=slave2}
C {lab_pin.sym} 280 1440 0 0 {name=l172 lab=vdd}
T {slave pass, sets clk-q} 200 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=MP_s2a l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 500 1440 0 0 {name=l174 lab=slave2}
C {lab_pin.sym} 540 1470 0 0 {name=l175 lab=s2_stack}
C {lab_pin.sym} 540 1440 0 0 {name=l176 lab=vdd}
T {series pair, rise speed} 460 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1440 0 0 {name=MP_s2b l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1410 0 0 {name=l177 lab=s2_stack}
C {lab_pin.sym} 760 1440 0 0 {name=l178 lab=rst}
C {lab_pin.sym} 800 1470 0 0 {name=l179 lab=q2}
C {lab_pin.sym} 800 1440 0 0 {name=l180 lab=vdd}
T {series pair, rise speed} 720 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1440 0 0 {name=MN_s2a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 0 {name=l181 lab=q2}
C {lab_pin.sym} 1020 1440 0 0 {name=l182 lab=slave2}
C {lab_pin.sym} 1060 1470 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1060 1440 0 0 {name=l184 lab=vss}
T {parallel, rst forces 0} 980 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1440 0 0 {name=MN_s2b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1410 0 0 {name=l185 lab=q2}
C {lab_pin.sym} 1280 1440 0 0 {name=l186 lab=rst}
C {lab_pin.sym} 1320 1470 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1320 1440 0 0 {name=l188 lab=vss}
T {parallel, rst forces 0} 1240 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1440 0 0 {name=MN_s2f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1410 0 0 {name=l189 lab=slave2_f}
C {lab_pin.sym} 1540 1440 0 0 {name=l190 lab=q2}
C {lab_pin.sym} 1580 1470 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1580 1440 0 0 {name=l192 lab=vss}
T {keeper, weak} 1500 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1440 0 0 {name=MP_s2f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1410 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1800 1440 0 0 {name=l194 lab=q2}
C {lab_pin.sym} 1840 1470 0 0 {name=l195 lab=slave2_f}
C {lab_pin.sym} 1840 1440 0 0 {name=l196 lab=vdd}
T {keeper, weak} 1760 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MN_s2fb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l197 lab=slave2}
C {lab_pin.sym} -20 1620 0 0 {name=l198 lab=clk_b}
C {lab_pin.sym} 20 1650 0 0 {name=l199 lab=slave2_f}
C {lab_pin.sym} 20 1620 0 0 {name=l200 lab=vss}
T {keeper pass, min} -60 1660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1620 0 0 {name=MP_s2fb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1590 0 0 {name=l201 lab=slave2_f}
C {lab_pin.sym} 240 1620 0 0 {name=l202 lab=clk_i}
C {lab_pin.sym} 280 1650 0 0 {name=l203 lab=slave2}
C {lab_pin.sym} 280 1620 0 0 {name=l204 lab=vdd}
T {keeper pass, min} 200 1660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN_lin l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l205 lab=latch}
C {lab_pin.sym} -20 1800 0 0 {name=l206 lab=clk_b}
C {lab_pin.sym} 20 1830 0 0 {name=l207 lab=q2}
C {lab_pin.sym} 20 1800 0 0 {name=l208 lab=vss}
T {open while clk low} -60 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1800 0 0 {name=MP_lin l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l209 lab=q2}
C {lab_pin.sym} 240 1800 0 0 {name=l210 lab=clk_i}
C {lab_pin.sym} 280 1830 0 0 {name=l211 lab=latch}
C {lab_pin.sym} 280 1800 0 0 {name=l212 lab=vdd}
T {open while clk low} 200 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=MN_la l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l213 lab=latch_b}
C {lab_pin.sym} 500 1800 0 0 {name=l214 lab=latch}
C {lab_pin.sym} 540 1830 0 0 {name=l215 lab=l_stack}
C {lab_pin.sym} 540 1800 0 0 {name=l216 lab=vss}
T {series pair, drives the NOR} 460 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1800 0 0 {name=MN_lb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l217 lab=l_stack}
C {lab_pin.sym} 760 1800 0 0 {name=l218 lab=rst_b}
C {lab_pin.sym} 800 1830 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 800 1800 0 0 {name=l220 lab=vss}
T {series pair, drives the NOR} 720 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MP_la l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1020 1800 0 0 {name=l222 lab=latch}
C {lab_pin.sym} 1060 1830 0 0 {name=l223 lab=latch_b}
C {lab_pin.sym} 1060 1800 0 0 {name=l224 lab=vdd}
T {rst_b forces 1} 980 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1800 0 0 {name=MP_lb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1280 1800 0 0 {name=l226 lab=rst_b}
C {lab_pin.sym} 1320 1830 0 0 {name=l227 lab=latch_b}
C {lab_pin.sym} 1320 1800 0 0 {name=l228 lab=vdd}
T {rst_b forces 1} 1240 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=MN_lf l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=l229 lab=latch_f}
C {lab_pin.sym} 1540 1800 0 0 {name=l230 lab=latch_b}
C {lab_pin.sym} 1580 1830 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l232 lab=vss}
T {keeper, weak} 1500 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1800 0 0 {name=MP_lf l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1770 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1800 1800 0 0 {name=l234 lab=latch_b}
C {lab_pin.sym} 1840 1830 0 0 {name=l235 lab=latch_f}
C {lab_pin.sym} 1840 1800 0 0 {name=l236 lab=vdd}
T {keeper, weak} 1760 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MN_lfb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l237 lab=latch}
C {lab_pin.sym} -20 1980 0 0 {name=l238 lab=clk_i}
C {lab_pin.sym} 20 2010 0 0 {name=l239 lab=latch_f}
C {lab_pin.sym} 20 1980 0 0 {name=l240 lab=vss}
T {keeper pass, min} -60 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1980 0 0 {name=MP_lfb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1950 0 0 {name=l241 lab=latch_f}
C {lab_pin.sym} 240 1980 0 0 {name=l242 lab=clk_b}
C {lab_pin.sym} 280 2010 0 0 {name=l243 lab=latch}
C {lab_pin.sym} 280 1980 0 0 {name=l244 lab=vdd}
T {keeper pass, min} 200 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MP_anda l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} -20 2160 0 0 {name=l246 lab=latch_b}
C {lab_pin.sym} 20 2190 0 0 {name=l247 lab=and_stack}
C {lab_pin.sym} 20 2160 0 0 {name=l248 lab=vdd}
T {series pair, clk_b nearest out} -60 2200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2160 0 0 {name=MP_andb l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2130 0 0 {name=l249 lab=and_stack}
C {lab_pin.sym} 240 2160 0 0 {name=l250 lab=clk_b}
C {lab_pin.sym} 280 2190 0 0 {name=l251 lab=gclk}
C {lab_pin.sym} 280 2160 0 0 {name=l252 lab=vdd}
T {series pair, clk_b nearest out} 200 2200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2160 0 0 {name=MN_anda l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2130 0 0 {name=l253 lab=gclk}
C {lab_pin.sym} 500 2160 0 0 {name=l254 lab=latch_b}
C {lab_pin.sym} 540 2190 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 540 2160 0 0 {name=l256 lab=vss}
T {pull-down, p/n set for 50 % duty} 460 2200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2160 0 0 {name=MN_andb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2130 0 0 {name=l257 lab=gclk}
C {lab_pin.sym} 760 2160 0 0 {name=l258 lab=clk_b}
C {lab_pin.sym} 800 2190 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 800 2160 0 0 {name=l260 lab=vss}
T {pull-down, p/n set for 50 % duty} 720 2200 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1040 2160 0 0 {name=CP_gclk model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1040 2130 0 0 {name=l261 lab=gclk}
C {lab_pin.sym} 1040 2190 0 0 {name=l262 lab=vss}
T {route to outdrv} 980 2200 0 0 0.18 0.18 {}
