v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Digital-to-time converter, one path} -600 -520 0 0 0.5 0.5 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=in}
C {opin.sym} -600 -280 0 0 {name=p4 lab=out}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=code7}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=code6}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=code5}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=code4}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=code3}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=code2}
C {ipin.sym} -600 0 0 0 {name=p11 lab=code1}
C {ipin.sym} -600 40 0 0 {name=p12 lab=code0}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=M1P l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -320 -200 0 0 {name=l14 lab=in}
C {lab_pin.sym} -280 -170 0 0 {name=l15 lab=edge}
C {lab_pin.sym} -280 -200 0 0 {name=l16 lab=vdd}
T {input inverter, kit inv_1 size} -260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -60 0 0 {name=M1N l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -90 0 0 {name=l17 lab=edge}
C {lab_pin.sym} -320 -60 0 0 {name=l18 lab=in}
C {lab_pin.sym} -280 -30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -280 -60 0 0 {name=l20 lab=vss}
T {input inverter, kit inv_1 size} -260 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2P l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=edge}
C {lab_pin.sym} 20 -170 0 0 {name=l23 lab=ramp}
C {lab_pin.sym} 20 -200 0 0 {name=l24 lab=vdd}
T {slope driver, sets the range to about 470 ps a path at fast} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l25 lab=ramp}
C {lab_pin.sym} -20 -60 0 0 {name=l26 lab=edge}
C {lab_pin.sym} 20 -30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 -60 0 0 {name=l28 lab=vss}
T {pulls the ramp down fast so the code may move soon after the falling input} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l30 lab=ramp}
C {lab_pin.sym} 320 -170 0 0 {name=l31 lab=sharp}
C {lab_pin.sym} 320 -200 0 0 {name=l32 lab=vdd}
T {weak, puts the threshold near 0.45 V, below where the idle plates let go} 340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=M3N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l33 lab=sharp}
C {lab_pin.sym} 280 -60 0 0 {name=l34 lab=ramp}
C {lab_pin.sym} 320 -30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 320 -60 0 0 {name=l36 lab=vss}
T {strong, low threshold} 340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M4P l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l38 lab=sharp}
C {lab_pin.sym} 620 -170 0 0 {name=l39 lab=out}
C {lab_pin.sym} 620 -200 0 0 {name=l40 lab=vdd}
T {output driver, kit inv_1 size} 640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=M4N l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l41 lab=out}
C {lab_pin.sym} 580 -60 0 0 {name=l42 lab=sharp}
C {lab_pin.sym} 620 -30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 -60 0 0 {name=l44 lab=vss}
T {output driver, kit inv_1 size} 640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -150 0 0 {name=C9 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1000 -180 0 0 {name=l45 lab=ramp}
C {lab_pin.sym} 1000 -120 0 0 {name=l46 lab=vss}
T {top-plate wiring of the bank, estimate} 1020 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 200 0 0 {name=C7[127:0] model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} -300 170 0 0 {name=l47 lab=ramp}
C {lab_pin.sym} -300 230 0 0 {name=l48 lab=plate7}
T {128 unit caps of 1.2 um square, 2.3 fF each, one instance a unit so mismatch averages} -280 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 330 0 0 {name=M7S l=0.13u w=0.3u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 300 0 0 {name=l49 lab=plate7}
C {lab_pin.sym} -340 330 0 0 {name=l50 lab=on7}
C {lab_pin.sym} -300 360 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -300 330 0 0 {name=l52 lab=vss}
T {128 units, RC of about 10 ps, far below the ramp} -280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 480 0 0 {name=M7T l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 450 0 0 {name=l53 lab=plate7}
C {lab_pin.sym} -340 480 0 0 {name=l54 lab=off7}
C {lab_pin.sym} -300 510 0 0 {name=l55 lab=ramp}
C {lab_pin.sym} -300 480 0 0 {name=l56 lab=vss}
T {ties the idle plate to the ramp, a quarter of the units because its channel loads the ramp} -280 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 760 0 0 {name=M7Q l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 730 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -340 760 0 0 {name=l58 lab=held7}
C {lab_pin.sym} -300 790 0 0 {name=l59 lab=off7}
C {lab_pin.sym} -300 760 0 0 {name=l60 lab=vdd}
T {one unit per cap, so every unit sees the same gate drive} -280 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 880 0 0 {name=M7R l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 850 0 0 {name=l61 lab=off7}
C {lab_pin.sym} -340 880 0 0 {name=l62 lab=held7}
C {lab_pin.sym} -300 910 0 0 {name=l63 lab=vss}
C {lab_pin.sym} -300 880 0 0 {name=l64 lab=vss}
T {one unit per cap, complements the bit} -280 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 1040 0 0 {name=M7V l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 1010 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -340 1040 0 0 {name=l66 lab=off7}
C {lab_pin.sym} -300 1070 0 0 {name=l67 lab=on7}
C {lab_pin.sym} -300 1040 0 0 {name=l68 lab=vdd}
T {one unit per cap, drives the switch gate} -280 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 1160 0 0 {name=M7W l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 1130 0 0 {name=l69 lab=on7}
C {lab_pin.sym} -340 1160 0 0 {name=l70 lab=off7}
C {lab_pin.sym} -300 1190 0 0 {name=l71 lab=vss}
C {lab_pin.sym} -300 1160 0 0 {name=l72 lab=vss}
T {one unit per cap, holds the switch off} -280 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -40 200 0 0 {name=C6[63:0] model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} -40 170 0 0 {name=l73 lab=ramp}
C {lab_pin.sym} -40 230 0 0 {name=l74 lab=plate6}
T {64 unit caps of 1.2 um square, 2.3 fF each, one instance a unit so mismatch averages} -20 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 330 0 0 {name=M6S l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 300 0 0 {name=l75 lab=plate6}
C {lab_pin.sym} -80 330 0 0 {name=l76 lab=on6}
C {lab_pin.sym} -40 360 0 0 {name=l77 lab=vss}
C {lab_pin.sym} -40 330 0 0 {name=l78 lab=vss}
T {64 units, RC of about 10 ps, far below the ramp} -20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 480 0 0 {name=M6T l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 450 0 0 {name=l79 lab=plate6}
C {lab_pin.sym} -80 480 0 0 {name=l80 lab=off6}
C {lab_pin.sym} -40 510 0 0 {name=l81 lab=ramp}
C {lab_pin.sym} -40 480 0 0 {name=l82 lab=vss}
T {ties the idle plate to the ramp, a quarter of the units because its channel loads the ramp} -20 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 760 0 0 {name=M6Q l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 730 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} -80 760 0 0 {name=l84 lab=held6}
C {lab_pin.sym} -40 790 0 0 {name=l85 lab=off6}
C {lab_pin.sym} -40 760 0 0 {name=l86 lab=vdd}
T {one unit per cap, so every unit sees the same gate drive} -20 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 880 0 0 {name=M6R l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 850 0 0 {name=l87 lab=off6}
C {lab_pin.sym} -80 880 0 0 {name=l88 lab=held6}
C {lab_pin.sym} -40 910 0 0 {name=l89 lab=vss}
C {lab_pin.sym} -40 880 0 0 {name=l90 lab=vss}
T {one unit per cap, complements the bit} -20 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 1040 0 0 {name=M6V l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 1010 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} -80 1040 0 0 {name=l92 lab=off6}
C {lab_pin.sym} -40 1070 0 0 {name=l93 lab=on6}
C {lab_pin.sym} -40 1040 0 0 {name=l94 lab=vdd}
T {one unit per cap, drives the switch gate} -20 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 1160 0 0 {name=M6W l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1130 0 0 {name=l95 lab=on6}
C {lab_pin.sym} -80 1160 0 0 {name=l96 lab=off6}
C {lab_pin.sym} -40 1190 0 0 {name=l97 lab=vss}
C {lab_pin.sym} -40 1160 0 0 {name=l98 lab=vss}
T {one unit per cap, holds the switch off} -20 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 200 0 0 {name=C5[31:0] model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l99 lab=ramp}
C {lab_pin.sym} 220 230 0 0 {name=l100 lab=plate5}
T {32 unit caps of 1.2 um square, 2.3 fF each, one instance a unit so mismatch averages} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 330 0 0 {name=M5S l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 300 0 0 {name=l101 lab=plate5}
C {lab_pin.sym} 180 330 0 0 {name=l102 lab=on5}
C {lab_pin.sym} 220 360 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 220 330 0 0 {name=l104 lab=vss}
T {32 units, RC of about 10 ps, far below the ramp} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=M5T l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l105 lab=plate5}
C {lab_pin.sym} 180 480 0 0 {name=l106 lab=off5}
C {lab_pin.sym} 220 510 0 0 {name=l107 lab=ramp}
C {lab_pin.sym} 220 480 0 0 {name=l108 lab=vss}
T {ties the idle plate to the ramp, a quarter of the units because its channel loads the ramp} 240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 760 0 0 {name=M5Q l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 180 760 0 0 {name=l110 lab=held5}
C {lab_pin.sym} 220 790 0 0 {name=l111 lab=off5}
C {lab_pin.sym} 220 760 0 0 {name=l112 lab=vdd}
T {one unit per cap, so every unit sees the same gate drive} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 880 0 0 {name=M5R l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l113 lab=off5}
C {lab_pin.sym} 180 880 0 0 {name=l114 lab=held5}
C {lab_pin.sym} 220 910 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 220 880 0 0 {name=l116 lab=vss}
T {one unit per cap, complements the bit} 240 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=M5V l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 180 1040 0 0 {name=l118 lab=off5}
C {lab_pin.sym} 220 1070 0 0 {name=l119 lab=on5}
C {lab_pin.sym} 220 1040 0 0 {name=l120 lab=vdd}
T {one unit per cap, drives the switch gate} 240 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1160 0 0 {name=M5W l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=l121 lab=on5}
C {lab_pin.sym} 180 1160 0 0 {name=l122 lab=off5}
C {lab_pin.sym} 220 1190 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 220 1160 0 0 {name=l124 lab=vss}
T {one unit per cap, holds the switch off} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=C4[15:0] model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l125 lab=ramp}
C {lab_pin.sym} 480 230 0 0 {name=l126 lab=plate4}
T {16 unit caps of 1.2 um square, 2.3 fF each, one instance a unit so mismatch averages} 500 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 330 0 0 {name=M4S l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l127 lab=plate4}
C {lab_pin.sym} 440 330 0 0 {name=l128 lab=on4}
C {lab_pin.sym} 480 360 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 480 330 0 0 {name=l130 lab=vss}
T {16 units, RC of about 10 ps, far below the ramp} 500 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 480 0 0 {name=M4T l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l131 lab=plate4}
C {lab_pin.sym} 440 480 0 0 {name=l132 lab=off4}
C {lab_pin.sym} 480 510 0 0 {name=l133 lab=ramp}
C {lab_pin.sym} 480 480 0 0 {name=l134 lab=vss}
T {ties the idle plate to the ramp, a quarter of the units because its channel loads the ramp} 500 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 760 0 0 {name=M4Q l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 730 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 440 760 0 0 {name=l136 lab=held4}
C {lab_pin.sym} 480 790 0 0 {name=l137 lab=off4}
C {lab_pin.sym} 480 760 0 0 {name=l138 lab=vdd}
T {one unit per cap, so every unit sees the same gate drive} 500 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 880 0 0 {name=M4R l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 850 0 0 {name=l139 lab=off4}
C {lab_pin.sym} 440 880 0 0 {name=l140 lab=held4}
C {lab_pin.sym} 480 910 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 480 880 0 0 {name=l142 lab=vss}
T {one unit per cap, complements the bit} 500 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1040 0 0 {name=M4V l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1010 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 440 1040 0 0 {name=l144 lab=off4}
C {lab_pin.sym} 480 1070 0 0 {name=l145 lab=on4}
C {lab_pin.sym} 480 1040 0 0 {name=l146 lab=vdd}
T {one unit per cap, drives the switch gate} 500 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1160 0 0 {name=M4W l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1130 0 0 {name=l147 lab=on4}
C {lab_pin.sym} 440 1160 0 0 {name=l148 lab=off4}
C {lab_pin.sym} 480 1190 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 480 1160 0 0 {name=l150 lab=vss}
T {one unit per cap, holds the switch off} 500 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 200 0 0 {name=C3[7:0] model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l151 lab=ramp}
C {lab_pin.sym} 740 230 0 0 {name=l152 lab=plate3}
T {8 unit caps of 1.2 um square, 2.3 fF each, one instance a unit so mismatch averages} 760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 330 0 0 {name=M3S l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 300 0 0 {name=l153 lab=plate3}
C {lab_pin.sym} 700 330 0 0 {name=l154 lab=on3}
C {lab_pin.sym} 740 360 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 740 330 0 0 {name=l156 lab=vss}
T {8 units, RC of about 10 ps, far below the ramp} 760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=M3T l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=l157 lab=plate3}
C {lab_pin.sym} 700 480 0 0 {name=l158 lab=off3}
C {lab_pin.sym} 740 510 0 0 {name=l159 lab=ramp}
C {lab_pin.sym} 740 480 0 0 {name=l160 lab=vss}
T {ties the idle plate to the ramp, a quarter of the units because its channel loads the ramp} 760 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 760 0 0 {name=M3Q l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 730 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 700 760 0 0 {name=l162 lab=held3}
C {lab_pin.sym} 740 790 0 0 {name=l163 lab=off3}
C {lab_pin.sym} 740 760 0 0 {name=l164 lab=vdd}
T {one unit per cap, so every unit sees the same gate drive} 760 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 880 0 0 {name=M3R l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 850 0 0 {name=l165 lab=off3}
C {lab_pin.sym} 700 880 0 0 {name=l166 lab=held3}
C {lab_pin.sym} 740 910 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 740 880 0 0 {name=l168 lab=vss}
T {one unit per cap, complements the bit} 760 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1040 0 0 {name=M3V l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1010 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 700 1040 0 0 {name=l170 lab=off3}
C {lab_pin.sym} 740 1070 0 0 {name=l171 lab=on3}
C {lab_pin.sym} 740 1040 0 0 {name=l172 lab=vdd}
T {one unit per cap, drives the switch gate} 760 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1160 0 0 {name=M3W l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1130 0 0 {name=l173 lab=on3}
C {lab_pin.sym} 700 1160 0 0 {name=l174 lab=off3}
C {lab_pin.sym} 740 1190 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 740 1160 0 0 {name=l176 lab=vss}
T {one unit per cap, holds the switch off} 760 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=C2[3:0] model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l177 lab=ramp}
C {lab_pin.sym} 1000 230 0 0 {name=l178 lab=plate2}
T {4 unit caps of 1.2 um square, 2.3 fF each, one instance a unit so mismatch averages} 1020 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 330 0 0 {name=M2S l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 300 0 0 {name=l179 lab=plate2}
C {lab_pin.sym} 960 330 0 0 {name=l180 lab=on2}
C {lab_pin.sym} 1000 360 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1000 330 0 0 {name=l182 lab=vss}
T {4 units, RC of about 10 ps, far below the ramp} 1020 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 480 0 0 {name=M2T l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 450 0 0 {name=l183 lab=plate2}
C {lab_pin.sym} 960 480 0 0 {name=l184 lab=off2}
C {lab_pin.sym} 1000 510 0 0 {name=l185 lab=ramp}
C {lab_pin.sym} 1000 480 0 0 {name=l186 lab=vss}
T {ties the idle plate to the ramp, a quarter of the units because its channel loads the ramp} 1020 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 760 0 0 {name=M2Q l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 730 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 960 760 0 0 {name=l188 lab=held2}
C {lab_pin.sym} 1000 790 0 0 {name=l189 lab=off2}
C {lab_pin.sym} 1000 760 0 0 {name=l190 lab=vdd}
T {one unit per cap, so every unit sees the same gate drive} 1020 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 880 0 0 {name=M2R l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 850 0 0 {name=l191 lab=off2}
C {lab_pin.sym} 960 880 0 0 {name=l192 lab=held2}
C {lab_pin.sym} 1000 910 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1000 880 0 0 {name=l194 lab=vss}
T {one unit per cap, complements the bit} 1020 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1040 0 0 {name=M2V l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1010 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 960 1040 0 0 {name=l196 lab=off2}
C {lab_pin.sym} 1000 1070 0 0 {name=l197 lab=on2}
C {lab_pin.sym} 1000 1040 0 0 {name=l198 lab=vdd}
T {one unit per cap, drives the switch gate} 1020 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1160 0 0 {name=M2W l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1130 0 0 {name=l199 lab=on2}
C {lab_pin.sym} 960 1160 0 0 {name=l200 lab=off2}
C {lab_pin.sym} 1000 1190 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1000 1160 0 0 {name=l202 lab=vss}
T {one unit per cap, holds the switch off} 1020 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 200 0 0 {name=C1[1:0] model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l203 lab=ramp}
C {lab_pin.sym} 1260 230 0 0 {name=l204 lab=plate1}
T {2 unit caps of 1.2 um square, 2.3 fF each, one instance a unit so mismatch averages} 1280 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 330 0 0 {name=M1S l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 300 0 0 {name=l205 lab=plate1}
C {lab_pin.sym} 1220 330 0 0 {name=l206 lab=on1}
C {lab_pin.sym} 1260 360 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1260 330 0 0 {name=l208 lab=vss}
T {2 units, RC of about 10 ps, far below the ramp} 1280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 480 0 0 {name=M1T l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 450 0 0 {name=l209 lab=plate1}
C {lab_pin.sym} 1220 480 0 0 {name=l210 lab=off1}
C {lab_pin.sym} 1260 510 0 0 {name=l211 lab=ramp}
C {lab_pin.sym} 1260 480 0 0 {name=l212 lab=vss}
T {ties the idle plate to the ramp, a quarter of the units because its channel loads the ramp} 1280 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 760 0 0 {name=M1Q l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 730 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1220 760 0 0 {name=l214 lab=held1}
C {lab_pin.sym} 1260 790 0 0 {name=l215 lab=off1}
C {lab_pin.sym} 1260 760 0 0 {name=l216 lab=vdd}
T {one unit per cap, so every unit sees the same gate drive} 1280 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 880 0 0 {name=M1R l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 850 0 0 {name=l217 lab=off1}
C {lab_pin.sym} 1220 880 0 0 {name=l218 lab=held1}
C {lab_pin.sym} 1260 910 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1260 880 0 0 {name=l220 lab=vss}
T {one unit per cap, complements the bit} 1280 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1040 0 0 {name=M1V l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1220 1040 0 0 {name=l222 lab=off1}
C {lab_pin.sym} 1260 1070 0 0 {name=l223 lab=on1}
C {lab_pin.sym} 1260 1040 0 0 {name=l224 lab=vdd}
T {one unit per cap, drives the switch gate} 1280 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1160 0 0 {name=M1W l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1130 0 0 {name=l225 lab=on1}
C {lab_pin.sym} 1220 1160 0 0 {name=l226 lab=off1}
C {lab_pin.sym} 1260 1190 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1260 1160 0 0 {name=l228 lab=vss}
T {one unit per cap, holds the switch off} 1280 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1520 200 0 0 {name=C0 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l229 lab=ramp}
C {lab_pin.sym} 1520 230 0 0 {name=l230 lab=plate0}
T {1 unit caps of 1.2 um square, 2.3 fF each, one instance a unit so mismatch averages} 1540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 330 0 0 {name=M0S l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 300 0 0 {name=l231 lab=plate0}
C {lab_pin.sym} 1480 330 0 0 {name=l232 lab=on0}
C {lab_pin.sym} 1520 360 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1520 330 0 0 {name=l234 lab=vss}
T {1 units, RC of about 10 ps, far below the ramp} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=M0T l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l235 lab=plate0}
C {lab_pin.sym} 1480 480 0 0 {name=l236 lab=off0}
C {lab_pin.sym} 1520 510 0 0 {name=l237 lab=ramp}
C {lab_pin.sym} 1520 480 0 0 {name=l238 lab=vss}
T {ties the idle plate to the ramp, a quarter of the units because its channel loads the ramp} 1540 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 760 0 0 {name=M0Q l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 1480 760 0 0 {name=l240 lab=held0}
C {lab_pin.sym} 1520 790 0 0 {name=l241 lab=off0}
C {lab_pin.sym} 1520 760 0 0 {name=l242 lab=vdd}
T {one unit per cap, so every unit sees the same gate drive} 1540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=M0R l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 0 {name=l243 lab=off0}
C {lab_pin.sym} 1480 880 0 0 {name=l244 lab=held0}
C {lab_pin.sym} 1520 910 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 1520 880 0 0 {name=l246 lab=vss}
T {one unit per cap, complements the bit} 1540 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1040 0 0 {name=M0V l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1480 1040 0 0 {name=l248 lab=off0}
C {lab_pin.sym} 1520 1070 0 0 {name=l249 lab=on0}
C {lab_pin.sym} 1520 1040 0 0 {name=l250 lab=vdd}
T {one unit per cap, drives the switch gate} 1540 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1160 0 0 {name=M0W l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 0 {name=l251 lab=on0}
C {lab_pin.sym} 1480 1160 0 0 {name=l252 lab=off0}
C {lab_pin.sym} 1520 1190 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 1520 1160 0 0 {name=l254 lab=vss}
T {one unit per cap, holds the switch off} 1540 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -440 0 0 {name=MOP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -470 0 0 {name=lk1 lab=vdd}
C {lab_pin.sym} -320 -440 0 0 {name=lk2 lab=in}
C {lab_pin.sym} -280 -410 0 0 {name=lk3 lab=open}
C {lab_pin.sym} -280 -440 0 0 {name=lk4 lab=vdd}
T {small, the latch clocks are not timing critical} -260 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -320 0 0 {name=MON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -350 0 0 {name=lk5 lab=open}
C {lab_pin.sym} -320 -320 0 0 {name=lk6 lab=in}
C {lab_pin.sym} -280 -290 0 0 {name=lk7 lab=vss}
C {lab_pin.sym} -280 -320 0 0 {name=lk8 lab=vss}
T {small, loads the input by one gate only} -260 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MSP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=lk9 lab=vdd}
C {lab_pin.sym} -20 -440 0 0 {name=lk10 lab=open}
C {lab_pin.sym} 20 -410 0 0 {name=lk11 lab=shut}
C {lab_pin.sym} 20 -440 0 0 {name=lk12 lab=vdd}
T {drives eight pass gates a clock} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 0 {name=lk13 lab=shut}
C {lab_pin.sym} -20 -320 0 0 {name=lk14 lab=open}
C {lab_pin.sym} 20 -290 0 0 {name=lk15 lab=vss}
C {lab_pin.sym} 20 -320 0 0 {name=lk16 lab=vss}
T {drives eight pass gates a clock} 40 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -380 0 0 {name=COPEN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 -410 0 0 {name=lk17 lab=open}
C {lab_pin.sym} 300 -350 0 0 {name=lk18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -380 0 0 {name=CSHUT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 -410 0 0 {name=lk19 lab=shut}
C {lab_pin.sym} 600 -350 0 0 {name=lk20 lab=vss}
T {clock routes along the eight bits, estimate} 320 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=M0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=lk21 lab=code0}
C {lab_pin.sym} 1480 1300 0 0 {name=lk22 lab=open}
C {lab_pin.sym} 1520 1330 0 0 {name=lk23 lab=held0}
C {lab_pin.sym} 1520 1300 0 0 {name=lk24 lab=vss}
T {passes the code while the input is low} 1540 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1420 0 0 {name=M0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1390 0 0 {name=lk25 lab=held0}
C {lab_pin.sym} 1480 1420 0 0 {name=lk26 lab=shut}
C {lab_pin.sym} 1520 1450 0 0 {name=lk27 lab=code0}
C {lab_pin.sym} 1520 1420 0 0 {name=lk28 lab=vdd}
T {full swing into the code inverter} 1540 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1540 0 0 {name=M0C l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1510 0 0 {name=lk29 lab=on0}
C {lab_pin.sym} 1480 1540 0 0 {name=lk30 lab=shut}
C {lab_pin.sym} 1520 1570 0 0 {name=lk31 lab=held0}
C {lab_pin.sym} 1520 1540 0 0 {name=lk32 lab=vss}
T {minimum, feeds the switch gate back} 1540 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1660 0 0 {name=M0D l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1630 0 0 {name=lk33 lab=held0}
C {lab_pin.sym} 1480 1660 0 0 {name=lk34 lab=open}
C {lab_pin.sym} 1520 1690 0 0 {name=lk35 lab=on0}
C {lab_pin.sym} 1520 1660 0 0 {name=lk36 lab=vdd}
T {minimum, holds the bit while the input is high} 1540 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1300 0 0 {name=M1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 0 {name=lk37 lab=code1}
C {lab_pin.sym} 1220 1300 0 0 {name=lk38 lab=open}
C {lab_pin.sym} 1260 1330 0 0 {name=lk39 lab=held1}
C {lab_pin.sym} 1260 1300 0 0 {name=lk40 lab=vss}
T {passes the code while the input is low} 1280 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1420 0 0 {name=M1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1390 0 0 {name=lk41 lab=held1}
C {lab_pin.sym} 1220 1420 0 0 {name=lk42 lab=shut}
C {lab_pin.sym} 1260 1450 0 0 {name=lk43 lab=code1}
C {lab_pin.sym} 1260 1420 0 0 {name=lk44 lab=vdd}
T {full swing into the code inverter} 1280 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1540 0 0 {name=M1C l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1510 0 0 {name=lk45 lab=on1}
C {lab_pin.sym} 1220 1540 0 0 {name=lk46 lab=shut}
C {lab_pin.sym} 1260 1570 0 0 {name=lk47 lab=held1}
C {lab_pin.sym} 1260 1540 0 0 {name=lk48 lab=vss}
T {minimum, feeds the switch gate back} 1280 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1660 0 0 {name=M1D l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1630 0 0 {name=lk49 lab=held1}
C {lab_pin.sym} 1220 1660 0 0 {name=lk50 lab=open}
C {lab_pin.sym} 1260 1690 0 0 {name=lk51 lab=on1}
C {lab_pin.sym} 1260 1660 0 0 {name=lk52 lab=vdd}
T {minimum, holds the bit while the input is high} 1280 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1300 0 0 {name=M2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 0 {name=lk53 lab=code2}
C {lab_pin.sym} 960 1300 0 0 {name=lk54 lab=open}
C {lab_pin.sym} 1000 1330 0 0 {name=lk55 lab=held2}
C {lab_pin.sym} 1000 1300 0 0 {name=lk56 lab=vss}
T {passes the code while the input is low} 1020 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1420 0 0 {name=M2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1390 0 0 {name=lk57 lab=held2}
C {lab_pin.sym} 960 1420 0 0 {name=lk58 lab=shut}
C {lab_pin.sym} 1000 1450 0 0 {name=lk59 lab=code2}
C {lab_pin.sym} 1000 1420 0 0 {name=lk60 lab=vdd}
T {full swing into the code inverter} 1020 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1540 0 0 {name=M2C l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1510 0 0 {name=lk61 lab=on2}
C {lab_pin.sym} 960 1540 0 0 {name=lk62 lab=shut}
C {lab_pin.sym} 1000 1570 0 0 {name=lk63 lab=held2}
C {lab_pin.sym} 1000 1540 0 0 {name=lk64 lab=vss}
T {minimum, feeds the switch gate back} 1020 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1660 0 0 {name=M2D l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1630 0 0 {name=lk65 lab=held2}
C {lab_pin.sym} 960 1660 0 0 {name=lk66 lab=open}
C {lab_pin.sym} 1000 1690 0 0 {name=lk67 lab=on2}
C {lab_pin.sym} 1000 1660 0 0 {name=lk68 lab=vdd}
T {minimum, holds the bit while the input is high} 1020 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=M3A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 0 {name=lk69 lab=code3}
C {lab_pin.sym} 700 1300 0 0 {name=lk70 lab=open}
C {lab_pin.sym} 740 1330 0 0 {name=lk71 lab=held3}
C {lab_pin.sym} 740 1300 0 0 {name=lk72 lab=vss}
T {passes the code while the input is low} 760 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1420 0 0 {name=M3B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1390 0 0 {name=lk73 lab=held3}
C {lab_pin.sym} 700 1420 0 0 {name=lk74 lab=shut}
C {lab_pin.sym} 740 1450 0 0 {name=lk75 lab=code3}
C {lab_pin.sym} 740 1420 0 0 {name=lk76 lab=vdd}
T {full swing into the code inverter} 760 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1540 0 0 {name=M3C l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1510 0 0 {name=lk77 lab=on3}
C {lab_pin.sym} 700 1540 0 0 {name=lk78 lab=shut}
C {lab_pin.sym} 740 1570 0 0 {name=lk79 lab=held3}
C {lab_pin.sym} 740 1540 0 0 {name=lk80 lab=vss}
T {minimum, feeds the switch gate back} 760 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1660 0 0 {name=M3D l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1630 0 0 {name=lk81 lab=held3}
C {lab_pin.sym} 700 1660 0 0 {name=lk82 lab=open}
C {lab_pin.sym} 740 1690 0 0 {name=lk83 lab=on3}
C {lab_pin.sym} 740 1660 0 0 {name=lk84 lab=vdd}
T {minimum, holds the bit while the input is high} 760 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1300 0 0 {name=M4A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1270 0 0 {name=lk85 lab=code4}
C {lab_pin.sym} 440 1300 0 0 {name=lk86 lab=open}
C {lab_pin.sym} 480 1330 0 0 {name=lk87 lab=held4}
C {lab_pin.sym} 480 1300 0 0 {name=lk88 lab=vss}
T {passes the code while the input is low} 500 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1420 0 0 {name=M4B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1390 0 0 {name=lk89 lab=held4}
C {lab_pin.sym} 440 1420 0 0 {name=lk90 lab=shut}
C {lab_pin.sym} 480 1450 0 0 {name=lk91 lab=code4}
C {lab_pin.sym} 480 1420 0 0 {name=lk92 lab=vdd}
T {full swing into the code inverter} 500 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1540 0 0 {name=M4C l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1510 0 0 {name=lk93 lab=on4}
C {lab_pin.sym} 440 1540 0 0 {name=lk94 lab=shut}
C {lab_pin.sym} 480 1570 0 0 {name=lk95 lab=held4}
C {lab_pin.sym} 480 1540 0 0 {name=lk96 lab=vss}
T {minimum, feeds the switch gate back} 500 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1660 0 0 {name=M4D l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1630 0 0 {name=lk97 lab=held4}
C {lab_pin.sym} 440 1660 0 0 {name=lk98 lab=open}
C {lab_pin.sym} 480 1690 0 0 {name=lk99 lab=on4}
C {lab_pin.sym} 480 1660 0 0 {name=lk100 lab=vdd}
T {minimum, holds the bit while the input is high} 500 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=M5A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=lk101 lab=code5}
C {lab_pin.sym} 180 1300 0 0 {name=lk102 lab=open}
C {lab_pin.sym} 220 1330 0 0 {name=lk103 lab=held5}
C {lab_pin.sym} 220 1300 0 0 {name=lk104 lab=vss}
T {passes the code while the input is low} 240 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1420 0 0 {name=M5B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1390 0 0 {name=lk105 lab=held5}
C {lab_pin.sym} 180 1420 0 0 {name=lk106 lab=shut}
C {lab_pin.sym} 220 1450 0 0 {name=lk107 lab=code5}
C {lab_pin.sym} 220 1420 0 0 {name=lk108 lab=vdd}
T {full swing into the code inverter} 240 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1540 0 0 {name=M5C l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1510 0 0 {name=lk109 lab=on5}
C {lab_pin.sym} 180 1540 0 0 {name=lk110 lab=shut}
C {lab_pin.sym} 220 1570 0 0 {name=lk111 lab=held5}
C {lab_pin.sym} 220 1540 0 0 {name=lk112 lab=vss}
T {minimum, feeds the switch gate back} 240 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1660 0 0 {name=M5D l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=lk113 lab=held5}
C {lab_pin.sym} 180 1660 0 0 {name=lk114 lab=open}
C {lab_pin.sym} 220 1690 0 0 {name=lk115 lab=on5}
C {lab_pin.sym} 220 1660 0 0 {name=lk116 lab=vdd}
T {minimum, holds the bit while the input is high} 240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 1300 0 0 {name=M6A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1270 0 0 {name=lk117 lab=code6}
C {lab_pin.sym} -80 1300 0 0 {name=lk118 lab=open}
C {lab_pin.sym} -40 1330 0 0 {name=lk119 lab=held6}
C {lab_pin.sym} -40 1300 0 0 {name=lk120 lab=vss}
T {passes the code while the input is low} -20 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 1420 0 0 {name=M6B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 1390 0 0 {name=lk121 lab=held6}
C {lab_pin.sym} -80 1420 0 0 {name=lk122 lab=shut}
C {lab_pin.sym} -40 1450 0 0 {name=lk123 lab=code6}
C {lab_pin.sym} -40 1420 0 0 {name=lk124 lab=vdd}
T {full swing into the code inverter} -20 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 1540 0 0 {name=M6C l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1510 0 0 {name=lk125 lab=on6}
C {lab_pin.sym} -80 1540 0 0 {name=lk126 lab=shut}
C {lab_pin.sym} -40 1570 0 0 {name=lk127 lab=held6}
C {lab_pin.sym} -40 1540 0 0 {name=lk128 lab=vss}
T {minimum, feeds the switch gate back} -20 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 1660 0 0 {name=M6D l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 1630 0 0 {name=lk129 lab=held6}
C {lab_pin.sym} -80 1660 0 0 {name=lk130 lab=open}
C {lab_pin.sym} -40 1690 0 0 {name=lk131 lab=on6}
C {lab_pin.sym} -40 1660 0 0 {name=lk132 lab=vdd}
T {minimum, holds the bit while the input is high} -20 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 1300 0 0 {name=M7A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 1270 0 0 {name=lk133 lab=code7}
C {lab_pin.sym} -340 1300 0 0 {name=lk134 lab=open}
C {lab_pin.sym} -300 1330 0 0 {name=lk135 lab=held7}
C {lab_pin.sym} -300 1300 0 0 {name=lk136 lab=vss}
T {passes the code while the input is low} -280 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 1420 0 0 {name=M7B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 1390 0 0 {name=lk137 lab=held7}
C {lab_pin.sym} -340 1420 0 0 {name=lk138 lab=shut}
C {lab_pin.sym} -300 1450 0 0 {name=lk139 lab=code7}
C {lab_pin.sym} -300 1420 0 0 {name=lk140 lab=vdd}
T {full swing into the code inverter} -280 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 1540 0 0 {name=M7C l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 1510 0 0 {name=lk141 lab=on7}
C {lab_pin.sym} -340 1540 0 0 {name=lk142 lab=shut}
C {lab_pin.sym} -300 1570 0 0 {name=lk143 lab=held7}
C {lab_pin.sym} -300 1540 0 0 {name=lk144 lab=vss}
T {minimum, feeds the switch gate back} -280 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 1660 0 0 {name=M7D l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 1630 0 0 {name=lk145 lab=held7}
C {lab_pin.sym} -340 1660 0 0 {name=lk146 lab=open}
C {lab_pin.sym} -300 1690 0 0 {name=lk147 lab=on7}
C {lab_pin.sym} -300 1660 0 0 {name=lk148 lab=vdd}
T {minimum, holds the bit while the input is high} -280 1640 0 0 0.2 0.2 {}
T {Code latch of each bit, transparent while the input is low} -320 1220 0 0 0.3 0.3 {}
