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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MN_enga l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l45 lab=en_b}
C {lab_pin.sym} -20 360 0 0 {name=l46 lab=en}
C {lab_pin.sym} 20 390 0 0 {name=l47 lab=eng_stack}
C {lab_pin.sym} 20 360 0 0 {name=l48 lab=vss}
T {async path, drives the buffer} -60 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 360 0 0 {name=MN_engb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l49 lab=eng_stack}
C {lab_pin.sym} 240 360 0 0 {name=l50 lab=rst_b}
C {lab_pin.sym} 280 390 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 280 360 0 0 {name=l52 lab=vss}
T {async path, drives the buffer} 200 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=MP_enga l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 500 360 0 0 {name=l54 lab=en}
C {lab_pin.sym} 540 390 0 0 {name=l55 lab=en_b}
C {lab_pin.sym} 540 360 0 0 {name=l56 lab=vdd}
T {async path, drives the buffer} 460 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 360 0 0 {name=MP_engb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 760 360 0 0 {name=l58 lab=rst_b}
C {lab_pin.sym} 800 390 0 0 {name=l59 lab=en_b}
C {lab_pin.sym} 800 360 0 0 {name=l60 lab=vdd}
T {async path, drives the buffer} 720 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=MN_eng l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 0 {name=l61 lab=en_gated}
C {lab_pin.sym} 1020 360 0 0 {name=l62 lab=en_b}
C {lab_pin.sym} 1060 390 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1060 360 0 0 {name=l64 lab=vss}
T {fills master1 in a half period at ss} 980 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 360 0 0 {name=MP_eng l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1280 360 0 0 {name=l66 lab=en_b}
C {lab_pin.sym} 1320 390 0 0 {name=l67 lab=en_gated}
C {lab_pin.sym} 1320 360 0 0 {name=l68 lab=vdd}
T {fills master1 in a half period at ss} 1240 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MN_m1in l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l69 lab=master1}
C {lab_pin.sym} -20 540 0 0 {name=l70 lab=clk_b}
C {lab_pin.sym} 20 570 0 0 {name=l71 lab=en_gated}
C {lab_pin.sym} 20 540 0 0 {name=l72 lab=vss}
T {pass settles in a half period at ss} -60 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 540 0 0 {name=MP_m1in l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 510 0 0 {name=l73 lab=en_gated}
C {lab_pin.sym} 240 540 0 0 {name=l74 lab=clk_i}
C {lab_pin.sym} 280 570 0 0 {name=l75 lab=master1}
C {lab_pin.sym} 280 540 0 0 {name=l76 lab=vdd}
T {pass settles in a half period at ss} 200 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 540 0 0 {name=MN_m1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 510 0 0 {name=l77 lab=master1_b}
C {lab_pin.sym} 500 540 0 0 {name=l78 lab=master1}
C {lab_pin.sym} 540 570 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 540 540 0 0 {name=l80 lab=vss}
T {plain inverter, speed} 460 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 540 0 0 {name=MP_m1 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 510 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 760 540 0 0 {name=l82 lab=master1}
C {lab_pin.sym} 800 570 0 0 {name=l83 lab=master1_b}
C {lab_pin.sym} 800 540 0 0 {name=l84 lab=vdd}
T {plain inverter, speed} 720 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 540 0 0 {name=MN_m1f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 510 0 0 {name=l85 lab=master1_f}
C {lab_pin.sym} 1020 540 0 0 {name=l86 lab=master1_b}
C {lab_pin.sym} 1060 570 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1060 540 0 0 {name=l88 lab=vss}
T {keeper, fast regeneration} 980 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 540 0 0 {name=MP_m1f l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 510 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1280 540 0 0 {name=l90 lab=master1_b}
C {lab_pin.sym} 1320 570 0 0 {name=l91 lab=master1_f}
C {lab_pin.sym} 1320 540 0 0 {name=l92 lab=vdd}
T {keeper, fast regeneration} 1240 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 540 0 0 {name=MN_m1fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 510 0 0 {name=l93 lab=master1}
C {lab_pin.sym} 1540 540 0 0 {name=l94 lab=clk_i}
C {lab_pin.sym} 1580 570 0 0 {name=l95 lab=master1_f}
C {lab_pin.sym} 1580 540 0 0 {name=l96 lab=vss}
T {keeper pass} 1500 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 540 0 0 {name=MP_m1fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 510 0 0 {name=l97 lab=master1_f}
C {lab_pin.sym} 1800 540 0 0 {name=l98 lab=clk_b}
C {lab_pin.sym} 1840 570 0 0 {name=l99 lab=master1}
C {lab_pin.sym} 1840 540 0 0 {name=l100 lab=vdd}
T {keeper pass} 1760 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MN_m1clr l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l101 lab=master1}
C {lab_pin.sym} -20 720 0 0 {name=l102 lab=rst}
C {lab_pin.sym} 20 750 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l104 lab=vss}
T {clear, beats keeper} -60 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN_s1in l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l105 lab=slave1}
C {lab_pin.sym} -20 900 0 0 {name=l106 lab=clk_i}
C {lab_pin.sym} 20 930 0 0 {name=l107 lab=master1_b}
C {lab_pin.sym} 20 900 0 0 {name=l108 lab=vss}
T {pass settles in a half period at ss} -60 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 900 0 0 {name=MP_s1in l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l109 lab=master1_b}
C {lab_pin.sym} 240 900 0 0 {name=l110 lab=clk_b}
C {lab_pin.sym} 280 930 0 0 {name=l111 lab=slave1}
C {lab_pin.sym} 280 900 0 0 {name=l112 lab=vdd}
T {pass settles in a half period at ss} 200 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 900 0 0 {name=MN_s1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l113 lab=q1}
C {lab_pin.sym} 500 900 0 0 {name=l114 lab=slave1}
C {lab_pin.sym} 540 930 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 540 900 0 0 {name=l116 lab=vss}
T {drives next pass} 460 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 900 0 0 {name=MP_s1 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 760 900 0 0 {name=l118 lab=slave1}
C {lab_pin.sym} 800 930 0 0 {name=l119 lab=q1}
C {lab_pin.sym} 800 900 0 0 {name=l120 lab=vdd}
T {drives next pass} 720 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MN_s1f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l121 lab=slave1_f}
C {lab_pin.sym} 1020 900 0 0 {name=l122 lab=q1}
C {lab_pin.sym} 1060 930 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1060 900 0 0 {name=l124 lab=vss}
T {keeper, fast regeneration} 980 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 900 0 0 {name=MP_s1f l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1280 900 0 0 {name=l126 lab=q1}
C {lab_pin.sym} 1320 930 0 0 {name=l127 lab=slave1_f}
C {lab_pin.sym} 1320 900 0 0 {name=l128 lab=vdd}
T {keeper, fast regeneration} 1240 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=MN_s1fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 870 0 0 {name=l129 lab=slave1}
C {lab_pin.sym} 1540 900 0 0 {name=l130 lab=clk_b}
C {lab_pin.sym} 1580 930 0 0 {name=l131 lab=slave1_f}
C {lab_pin.sym} 1580 900 0 0 {name=l132 lab=vss}
T {keeper pass} 1500 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 900 0 0 {name=MP_s1fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 870 0 0 {name=l133 lab=slave1_f}
C {lab_pin.sym} 1800 900 0 0 {name=l134 lab=clk_i}
C {lab_pin.sym} 1840 930 0 0 {name=l135 lab=slave1}
C {lab_pin.sym} 1840 900 0 0 {name=l136 lab=vdd}
T {keeper pass} 1760 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MP_s1clr l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} -20 1080 0 0 {name=l138 lab=rst_b}
C {lab_pin.sym} 20 1110 0 0 {name=l139 lab=slave1}
C {lab_pin.sym} 20 1080 0 0 {name=l140 lab=vdd}
T {clear, beats keeper} -60 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MN_m2in l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l141 lab=master2}
C {lab_pin.sym} -20 1260 0 0 {name=l142 lab=clk_b}
C {lab_pin.sym} 20 1290 0 0 {name=l143 lab=q1}
C {lab_pin.sym} 20 1260 0 0 {name=l144 lab=vss}
T {pass settles in a half period at ss} -60 1300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1260 0 0 {name=MP_m2in l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1230 0 0 {name=l145 lab=q1}
C {lab_pin.sym} 240 1260 0 0 {name=l146 lab=clk_i}
C {lab_pin.sym} 280 1290 0 0 {name=l147 lab=master2}
C {lab_pin.sym} 280 1260 0 0 {name=l148 lab=vdd}
T {pass settles in a half period at ss} 200 1300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=MN_m2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l149 lab=master2_b}
C {lab_pin.sym} 500 1260 0 0 {name=l150 lab=master2}
C {lab_pin.sym} 540 1290 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 540 1260 0 0 {name=l152 lab=vss}
T {plain inverter, speed} 460 1300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1260 0 0 {name=MP_m2 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1230 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 760 1260 0 0 {name=l154 lab=master2}
C {lab_pin.sym} 800 1290 0 0 {name=l155 lab=master2_b}
C {lab_pin.sym} 800 1260 0 0 {name=l156 lab=vdd}
T {plain inverter, speed} 720 1300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1260 0 0 {name=MN_m2f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 0 {name=l157 lab=master2_f}
C {lab_pin.sym} 1020 1260 0 0 {name=l158 lab=master2_b}
C {lab_pin.sym} 1060 1290 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1060 1260 0 0 {name=l160 lab=vss}
T {keeper, fast regeneration} 980 1300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1260 0 0 {name=MP_m2f l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1280 1260 0 0 {name=l162 lab=master2_b}
C {lab_pin.sym} 1320 1290 0 0 {name=l163 lab=master2_f}
C {lab_pin.sym} 1320 1260 0 0 {name=l164 lab=vdd}
T {keeper, fast regeneration} 1240 1300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1260 0 0 {name=MN_m2fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1230 0 0 {name=l165 lab=master2}
C {lab_pin.sym} 1540 1260 0 0 {name=l166 lab=clk_i}
C {lab_pin.sym} 1580 1290 0 0 {name=l167 lab=master2_f}
C {lab_pin.sym} 1580 1260 0 0 {name=l168 lab=vss}
T {keeper pass} 1500 1300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1260 0 0 {name=MP_m2fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1230 0 0 {name=l169 lab=master2_f}
C {lab_pin.sym} 1800 1260 0 0 {name=l170 lab=clk_b}
C {lab_pin.sym} 1840 1290 0 0 {name=l171 lab=master2}
C {lab_pin.sym} 1840 1260 0 0 {name=l172 lab=vdd}
T {keeper pass} 1760 1300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MN_m2clr l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l173 lab=master2}
C {lab_pin.sym} -20 1440 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 20 1470 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l176 lab=vss}
T {clear, beats keeper} -60 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MN_s2in l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l177 lab=slave2}
C {lab_pin.sym} -20 1620 0 0 {name=l178 lab=clk_i}
C {lab_pin.sym} 20 1650 0 0 {name=l179 lab=master2_b}
C {lab_pin.sym} 20 1620 0 0 {name=l180 lab=vss}
T {pass settles in a half period at ss} -60 1660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1620 0 0 {name=MP_s2in l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1590 0 0 {name=l181 lab=master2_b}
C {lab_pin.sym} 240 1620 0 0 {name=l182 lab=clk_b}
C {lab_pin.sym} 280 1650 0 0 {name=l183 lab=slave2}
C {lab_pin.sym} 280 1620 0 0 {name=l184 lab=vdd}
T {pass settles in a half period at ss} 200 1660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1620 0 0 {name=MN_s2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1590 0 0 {name=l185 lab=q2}
C {lab_pin.sym} 500 1620 0 0 {name=l186 lab=slave2}
C {lab_pin.sym} 540 1650 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 540 1620 0 0 {name=l188 lab=vss}
T {drives the wide latch pass} 460 1660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1620 0 0 {name=MP_s2 l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1590 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 760 1620 0 0 {name=l190 lab=slave2}
C {lab_pin.sym} 800 1650 0 0 {name=l191 lab=q2}
C {lab_pin.sym} 800 1620 0 0 {name=l192 lab=vdd}
T {drives the wide latch pass} 720 1660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1620 0 0 {name=MN_s2f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1590 0 0 {name=l193 lab=slave2_f}
C {lab_pin.sym} 1020 1620 0 0 {name=l194 lab=q2}
C {lab_pin.sym} 1060 1650 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1060 1620 0 0 {name=l196 lab=vss}
T {keeper, fast regeneration} 980 1660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1620 0 0 {name=MP_s2f l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1590 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1280 1620 0 0 {name=l198 lab=q2}
C {lab_pin.sym} 1320 1650 0 0 {name=l199 lab=slave2_f}
C {lab_pin.sym} 1320 1620 0 0 {name=l200 lab=vdd}
T {keeper, fast regeneration} 1240 1660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1620 0 0 {name=MN_s2fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1590 0 0 {name=l201 lab=slave2}
C {lab_pin.sym} 1540 1620 0 0 {name=l202 lab=clk_b}
C {lab_pin.sym} 1580 1650 0 0 {name=l203 lab=slave2_f}
C {lab_pin.sym} 1580 1620 0 0 {name=l204 lab=vss}
T {keeper pass} 1500 1660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1620 0 0 {name=MP_s2fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1590 0 0 {name=l205 lab=slave2_f}
C {lab_pin.sym} 1800 1620 0 0 {name=l206 lab=clk_i}
C {lab_pin.sym} 1840 1650 0 0 {name=l207 lab=slave2}
C {lab_pin.sym} 1840 1620 0 0 {name=l208 lab=vdd}
T {keeper pass} 1760 1660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP_s2clr l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l210 lab=rst_b}
C {lab_pin.sym} 20 1830 0 0 {name=l211 lab=slave2}
C {lab_pin.sym} 20 1800 0 0 {name=l212 lab=vdd}
T {clear, beats keeper} -60 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MN_lin l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l213 lab=latch}
C {lab_pin.sym} -20 1980 0 0 {name=l214 lab=clk_b}
C {lab_pin.sym} 20 2010 0 0 {name=l215 lab=q2}
C {lab_pin.sym} 20 1980 0 0 {name=l216 lab=vss}
T {open while clk low, wide for ss} -60 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1980 0 0 {name=MP_lin l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1950 0 0 {name=l217 lab=q2}
C {lab_pin.sym} 240 1980 0 0 {name=l218 lab=clk_i}
C {lab_pin.sym} 280 2010 0 0 {name=l219 lab=latch}
C {lab_pin.sym} 280 1980 0 0 {name=l220 lab=vdd}
T {open while clk low, wide for ss} 200 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1980 0 0 {name=MN_l l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1950 0 0 {name=l221 lab=latch_b}
C {lab_pin.sym} 500 1980 0 0 {name=l222 lab=latch}
C {lab_pin.sym} 540 2010 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 540 1980 0 0 {name=l224 lab=vss}
T {drives the NOR} 460 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1980 0 0 {name=MP_l l=0.13u w=5.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1950 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 760 1980 0 0 {name=l226 lab=latch}
C {lab_pin.sym} 800 2010 0 0 {name=l227 lab=latch_b}
C {lab_pin.sym} 800 1980 0 0 {name=l228 lab=vdd}
T {drives the NOR} 720 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1980 0 0 {name=MN_lf l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1950 0 0 {name=l229 lab=latch_f}
C {lab_pin.sym} 1020 1980 0 0 {name=l230 lab=latch_b}
C {lab_pin.sym} 1060 2010 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1060 1980 0 0 {name=l232 lab=vss}
T {keeper, fast regeneration} 980 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1980 0 0 {name=MP_lf l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1950 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1280 1980 0 0 {name=l234 lab=latch_b}
C {lab_pin.sym} 1320 2010 0 0 {name=l235 lab=latch_f}
C {lab_pin.sym} 1320 1980 0 0 {name=l236 lab=vdd}
T {keeper, fast regeneration} 1240 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1980 0 0 {name=MN_lfb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1950 0 0 {name=l237 lab=latch}
C {lab_pin.sym} 1540 1980 0 0 {name=l238 lab=clk_i}
C {lab_pin.sym} 1580 2010 0 0 {name=l239 lab=latch_f}
C {lab_pin.sym} 1580 1980 0 0 {name=l240 lab=vss}
T {keeper pass} 1500 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1980 0 0 {name=MP_lfb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1950 0 0 {name=l241 lab=latch_f}
C {lab_pin.sym} 1800 1980 0 0 {name=l242 lab=clk_b}
C {lab_pin.sym} 1840 2010 0 0 {name=l243 lab=latch}
C {lab_pin.sym} 1840 1980 0 0 {name=l244 lab=vdd}
T {keeper pass} 1760 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MN_lclr l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l245 lab=latch}
C {lab_pin.sym} -20 2160 0 0 {name=l246 lab=rst}
C {lab_pin.sym} 20 2190 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 20 2160 0 0 {name=l248 lab=vss}
T {clear, beats keeper} -60 2200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MP_anda l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} -20 2340 0 0 {name=l250 lab=latch_b}
C {lab_pin.sym} 20 2370 0 0 {name=l251 lab=and_stack}
C {lab_pin.sym} 20 2340 0 0 {name=l252 lab=vdd}
T {series pair, clk_b nearest out} -60 2380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2340 0 0 {name=MP_andb l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2310 0 0 {name=l253 lab=and_stack}
C {lab_pin.sym} 240 2340 0 0 {name=l254 lab=clk_b}
C {lab_pin.sym} 280 2370 0 0 {name=l255 lab=gclk}
C {lab_pin.sym} 280 2340 0 0 {name=l256 lab=vdd}
T {series pair, clk_b nearest out} 200 2380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2340 0 0 {name=MN_anda l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2310 0 0 {name=l257 lab=gclk}
C {lab_pin.sym} 500 2340 0 0 {name=l258 lab=latch_b}
C {lab_pin.sym} 540 2370 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 540 2340 0 0 {name=l260 lab=vss}
T {pull-down, p/n set for 50 % duty} 460 2380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2340 0 0 {name=MN_andb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2310 0 0 {name=l261 lab=gclk}
C {lab_pin.sym} 760 2340 0 0 {name=l262 lab=clk_b}
C {lab_pin.sym} 800 2370 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 800 2340 0 0 {name=l264 lab=vss}
T {pull-down, p/n set for 50 % duty} 720 2380 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1040 2340 0 0 {name=CP_gclk model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1040 2310 0 0 {name=l265 lab=gclk}
C {lab_pin.sym} 1040 2370 0 0 {name=l266 lab=vss}
T {route to outdrv} 980 2380 0 0 0.18 0.18 {}
