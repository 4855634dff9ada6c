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
T {tail and gate bias} -40 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate_bias}
T {reference current from vdd less a threshold} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R2 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=gate_bias}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=ref}
T {lifts the gate bias above the diode by 0.3 of the headroom, so the tail stays saturated} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 660 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l8 lab=vss}
T {reference diode} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 980 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=vss}
T {tail, 8 units of M1} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=C1 w=8e-6 l=8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=vss}
T {keeps the tail quiet} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 260 0 0 {name=C2 w=8e-6 l=8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l15 lab=gate_bias}
C {lab_pin.sym} 1280 290 0 0 {name=l16 lab=vss}
T {keeps the gate bias quiet} 1220 320 0 0 0.2 0.2 {}
T {input coupling} -40 170 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C3 w=8.2e-6 l=8.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=gate_p}
T {coupling; the input pair's gates sit below the CML levels} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 260 0 0 {name=C4 w=8.2e-6 l=8.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 320 290 0 0 {name=l20 lab=gate_n}
T {coupling, matches C3} 260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R3 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l21 lab=gate_p}
C {lab_pin.sym} 640 290 0 0 {name=l22 lab=gate_bias}
T {20 kOhm, corner far below the divided clock} 580 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=R4 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 0 {name=l23 lab=gate_n}
C {lab_pin.sym} 960 290 0 0 {name=l24 lab=gate_bias}
T {20 kOhm, matches R3} 900 320 0 0 0.2 0.2 {}
T {current-mode input stage} -40 430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l25 lab=left}
C {lab_pin.sym} -20 520 0 0 {name=l26 lab=gate_n}
C {lab_pin.sym} 20 550 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 20 520 0 0 {name=l28 lab=vss}
T {input pair, steers the whole tail with the CML swing} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l29 lab=stage}
C {lab_pin.sym} 300 520 0 0 {name=l30 lab=gate_p}
C {lab_pin.sym} 340 550 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 340 520 0 0 {name=l32 lab=vss}
T {input pair, matches M3} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 620 520 0 0 {name=l34 lab=left}
C {lab_pin.sym} 660 550 0 0 {name=l35 lab=left}
C {lab_pin.sym} 660 520 0 0 {name=l36 lab=vdd}
T {mirror diode} 580 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 940 520 0 0 {name=l38 lab=left}
C {lab_pin.sym} 980 550 0 0 {name=l39 lab=stage}
C {lab_pin.sym} 980 520 0 0 {name=l40 lab=vdd}
T {mirror; the stage output swings from the tail node to near vdd} 900 580 0 0 0.2 0.2 {}
T {inverters} -40 690 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C5 w=6e-6 l=6e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l41 lab=stage}
C {lab_pin.sym} 0 810 0 0 {name=l42 lab=inv_in}
T {coupling, 55 fF against 5 fF of gate} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l43 lab=first}
C {lab_pin.sym} 300 780 0 0 {name=l44 lab=inv_in}
C {lab_pin.sym} 340 810 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 340 780 0 0 {name=l46 lab=vss}
T {first inverter, driven well past its trip point by the stage's swing} 260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=M8 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 620 780 0 0 {name=l48 lab=inv_in}
C {lab_pin.sym} 660 810 0 0 {name=l49 lab=first}
C {lab_pin.sym} 660 780 0 0 {name=l50 lab=vdd}
T {first inverter} 580 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 780 0 0 {name=R5 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 750 0 0 {name=l51 lab=first}
C {lab_pin.sym} 960 810 0 0 {name=l52 lab=inv_in}
T {feedback sets the input's mean to the output's, so the duty settles where the mean crosses the trip point, near half} 900 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M9 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l53 lab=second}
C {lab_pin.sym} -20 1040 0 0 {name=l54 lab=first}
C {lab_pin.sym} 20 1070 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l56 lab=vss}
T {second inverter; its pMOS is small for its load, so the output holds half duty at slow, where the gate and driver magnify any error about four times} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=M10 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 300 1040 0 0 {name=l58 lab=first}
C {lab_pin.sym} 340 1070 0 0 {name=l59 lab=second}
C {lab_pin.sym} 340 1040 0 0 {name=l60 lab=vdd}
T {second inverter} 260 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1040 0 0 {name=M11 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l61 lab=out}
C {lab_pin.sym} 620 1040 0 0 {name=l62 lab=second}
C {lab_pin.sym} 660 1070 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 660 1040 0 0 {name=l64 lab=vss}
T {output inverter, drives the next stage's clock input} 580 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1040 0 0 {name=M12 l=0.13u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 940 1040 0 0 {name=l66 lab=second}
C {lab_pin.sym} 980 1070 0 0 {name=l67 lab=out}
C {lab_pin.sym} 980 1040 0 0 {name=l68 lab=vdd}
T {output inverter} 900 1100 0 0 0.2 0.2 {}
T {wire loads} -40 1730 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=CP1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l69 lab=left}
C {lab_pin.sym} 0 1850 0 0 {name=l70 lab=vss}
T {mirror wire} -60 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1820 0 0 {name=CP2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l71 lab=stage}
C {lab_pin.sym} 320 1850 0 0 {name=l72 lab=vss}
T {stage wire} 260 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1820 0 0 {name=CP3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 640 1790 0 0 {name=l73 lab=out}
C {lab_pin.sym} 640 1850 0 0 {name=l74 lab=vss}
T {output wire} 580 1880 0 0 0.2 0.2 {}
