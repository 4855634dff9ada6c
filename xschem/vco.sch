v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO core} 120 20 0 0 0.6 0.6 {}
T {Bias mirror and tail} 120 90 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1 l=0.5u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {diode for the 50 uA sink, same unit as the tail} 245 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M2 l=0.5u w=8u ng=1 m=120 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 540 230 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 540 200 0 0 {name=l8 lab=vdd}
T {30 times M1, about 1.5 mA; wide and 0.5u long, so it stays saturated with 0.25 V across it at slow} 565 235 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 840 230 0 0 {name=l10 lab=vss}
T {about 2 pF shunts tail noise above 100 MHz} 885 235 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1160 200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1160 170 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 1160 230 0 0 {name=l12 lab=vss}
T {route from the bias block} 1205 235 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1480 200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1480 230 0 0 {name=l14 lab=vss}
T {tail strap} 1525 235 0 0 0.15 0.15 {}
T {Cross-coupled pairs} 120 310 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 420 0 0 {name=M3 l=0.13u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 180 420 0 0 {name=l16 lab=tank_n}
C {lab_pin.sym} 220 450 0 0 {name=l17 lab=tank_p}
C {lab_pin.sym} 220 420 0 0 {name=l18 lab=tail}
T {twice the nMOS width for similar gm, bulk on tail} 245 455 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 420 0 0 {name=M4 l=0.13u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 500 420 0 0 {name=l20 lab=tank_p}
C {lab_pin.sym} 540 450 0 0 {name=l21 lab=tank_n}
C {lab_pin.sym} 540 420 0 0 {name=l22 lab=tail}
T {matches M3} 565 455 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 420 0 0 {name=M5 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 390 0 0 {name=l23 lab=tank_p}
C {lab_pin.sym} 820 420 0 0 {name=l24 lab=tank_n}
C {lab_pin.sym} 860 450 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 860 420 0 0 {name=l26 lab=vss}
T {wide, so the stack leaves the tail 0.25 V at ss, 1.14 V and 125 C} 885 455 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 420 0 0 {name=M6 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 390 0 0 {name=l27 lab=tank_n}
C {lab_pin.sym} 1140 420 0 0 {name=l28 lab=tank_p}
C {lab_pin.sym} 1180 450 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1180 420 0 0 {name=l30 lab=vss}
T {matches M5} 1205 455 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1480 420 0 0 {name=C4 model=cap_cmim w=13.7e-6 l=13.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1480 390 0 0 {name=l31 lab=tank_p}
C {lab_pin.sym} 1480 450 0 0 {name=l32 lab=tank_n}
T {fixed tank capacitance that centres the bands} 1525 455 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 420 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1800 390 0 0 {name=l33 lab=tank_p}
C {lab_pin.sym} 1800 450 0 0 {name=l34 lab=vss}
T {tank routing to the coil} 1845 455 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2120 420 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2120 390 0 0 {name=l35 lab=tank_n}
C {lab_pin.sym} 2120 450 0 0 {name=l36 lab=vss}
T {tank routing to the coil} 2165 455 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 420 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2440 390 0 0 {name=l37 lab=vtune}
C {lab_pin.sym} 2440 450 0 0 {name=l38 lab=vss}
T {vtune route to the filter} 2485 455 0 0 0.15 0.15 {}
T {Varactor bias taps} 120 530 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 200 640 0 0 {name=R1 w=0.5e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 610 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 200 670 0 0 {name=l40 lab=vb2}
T {7.3 kOhm, puts vb2 at 0.78 vdd} 245 675 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 640 0 0 {name=R2 w=0.5e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 610 0 0 {name=l41 lab=vb2}
C {lab_pin.sym} 520 670 0 0 {name=l42 lab=vb1}
T {7.3 kOhm, puts vb1 at 0.55 vdd} 565 675 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 640 0 0 {name=R3 w=0.5e-6 l=34.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 610 0 0 {name=l43 lab=vb1}
C {lab_pin.sym} 840 670 0 0 {name=l44 lab=vss}
T {18 kOhm, about 37 uA through the taps} 885 675 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 640 0 0 {name=C8 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 610 0 0 {name=l45 lab=vb1}
C {lab_pin.sym} 1160 670 0 0 {name=l46 lab=vss}
T {300 fF, filters divider noise} 1205 675 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1480 640 0 0 {name=C9 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 610 0 0 {name=l47 lab=vb2}
C {lab_pin.sym} 1480 670 0 0 {name=l48 lab=vss}
T {300 fF, filters divider noise} 1525 675 0 0 0.15 0.15 {}
T {Varactor segments} 120 750 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 200 860 0 0 {name=C10 model=cap_cmim w=14.9e-6 l=14.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 830 0 0 {name=l49 lab=tank_p}
C {lab_pin.sym} 200 890 0 0 {name=l50 lab=vgp1}
T {about four times the varactor, passes most of the swing} 245 895 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 860 0 0 {name=R4 w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 830 0 0 {name=l51 lab=vgp1}
C {lab_pin.sym} 520 890 0 0 {name=l52 lab=vb1}
T {about 12 kOhm, light load on the tank} 565 895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 840 860 0 0 {name=M7 l=0.5u w=11u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l53 lab=vtune}
C {lab_pin.sym} 820 860 0 0 {name=l54 lab=vgp1}
C {lab_pin.sym} 860 890 0 0 {name=l55 lab=vtune}
C {lab_pin.sym} 860 860 0 0 {name=l56 lab=vss}
T {bottom segment, peaks near vtune 0.3 V} 885 895 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 860 0 0 {name=C11 model=cap_cmim w=14.9e-6 l=14.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 830 0 0 {name=l57 lab=tank_n}
C {lab_pin.sym} 1160 890 0 0 {name=l58 lab=vgn1}
T {about four times the varactor, passes most of the swing} 1205 895 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 860 0 0 {name=R5 w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 830 0 0 {name=l59 lab=vgn1}
C {lab_pin.sym} 1480 890 0 0 {name=l60 lab=vb1}
T {about 12 kOhm, light load on the tank} 1525 895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1800 860 0 0 {name=M8 l=0.5u w=11u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l61 lab=vtune}
C {lab_pin.sym} 1780 860 0 0 {name=l62 lab=vgn1}
C {lab_pin.sym} 1820 890 0 0 {name=l63 lab=vtune}
C {lab_pin.sym} 1820 860 0 0 {name=l64 lab=vss}
T {bottom segment, peaks near vtune 0.3 V} 1845 895 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2120 860 0 0 {name=C12 model=cap_cmim w=7.7e-6 l=7.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l65 lab=tank_p}
C {lab_pin.sym} 2120 890 0 0 {name=l66 lab=vgp2}
T {about four times the varactor, passes most of the swing} 2165 895 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2440 860 0 0 {name=R6 w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 830 0 0 {name=l67 lab=vgp2}
C {lab_pin.sym} 2440 890 0 0 {name=l68 lab=vb2}
T {about 12 kOhm, light load on the tank} 2485 895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 1080 0 0 {name=M9 l=0.5u w=3u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1050 0 0 {name=l69 lab=vtune}
C {lab_pin.sym} 180 1080 0 0 {name=l70 lab=vgp2}
C {lab_pin.sym} 220 1110 0 0 {name=l71 lab=vtune}
C {lab_pin.sym} 220 1080 0 0 {name=l72 lab=vss}
T {middle segment, fills the dip} 245 1115 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 1080 0 0 {name=C13 model=cap_cmim w=7.7e-6 l=7.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1050 0 0 {name=l73 lab=tank_n}
C {lab_pin.sym} 520 1110 0 0 {name=l74 lab=vgn2}
T {about four times the varactor, passes most of the swing} 565 1115 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1080 0 0 {name=R7 w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1050 0 0 {name=l75 lab=vgn2}
C {lab_pin.sym} 840 1110 0 0 {name=l76 lab=vb2}
T {about 12 kOhm, light load on the tank} 885 1115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1160 1080 0 0 {name=M10 l=0.5u w=3u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1050 0 0 {name=l77 lab=vtune}
C {lab_pin.sym} 1140 1080 0 0 {name=l78 lab=vgn2}
C {lab_pin.sym} 1180 1110 0 0 {name=l79 lab=vtune}
C {lab_pin.sym} 1180 1080 0 0 {name=l80 lab=vss}
T {middle segment, fills the dip} 1205 1115 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1480 1080 0 0 {name=C14 model=cap_cmim w=17.9e-6 l=17.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 1050 0 0 {name=l81 lab=tank_p}
C {lab_pin.sym} 1480 1110 0 0 {name=l82 lab=vgp3}
T {about four times the varactor, passes most of the swing} 1525 1115 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1080 0 0 {name=R8 w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1050 0 0 {name=l83 lab=vgp3}
C {lab_pin.sym} 1800 1110 0 0 {name=l84 lab=vdd}
T {about 12 kOhm, light load on the tank} 1845 1115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2120 1080 0 0 {name=M11 l=0.5u w=16u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1050 0 0 {name=l85 lab=vtune}
C {lab_pin.sym} 2100 1080 0 0 {name=l86 lab=vgp3}
C {lab_pin.sym} 2140 1110 0 0 {name=l87 lab=vtune}
C {lab_pin.sym} 2140 1080 0 0 {name=l88 lab=vss}
T {top segment, tap at vdd} 2165 1115 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2440 1080 0 0 {name=C15 model=cap_cmim w=17.9e-6 l=17.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2440 1050 0 0 {name=l89 lab=tank_n}
C {lab_pin.sym} 2440 1110 0 0 {name=l90 lab=vgn3}
T {about four times the varactor, passes most of the swing} 2485 1115 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 1300 0 0 {name=R9 w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1270 0 0 {name=l91 lab=vgn3}
C {lab_pin.sym} 200 1330 0 0 {name=l92 lab=vdd}
T {about 12 kOhm, light load on the tank} 245 1335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 520 1300 0 0 {name=M12 l=0.5u w=16u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 0 {name=l93 lab=vtune}
C {lab_pin.sym} 500 1300 0 0 {name=l94 lab=vgn3}
C {lab_pin.sym} 540 1330 0 0 {name=l95 lab=vtune}
C {lab_pin.sym} 540 1300 0 0 {name=l96 lab=vss}
T {top segment, tap at vdd} 565 1335 0 0 0.15 0.15 {}
T {Band bit 0} 120 1410 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1520 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1490 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 180 1520 0 0 {name=l98 lab=band0}
C {lab_pin.sym} 220 1550 0 0 {name=l99 lab=bandb0}
C {lab_pin.sym} 220 1520 0 0 {name=l100 lab=vdd}
T {drives the switch gate only} 245 1555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1520 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1490 0 0 {name=l101 lab=bandb0}
C {lab_pin.sym} 500 1520 0 0 {name=l102 lab=band0}
C {lab_pin.sym} 540 1550 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 540 1520 0 0 {name=l104 lab=vss}
T {drives the switch gate only} 565 1555 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1520 0 0 {name=C16 model=cap_cmim w=3.867e-6 l=3.867e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1490 0 0 {name=l105 lab=tank_p}
C {lab_pin.sym} 840 1550 0 0 {name=l106 lab=xp0}
T {1 units, 1.7 fF over binary for the resistor load on x} 885 1555 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 1520 0 0 {name=C17 model=cap_cmim w=3.867e-6 l=3.867e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 1490 0 0 {name=l107 lab=tank_n}
C {lab_pin.sym} 1160 1550 0 0 {name=l108 lab=xn0}
T {1 units, 1.7 fF over binary for the resistor load on x} 1205 1555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1520 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1490 0 0 {name=l109 lab=xp0}
C {lab_pin.sym} 1460 1520 0 0 {name=l110 lab=bandb0}
C {lab_pin.sym} 1500 1550 0 0 {name=l111 lab=xn0}
C {lab_pin.sym} 1500 1520 0 0 {name=l112 lab=vss}
T {1 units, same Q in every bit} 1525 1555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1520 0 0 {name=R10 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1490 0 0 {name=l113 lab=xp0}
C {lab_pin.sym} 1800 1550 0 0 {name=l114 lab=band0}
T {40 kOhm, reverse-biases the off switch} 1845 1555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2120 1520 0 0 {name=R11 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1490 0 0 {name=l115 lab=xn0}
C {lab_pin.sym} 2120 1550 0 0 {name=l116 lab=band0}
T {40 kOhm, reverse-biases the off switch} 2165 1555 0 0 0.15 0.15 {}
T {Band bit 1} 120 1630 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1740 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1710 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 180 1740 0 0 {name=l118 lab=band1}
C {lab_pin.sym} 220 1770 0 0 {name=l119 lab=bandb1}
C {lab_pin.sym} 220 1740 0 0 {name=l120 lab=vdd}
T {drives the switch gate only} 245 1775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1740 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1710 0 0 {name=l121 lab=bandb1}
C {lab_pin.sym} 500 1740 0 0 {name=l122 lab=band1}
C {lab_pin.sym} 540 1770 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 540 1740 0 0 {name=l124 lab=vss}
T {drives the switch gate only} 565 1775 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1740 0 0 {name=C18 model=cap_cmim w=3.797e-6 l=3.797e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 840 1710 0 0 {name=l125 lab=tank_p}
C {lab_pin.sym} 840 1770 0 0 {name=l126 lab=xp1}
T {2 units, 1.7 fF over binary for the resistor load on x} 885 1775 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 1740 0 0 {name=C19 model=cap_cmim w=3.797e-6 l=3.797e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1160 1710 0 0 {name=l127 lab=tank_n}
C {lab_pin.sym} 1160 1770 0 0 {name=l128 lab=xn1}
T {2 units, 1.7 fF over binary for the resistor load on x} 1205 1775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1740 0 0 {name=M18 l=0.13u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1710 0 0 {name=l129 lab=xp1}
C {lab_pin.sym} 1460 1740 0 0 {name=l130 lab=bandb1}
C {lab_pin.sym} 1500 1770 0 0 {name=l131 lab=xn1}
C {lab_pin.sym} 1500 1740 0 0 {name=l132 lab=vss}
T {2 units, same Q in every bit} 1525 1775 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1740 0 0 {name=R12 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1710 0 0 {name=l133 lab=xp1}
C {lab_pin.sym} 1800 1770 0 0 {name=l134 lab=band1}
T {40 kOhm, reverse-biases the off switch} 1845 1775 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2120 1740 0 0 {name=R13 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1710 0 0 {name=l135 lab=xn1}
C {lab_pin.sym} 2120 1770 0 0 {name=l136 lab=band1}
T {40 kOhm, reverse-biases the off switch} 2165 1775 0 0 0.15 0.15 {}
T {Band bit 2} 120 1850 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1960 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1930 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 180 1960 0 0 {name=l138 lab=band2}
C {lab_pin.sym} 220 1990 0 0 {name=l139 lab=bandb2}
C {lab_pin.sym} 220 1960 0 0 {name=l140 lab=vdd}
T {drives the switch gate only} 245 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1960 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1930 0 0 {name=l141 lab=bandb2}
C {lab_pin.sym} 500 1960 0 0 {name=l142 lab=band2}
C {lab_pin.sym} 540 1990 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 540 1960 0 0 {name=l144 lab=vss}
T {drives the switch gate only} 565 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1960 0 0 {name=C20 model=cap_cmim w=3.760e-6 l=3.760e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 840 1930 0 0 {name=l145 lab=tank_p}
C {lab_pin.sym} 840 1990 0 0 {name=l146 lab=xp2}
T {4 units, 1.7 fF over binary for the resistor load on x} 885 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 1960 0 0 {name=C21 model=cap_cmim w=3.760e-6 l=3.760e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1160 1930 0 0 {name=l147 lab=tank_n}
C {lab_pin.sym} 1160 1990 0 0 {name=l148 lab=xn2}
T {4 units, 1.7 fF over binary for the resistor load on x} 1205 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1960 0 0 {name=M21 l=0.13u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1930 0 0 {name=l149 lab=xp2}
C {lab_pin.sym} 1460 1960 0 0 {name=l150 lab=bandb2}
C {lab_pin.sym} 1500 1990 0 0 {name=l151 lab=xn2}
C {lab_pin.sym} 1500 1960 0 0 {name=l152 lab=vss}
T {4 units, same Q in every bit} 1525 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1960 0 0 {name=R14 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1930 0 0 {name=l153 lab=xp2}
C {lab_pin.sym} 1800 1990 0 0 {name=l154 lab=band2}
T {40 kOhm, reverse-biases the off switch} 1845 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2120 1960 0 0 {name=R15 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1930 0 0 {name=l155 lab=xn2}
C {lab_pin.sym} 2120 1990 0 0 {name=l156 lab=band2}
T {40 kOhm, reverse-biases the off switch} 2165 1995 0 0 0.15 0.15 {}
T {Band bit 3} 120 2070 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2180 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2150 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 180 2180 0 0 {name=l158 lab=band3}
C {lab_pin.sym} 220 2210 0 0 {name=l159 lab=bandb3}
C {lab_pin.sym} 220 2180 0 0 {name=l160 lab=vdd}
T {drives the switch gate only} 245 2215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2180 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2150 0 0 {name=l161 lab=bandb3}
C {lab_pin.sym} 500 2180 0 0 {name=l162 lab=band3}
C {lab_pin.sym} 540 2210 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 540 2180 0 0 {name=l164 lab=vss}
T {drives the switch gate only} 565 2215 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 2180 0 0 {name=C22 model=cap_cmim w=3.743e-6 l=3.743e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 840 2150 0 0 {name=l165 lab=tank_p}
C {lab_pin.sym} 840 2210 0 0 {name=l166 lab=xp3}
T {8 units, 1.7 fF over binary for the resistor load on x} 885 2215 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 2180 0 0 {name=C23 model=cap_cmim w=3.743e-6 l=3.743e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1160 2150 0 0 {name=l167 lab=tank_n}
C {lab_pin.sym} 1160 2210 0 0 {name=l168 lab=xn3}
T {8 units, 1.7 fF over binary for the resistor load on x} 1205 2215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2180 0 0 {name=M24 l=0.13u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2150 0 0 {name=l169 lab=xp3}
C {lab_pin.sym} 1460 2180 0 0 {name=l170 lab=bandb3}
C {lab_pin.sym} 1500 2210 0 0 {name=l171 lab=xn3}
C {lab_pin.sym} 1500 2180 0 0 {name=l172 lab=vss}
T {8 units, same Q in every bit} 1525 2215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 2180 0 0 {name=R16 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2150 0 0 {name=l173 lab=xp3}
C {lab_pin.sym} 1800 2210 0 0 {name=l174 lab=band3}
T {40 kOhm, reverse-biases the off switch} 1845 2215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2120 2180 0 0 {name=R17 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 2150 0 0 {name=l175 lab=xn3}
C {lab_pin.sym} 2120 2210 0 0 {name=l176 lab=band3}
T {40 kOhm, reverse-biases the off switch} 2165 2215 0 0 0.15 0.15 {}
T {Band bit 4} 120 2290 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 180 2400 0 0 {name=l178 lab=band4}
C {lab_pin.sym} 220 2430 0 0 {name=l179 lab=bandb4}
C {lab_pin.sym} 220 2400 0 0 {name=l180 lab=vdd}
T {drives the switch gate only} 245 2435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l181 lab=bandb4}
C {lab_pin.sym} 500 2400 0 0 {name=l182 lab=band4}
C {lab_pin.sym} 540 2430 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 540 2400 0 0 {name=l184 lab=vss}
T {drives the switch gate only} 565 2435 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 2400 0 0 {name=C24 model=cap_cmim w=3.733e-6 l=3.733e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 840 2370 0 0 {name=l185 lab=tank_p}
C {lab_pin.sym} 840 2430 0 0 {name=l186 lab=xp4}
T {16 units, 1.7 fF over binary for the resistor load on x} 885 2435 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 2400 0 0 {name=C25 model=cap_cmim w=3.733e-6 l=3.733e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1160 2370 0 0 {name=l187 lab=tank_n}
C {lab_pin.sym} 1160 2430 0 0 {name=l188 lab=xn4}
T {16 units, 1.7 fF over binary for the resistor load on x} 1205 2435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2400 0 0 {name=M27 l=0.13u w=4u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 0 {name=l189 lab=xp4}
C {lab_pin.sym} 1460 2400 0 0 {name=l190 lab=bandb4}
C {lab_pin.sym} 1500 2430 0 0 {name=l191 lab=xn4}
C {lab_pin.sym} 1500 2400 0 0 {name=l192 lab=vss}
T {16 units, same Q in every bit} 1525 2435 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 2400 0 0 {name=R18 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2370 0 0 {name=l193 lab=xp4}
C {lab_pin.sym} 1800 2430 0 0 {name=l194 lab=band4}
T {40 kOhm, reverse-biases the off switch} 1845 2435 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2120 2400 0 0 {name=R19 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 2370 0 0 {name=l195 lab=xn4}
C {lab_pin.sym} 2120 2430 0 0 {name=l196 lab=band4}
T {40 kOhm, reverse-biases the off switch} 2165 2435 0 0 0.15 0.15 {}
C {iopin.sym} -300 200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 280 0 0 {name=p3 lab=vtune}
C {ipin.sym} -300 320 0 0 {name=p4 lab=band4}
C {ipin.sym} -300 360 0 0 {name=p5 lab=band3}
C {ipin.sym} -300 400 0 0 {name=p6 lab=band2}
C {ipin.sym} -300 440 0 0 {name=p7 lab=band1}
C {ipin.sym} -300 480 0 0 {name=p8 lab=band0}
C {ipin.sym} -300 520 0 0 {name=p9 lab=ib}
C {iopin.sym} -300 560 0 0 {name=p10 lab=tank_p}
C {iopin.sym} -300 600 0 0 {name=p11 lab=tank_n}
