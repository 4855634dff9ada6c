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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=drain_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input pair, DC-coupled to the CML outputs} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=drain_p}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {input pair, matches M1} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=drain_n}
T {load, gain above 1 at 3.4 GHz at ss} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2 w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 960 30 0 0 {name=l12 lab=drain_p}
T {load, matches R1} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R3 w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=vss}
T {tail, follows the input common mode} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1 w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l15 lab=drain_n}
C {lab_pin.sym} 0 290 0 0 {name=l16 lab=gate_n}
T {coupling, 55 fF against 5 fF of gate} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 260 0 0 {name=C2 w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l17 lab=drain_p}
C {lab_pin.sym} 320 290 0 0 {name=l18 lab=gate_p}
T {coupling, matches C1} 260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l19 lab=first_n}
C {lab_pin.sym} 620 260 0 0 {name=l20 lab=gate_n}
C {lab_pin.sym} 660 290 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l22 lab=vss}
T {first inverter, self-biased} 580 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=M4 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 940 260 0 0 {name=l24 lab=gate_n}
C {lab_pin.sym} 980 290 0 0 {name=l25 lab=first_n}
C {lab_pin.sym} 980 260 0 0 {name=l26 lab=vdd}
T {first inverter, p/n 2.2} 900 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 260 0 0 {name=R4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 230 0 0 {name=l27 lab=first_n}
C {lab_pin.sym} 1280 290 0 0 {name=l28 lab=gate_n}
T {feedback holds the inverter at its own trip point} 1220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l29 lab=first_p}
C {lab_pin.sym} -20 520 0 0 {name=l30 lab=gate_p}
C {lab_pin.sym} 20 550 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l32 lab=vss}
T {first inverter of the other phase} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=M6 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 300 520 0 0 {name=l34 lab=gate_p}
C {lab_pin.sym} 340 550 0 0 {name=l35 lab=first_p}
C {lab_pin.sym} 340 520 0 0 {name=l36 lab=vdd}
T {first inverter of the other phase} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 520 0 0 {name=R5 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 490 0 0 {name=l37 lab=first_p}
C {lab_pin.sym} 640 550 0 0 {name=l38 lab=gate_p}
T {feedback, matches R4} 580 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=M7 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l39 lab=second_n}
C {lab_pin.sym} 940 520 0 0 {name=l40 lab=first_n}
C {lab_pin.sym} 980 550 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 980 520 0 0 {name=l42 lab=vss}
T {second inverter, fan-out 1.3} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=M8 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1260 520 0 0 {name=l44 lab=first_n}
C {lab_pin.sym} 1300 550 0 0 {name=l45 lab=second_n}
C {lab_pin.sym} 1300 520 0 0 {name=l46 lab=vdd}
T {second inverter} 1220 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M9 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l47 lab=second_p}
C {lab_pin.sym} -20 780 0 0 {name=l48 lab=first_p}
C {lab_pin.sym} 20 810 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l50 lab=vss}
T {second inverter of the other phase} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=M10 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 300 780 0 0 {name=l52 lab=first_p}
C {lab_pin.sym} 340 810 0 0 {name=l53 lab=second_p}
C {lab_pin.sym} 340 780 0 0 {name=l54 lab=vdd}
T {second inverter of the other phase} 260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=M11 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l55 lab=out}
C {lab_pin.sym} 620 780 0 0 {name=l56 lab=second_n}
C {lab_pin.sym} 660 810 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 660 780 0 0 {name=l58 lab=vss}
T {output inverter, drives the next stage's clock input} 580 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 780 0 0 {name=M12 l=0.13u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 940 780 0 0 {name=l60 lab=second_n}
C {lab_pin.sym} 980 810 0 0 {name=l61 lab=out}
C {lab_pin.sym} 980 780 0 0 {name=l62 lab=vdd}
T {p/n 1.75 centres the gate and driver duty at ss} 900 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=M13 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l63 lab=balance}
C {lab_pin.sym} 1260 780 0 0 {name=l64 lab=second_p}
C {lab_pin.sym} 1300 810 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1300 780 0 0 {name=l66 lab=vss}
T {equal load on the other phase} 1220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M14 l=0.13u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l68 lab=second_p}
C {lab_pin.sym} 20 1070 0 0 {name=l69 lab=balance}
C {lab_pin.sym} 20 1040 0 0 {name=l70 lab=vdd}
T {equal load on the other phase} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1040 0 0 {name=CP1 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l71 lab=drain_n}
C {lab_pin.sym} 320 1070 0 0 {name=l72 lab=vss}
T {pair drain wire} 260 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1040 0 0 {name=CP2 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l73 lab=drain_p}
C {lab_pin.sym} 640 1070 0 0 {name=l74 lab=vss}
T {pair drain wire} 580 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1040 0 0 {name=CP3 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 960 1010 0 0 {name=l75 lab=out}
C {lab_pin.sym} 960 1070 0 0 {name=l76 lab=vss}
T {output wire} 900 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1040 0 0 {name=CP4 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l77 lab=balance}
C {lab_pin.sym} 1280 1070 0 0 {name=l78 lab=vss}
T {balance wire, matches CP3} 1220 1100 0 0 0.2 0.2 {}
