v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC 2/3 cell} -300 -120 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 120 0 0 {name=p4 lab=modin}
C {ipin.sym} -300 160 0 0 {name=p5 lab=p}
C {opin.sym} -300 200 0 0 {name=p6 lab=out}
C {opin.sym} -300 240 0 0 {name=p7 lab=modout}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=a_up}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {clock pMOS of stage 1, sized to precharge within half a 1.7 GHz cycle} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=a_eval}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=a_bar}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=a_up}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {NAND pull-up, wide as it sits under the clock pMOS} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=a_eval}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=b_bar}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=a_up}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {NAND pull-up, matches MA2} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=a_eval}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=a_bar}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=a_stack}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {series pull-down, twice the single width for the 2-stack} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=a_stack}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=b_bar}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {series pull-down, matches MA4} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=a_pre}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {precharge of stage 2} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MA7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=a_pre}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=a_eval}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=a_foot}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {evaluate, 2-stack with the clock} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MA8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l29 lab=a_foot}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 340 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 340 260 0 0 {name=l32 lab=vss}
T {clocked foot of stage 2} 260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MA9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l33 lab=a_bar}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=a_pre}
C {lab_pin.sym} 660 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 660 260 0 0 {name=l36 lab=vdd}
T {output pull-up, drives the loop and the inverter} 580 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MA10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l37 lab=a_bar}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 980 290 0 0 {name=l39 lab=a_hold}
C {lab_pin.sym} 980 260 0 0 {name=l40 lab=vss}
T {clocked output pull-down} 900 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=MA11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l41 lab=a_hold}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=a_pre}
C {lab_pin.sym} 1300 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l44 lab=vss}
T {output pull-down, 2-stack} 1220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MA12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l45 lab=a}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=a_bar}
C {lab_pin.sym} 1620 230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 260 0 0 {name=l48 lab=vdd}
T {true A for registers B and M} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MA13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=a}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=a_bar}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vss}
T {true A for registers B and M} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=MA14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l53 lab=out}
C {lab_pin.sym} 300 520 0 0 {name=l54 lab=a}
C {lab_pin.sym} 340 490 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 340 520 0 0 {name=l56 lab=vdd}
T {drives the next cell clock, about 20 fF} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MA15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l57 lab=out}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=a}
C {lab_pin.sym} 660 550 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 660 520 0 0 {name=l60 lab=vss}
T {drives the next cell clock, about 20 fF} 580 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l61 lab=b_up}
C {lab_pin.sym} 940 520 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 980 490 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l64 lab=vdd}
T {clock pMOS of stage 1} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l65 lab=b_eval}
C {lab_pin.sym} 1260 520 0 0 {name=l66 lab=a}
C {lab_pin.sym} 1300 490 0 0 {name=l67 lab=b_up}
C {lab_pin.sym} 1300 520 0 0 {name=l68 lab=vdd}
T {NAND3 pull-up} 1220 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l69 lab=b_eval}
C {lab_pin.sym} 1580 520 0 0 {name=l70 lab=modin}
C {lab_pin.sym} 1620 490 0 0 {name=l71 lab=b_up}
C {lab_pin.sym} 1620 520 0 0 {name=l72 lab=vdd}
T {NAND3 pull-up} 1540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l73 lab=b_eval}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=p}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=b_up}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vdd}
T {NAND3 pull-up} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=MB5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l77 lab=b_eval}
C {lab_pin.sym} 300 780 0 0 {name=l78 lab=a}
C {lab_pin.sym} 340 810 0 0 {name=l79 lab=b_stack}
C {lab_pin.sym} 340 780 0 0 {name=l80 lab=vss}
T {3-stack pull-down, 1.5 times unit} 260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=MB6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l81 lab=b_stack}
C {lab_pin.sym} 620 780 0 0 {name=l82 lab=modin}
C {lab_pin.sym} 660 810 0 0 {name=l83 lab=b_low}
C {lab_pin.sym} 660 780 0 0 {name=l84 lab=vss}
T {3-stack pull-down} 580 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=MB7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l85 lab=b_low}
C {lab_pin.sym} 940 780 0 0 {name=l86 lab=p}
C {lab_pin.sym} 980 810 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 980 780 0 0 {name=l88 lab=vss}
T {3-stack pull-down} 900 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 780 0 0 {name=MB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=l89 lab=b_pre}
C {lab_pin.sym} 1260 780 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 1300 750 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1300 780 0 0 {name=l92 lab=vdd}
T {precharge of stage 2} 1220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MB9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l93 lab=b_pre}
C {lab_pin.sym} 1580 780 0 0 {name=l94 lab=b_eval}
C {lab_pin.sym} 1620 810 0 0 {name=l95 lab=b_foot}
C {lab_pin.sym} 1620 780 0 0 {name=l96 lab=vss}
T {evaluate} 1540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MB10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l97 lab=b_foot}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 20 1070 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=vss}
T {clocked foot} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=MB11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 0 {name=l101 lab=b_bar}
C {lab_pin.sym} 300 1040 0 0 {name=l102 lab=b_pre}
C {lab_pin.sym} 340 1010 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 340 1040 0 0 {name=l104 lab=vdd}
T {output pull-up into register A} 260 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1040 0 0 {name=MB12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l105 lab=b_bar}
C {lab_pin.sym} 620 1040 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 660 1070 0 0 {name=l107 lab=b_hold}
C {lab_pin.sym} 660 1040 0 0 {name=l108 lab=vss}
T {clocked output pull-down} 580 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1040 0 0 {name=MB13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l109 lab=b_hold}
C {lab_pin.sym} 940 1040 0 0 {name=l110 lab=b_pre}
C {lab_pin.sym} 980 1070 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 980 1040 0 0 {name=l112 lab=vss}
T {output pull-down} 900 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1040 0 0 {name=MM1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l113 lab=m_up}
C {lab_pin.sym} 1260 1040 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 1300 1010 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1300 1040 0 0 {name=l116 lab=vdd}
T {clock pMOS of stage 1} 1220 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=MM2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l117 lab=m_eval}
C {lab_pin.sym} 1580 1040 0 0 {name=l118 lab=a}
C {lab_pin.sym} 1620 1010 0 0 {name=l119 lab=m_up}
C {lab_pin.sym} 1620 1040 0 0 {name=l120 lab=vdd}
T {NAND pull-up} 1540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MM3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l121 lab=m_eval}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=modin}
C {lab_pin.sym} 20 1270 0 0 {name=l123 lab=m_up}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=vdd}
T {NAND pull-up} -60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=MM4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l125 lab=m_eval}
C {lab_pin.sym} 300 1300 0 0 {name=l126 lab=a}
C {lab_pin.sym} 340 1330 0 0 {name=l127 lab=m_stack}
C {lab_pin.sym} 340 1300 0 0 {name=l128 lab=vss}
T {2-stack pull-down} 260 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=MM5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=l129 lab=m_stack}
C {lab_pin.sym} 620 1300 0 0 {name=l130 lab=modin}
C {lab_pin.sym} 660 1330 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 660 1300 0 0 {name=l132 lab=vss}
T {2-stack pull-down} 580 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=MM6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1330 0 0 {name=l133 lab=m_pre}
C {lab_pin.sym} 940 1300 0 0 {name=l134 lab=clk}
C {lab_pin.sym} 980 1270 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 980 1300 0 0 {name=l136 lab=vdd}
T {precharge of stage 2} 900 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1300 0 0 {name=MM7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l137 lab=m_pre}
C {lab_pin.sym} 1260 1300 0 0 {name=l138 lab=m_eval}
C {lab_pin.sym} 1300 1330 0 0 {name=l139 lab=m_foot}
C {lab_pin.sym} 1300 1300 0 0 {name=l140 lab=vss}
T {evaluate} 1220 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MM8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l141 lab=m_foot}
C {lab_pin.sym} 1580 1300 0 0 {name=l142 lab=clk}
C {lab_pin.sym} 1620 1330 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l144 lab=vss}
T {clocked foot} 1540 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MM9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l145 lab=m_bar}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=m_pre}
C {lab_pin.sym} 20 1530 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l148 lab=vdd}
T {output pull-up} -60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1560 0 0 {name=MM10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 0 {name=l149 lab=m_bar}
C {lab_pin.sym} 300 1560 0 0 {name=l150 lab=clk}
C {lab_pin.sym} 340 1590 0 0 {name=l151 lab=m_hold}
C {lab_pin.sym} 340 1560 0 0 {name=l152 lab=vss}
T {clocked output pull-down} 260 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1560 0 0 {name=MM11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 0 {name=l153 lab=m_hold}
C {lab_pin.sym} 620 1560 0 0 {name=l154 lab=m_pre}
C {lab_pin.sym} 660 1590 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 660 1560 0 0 {name=l156 lab=vss}
T {output pull-down} 580 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1560 0 0 {name=MM12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1590 0 0 {name=l157 lab=modout}
C {lab_pin.sym} 940 1560 0 0 {name=l158 lab=m_bar}
C {lab_pin.sym} 980 1530 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 980 1560 0 0 {name=l160 lab=vdd}
T {drives modin of the faster cell and its wire} 900 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1560 0 0 {name=MM13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 0 {name=l161 lab=modout}
C {lab_pin.sym} 1260 1560 0 0 {name=l162 lab=m_bar}
C {lab_pin.sym} 1300 1590 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1300 1560 0 0 {name=l164 lab=vss}
T {drives modin of the faster cell and its wire} 1220 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1560 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 1530 0 0 {name=l165 lab=clk}
C {lab_pin.sym} 1600 1590 0 0 {name=l166 lab=vss}
T {clock wire across the three registers} 1540 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l167 lab=out}
C {lab_pin.sym} 0 1850 0 0 {name=l168 lab=vss}
T {wire to the next cell} -60 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1820 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l169 lab=modout}
C {lab_pin.sym} 320 1850 0 0 {name=l170 lab=vss}
T {wire to the faster cell} 260 1880 0 0 0.2 0.2 {}
T {Stage-1 keepers against leakage when hot} -40 2000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2110 0 0 {name=MAK1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2080 0 0 {name=l171 lab=a_eval}
C {lab_pin.sym} -20 2110 0 0 {name=l172 lab=a_pre}
C {lab_pin.sym} 20 2140 0 0 {name=l173 lab=a_keep}
C {lab_pin.sym} 20 2110 0 0 {name=l174 lab=vss}
T {keeper, holds a low stage-1 node while the clock is high; weak so the edge wins} -60 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2110 0 0 {name=MAK2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2080 0 0 {name=l175 lab=a_keep}
C {lab_pin.sym} 300 2110 0 0 {name=l176 lab=clk}
C {lab_pin.sym} 340 2140 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 340 2110 0 0 {name=l178 lab=vss}
T {keeper clock switch, off while stage 1 evaluates} 260 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2110 0 0 {name=MBK1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2080 0 0 {name=l179 lab=b_eval}
C {lab_pin.sym} 620 2110 0 0 {name=l180 lab=b_pre}
C {lab_pin.sym} 660 2140 0 0 {name=l181 lab=b_keep}
C {lab_pin.sym} 660 2110 0 0 {name=l182 lab=vss}
T {keeper, holds a low stage-1 node while the clock is high; weak so the edge wins} 580 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2110 0 0 {name=MBK2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2080 0 0 {name=l183 lab=b_keep}
C {lab_pin.sym} 940 2110 0 0 {name=l184 lab=clk}
C {lab_pin.sym} 980 2140 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 980 2110 0 0 {name=l186 lab=vss}
T {keeper clock switch, off while stage 1 evaluates} 900 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2110 0 0 {name=MMK1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2080 0 0 {name=l187 lab=m_eval}
C {lab_pin.sym} 1260 2110 0 0 {name=l188 lab=m_pre}
C {lab_pin.sym} 1300 2140 0 0 {name=l189 lab=m_keep}
C {lab_pin.sym} 1300 2110 0 0 {name=l190 lab=vss}
T {keeper, holds a low stage-1 node while the clock is high; weak so the edge wins} 1220 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2370 0 0 {name=MMK2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2340 0 0 {name=l191 lab=m_keep}
C {lab_pin.sym} -20 2370 0 0 {name=l192 lab=clk}
C {lab_pin.sym} 20 2400 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 20 2370 0 0 {name=l194 lab=vss}
T {keeper clock switch, off while stage 1 evaluates} -60 2430 0 0 0.2 0.2 {}
