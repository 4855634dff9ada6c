v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter} -300 -120 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=inn}
C {opin.sym} -300 160 0 0 {name=p5 lab=out}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inn}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate_n}
T {coupling, about 100 fF against 4 fF of gate} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=gate_p}
T {coupling, matches C1} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=0.5u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=gate_n}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=trip}
T {40 kOhm bias, corner near 40 MHz with C1} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2 w=0.5u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=gate_p}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=trip}
T {40 kOhm bias, matches R1} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l9 lab=trip}
C {lab_pin.sym} 1260 0 0 0 {name=l10 lab=trip}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l12 lab=vdd}
T {half-size replica of the first inverters sets their bias at the trip point} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2 l=0.13u w=0.38u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=trip}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=trip}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
T {replica nMOS, same ratio as M4} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=trip}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=vss}
T {holds the trip voltage quiet} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l19 lab=first_n}
C {lab_pin.sym} 300 260 0 0 {name=l20 lab=gate_n}
C {lab_pin.sym} 340 230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=vdd}
T {first inverter, biased at its trip point} 260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=M4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l23 lab=first_n}
C {lab_pin.sym} 620 260 0 0 {name=l24 lab=gate_n}
C {lab_pin.sym} 660 290 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l26 lab=vss}
T {first inverter} 580 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l27 lab=first_p}
C {lab_pin.sym} 940 260 0 0 {name=l28 lab=gate_p}
C {lab_pin.sym} 980 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 980 260 0 0 {name=l30 lab=vdd}
T {first inverter of the other phase} 900 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=M6 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l31 lab=first_p}
C {lab_pin.sym} 1260 260 0 0 {name=l32 lab=gate_p}
C {lab_pin.sym} 1300 290 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l34 lab=vss}
T {first inverter of the other phase} 1220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l35 lab=second_n}
C {lab_pin.sym} 1580 260 0 0 {name=l36 lab=first_n}
C {lab_pin.sym} 1620 230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1620 260 0 0 {name=l38 lab=vdd}
T {second inverter} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l39 lab=second_n}
C {lab_pin.sym} -20 520 0 0 {name=l40 lab=first_n}
C {lab_pin.sym} 20 550 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l42 lab=vss}
T {second inverter} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l43 lab=second_p}
C {lab_pin.sym} 300 520 0 0 {name=l44 lab=first_p}
C {lab_pin.sym} 340 490 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 340 520 0 0 {name=l46 lab=vdd}
T {second inverter of the other phase} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l47 lab=second_p}
C {lab_pin.sym} 620 520 0 0 {name=l48 lab=first_p}
C {lab_pin.sym} 660 550 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 660 520 0 0 {name=l50 lab=vss}
T {second inverter of the other phase} 580 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l51 lab=second_p}
C {lab_pin.sym} 940 520 0 0 {name=l52 lab=second_n}
C {lab_pin.sym} 980 490 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l54 lab=vdd}
T {weak cross-couple aligns the two phases at full swing} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l55 lab=second_p}
C {lab_pin.sym} 1260 520 0 0 {name=l56 lab=second_n}
C {lab_pin.sym} 1300 550 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1300 520 0 0 {name=l58 lab=vss}
T {weak cross-couple} 1220 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l59 lab=second_n}
C {lab_pin.sym} 1580 520 0 0 {name=l60 lab=second_p}
C {lab_pin.sym} 1620 490 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1620 520 0 0 {name=l62 lab=vdd}
T {weak cross-couple} 1540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l63 lab=second_n}
C {lab_pin.sym} -20 780 0 0 {name=l64 lab=second_p}
C {lab_pin.sym} 20 810 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l66 lab=vss}
T {weak cross-couple} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l67 lab=out}
C {lab_pin.sym} 300 780 0 0 {name=l68 lab=second_n}
C {lab_pin.sym} 340 750 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 340 780 0 0 {name=l70 lab=vdd}
T {output driver for about 20 fF} 260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l71 lab=out}
C {lab_pin.sym} 620 780 0 0 {name=l72 lab=second_n}
C {lab_pin.sym} 660 810 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 660 780 0 0 {name=l74 lab=vss}
T {output driver} 580 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 780 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 0 {name=l75 lab=balance}
C {lab_pin.sym} 940 780 0 0 {name=l76 lab=second_p}
C {lab_pin.sym} 980 750 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 980 780 0 0 {name=l78 lab=vdd}
T {equal load on the other phase keeps the duty cycle} 900 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l79 lab=balance}
C {lab_pin.sym} 1260 780 0 0 {name=l80 lab=second_p}
C {lab_pin.sym} 1300 810 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1300 780 0 0 {name=l82 lab=vss}
T {equal load on the other phase} 1220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 780 0 0 {name=CP1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 750 0 0 {name=l83 lab=out}
C {lab_pin.sym} 1600 810 0 0 {name=l84 lab=vss}
T {output wire} 1540 840 0 0 0.2 0.2 {}
