v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p2 lab=pd}
C {opin.sym} -300 120 0 0 {name=p3 lab=ib_vco}
C {opin.sym} -300 160 0 0 {name=p4 lab=ib_div}
C {opin.sym} -300 200 0 0 {name=p5 lab=ib_bufd}
C {opin.sym} -300 240 0 0 {name=p6 lab=ib_bufo}
T {Bias generator} 0 0 0 0 0.6 0.6 {}
T {constant-gm core} -40 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=n1}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {core diode, 10 uA; L 2u so the output copies hold at low drain voltage} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M2 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l5 lab=n2}
C {lab_pin.sym} -20 560 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 20 590 0 0 {name=l7 lab=ns}
C {lab_pin.sym} 20 560 0 0 {name=l8 lab=vss}
T {four units of M1; the 4:1 ratio puts 1/gm of M1 at about R1} 60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l9 lab=p}
C {lab_pin.sym} -20 820 0 0 {name=l10 lab=pd_b}
C {lab_pin.sym} 20 850 0 0 {name=l11 lab=n2}
C {lab_pin.sym} 20 820 0 0 {name=l12 lab=vss}
T {series switch, stacks M2 off in power-down, where it leaks most} 60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1080 0 0 {name=R1 w=2e-6 l=16.94e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 1050 0 0 {name=l13 lab=ns}
C {lab_pin.sym} 0 1110 0 0 {name=l14 lab=vss}
T {sets the core current, about 10 uA at tt} 60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1340 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l15 lab=n1}
C {lab_pin.sym} -20 1340 0 0 {name=l16 lab=p}
C {lab_pin.sym} 20 1310 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 1340 0 0 {name=l18 lab=vdd}
T {core mirror, same as M4} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l19 lab=p}
C {lab_pin.sym} -20 1600 0 0 {name=l20 lab=p}
C {lab_pin.sym} 20 1570 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l22 lab=vdd}
T {core pMOS diode, long to cut mirror error} 60 1550 0 0 0.2 0.2 {}
T {start-up} 380 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=M5 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 330 0 0 {name=l23 lab=sdet}
C {lab_pin.sym} 400 300 0 0 {name=l24 lab=pd}
C {lab_pin.sym} 440 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 440 300 0 0 {name=l26 lab=vdd}
T {weak pull-up, about 0.5 uA, off in power-down} 480 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 560 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 530 0 0 {name=l27 lab=sdet}
C {lab_pin.sym} 400 560 0 0 {name=l28 lab=n1}
C {lab_pin.sym} 440 590 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 440 560 0 0 {name=l30 lab=vss}
T {pulls sdet low once the core runs} 480 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 820 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 790 0 0 {name=l31 lab=p}
C {lab_pin.sym} 400 820 0 0 {name=l32 lab=sdet}
C {lab_pin.sym} 440 850 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 440 820 0 0 {name=l34 lab=vss}
T {kicks the core while sdet is high} 480 770 0 0 0.2 0.2 {}
T {power-down} 800 150 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 800 300 0 0 {name=l35 lab=pd}
C {lab_pin.sym} 880 300 0 0 {name=l36 lab=pd_b}
T {kit cell, drives the power-down switches only} 900 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 560 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 530 0 0 {name=l37 lab=n1}
C {lab_pin.sym} 820 560 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 860 590 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 860 560 0 0 {name=l40 lab=vss}
T {holds the nMOS gates off in power-down} 900 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 820 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 850 0 0 {name=l41 lab=p}
C {lab_pin.sym} 820 820 0 0 {name=l42 lab=pd_b}
C {lab_pin.sym} 860 790 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 860 820 0 0 {name=l44 lab=vdd}
T {holds the pMOS gates off in power-down} 900 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1080 0 0 {name=M10 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1050 0 0 {name=l45 lab=sdet}
C {lab_pin.sym} 820 1080 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 860 1110 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 860 1080 0 0 {name=l48 lab=vss}
T {keeps the start-up off in power-down} 900 1030 0 0 0.2 0.2 {}
T {output sinks} 1220 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=M11 l=2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l49 lab=s_ib_vco}
C {lab_pin.sym} 1240 300 0 0 {name=l50 lab=n1}
C {lab_pin.sym} 1280 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l52 lab=vss}
T {five units of M1 for 50 uA} 1320 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 560 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 530 0 0 {name=l53 lab=ib_vco}
C {lab_pin.sym} 1240 560 0 0 {name=l54 lab=pd_b}
C {lab_pin.sym} 1280 590 0 0 {name=l55 lab=s_ib_vco}
C {lab_pin.sym} 1280 560 0 0 {name=l56 lab=vss}
T {series switch, 10 mV drop; the stack cuts power-down leakage of the sink by about ten} 1320 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 820 0 0 {name=M12 l=2u w=4u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 790 0 0 {name=l57 lab=s_ib_div}
C {lab_pin.sym} 1240 820 0 0 {name=l58 lab=nvr}
C {lab_pin.sym} 1280 850 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1280 820 0 0 {name=l60 lab=vss}
T {seven units of the V/R diode, 70 uA; the first divider cell needs the 57 uA that it had from the constant-gm core at slow} 1320 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1080 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1050 0 0 {name=l61 lab=ib_div}
C {lab_pin.sym} 1240 1080 0 0 {name=l62 lab=pd_b}
C {lab_pin.sym} 1280 1110 0 0 {name=l63 lab=s_ib_div}
C {lab_pin.sym} 1280 1080 0 0 {name=l64 lab=vss}
T {series switch, 10 mV drop; the stack cuts power-down leakage of the sink by about ten} 1320 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1340 0 0 {name=M13 l=2u w=4u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1310 0 0 {name=l65 lab=s_ib_bufd}
C {lab_pin.sym} 1240 1340 0 0 {name=l66 lab=nvr}
C {lab_pin.sym} 1280 1370 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1280 1340 0 0 {name=l68 lab=vss}
T {seven units, 70 uA; the divider buffer needs the 57 uA that it had from the constant-gm core at slow} 1320 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1600 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 0 {name=l69 lab=ib_bufd}
C {lab_pin.sym} 1240 1600 0 0 {name=l70 lab=pd_b}
C {lab_pin.sym} 1280 1630 0 0 {name=l71 lab=s_ib_bufd}
C {lab_pin.sym} 1280 1600 0 0 {name=l72 lab=vss}
T {series switch, 10 mV drop; the stack cuts power-down leakage of the sink by about ten} 1320 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1860 0 0 {name=M14 l=2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1830 0 0 {name=l73 lab=s_ib_bufo}
C {lab_pin.sym} 1240 1860 0 0 {name=l74 lab=nvr}
C {lab_pin.sym} 1280 1890 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1280 1860 0 0 {name=l76 lab=vss}
T {five units of the V/R diode for 50 uA} 1320 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2120 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2090 0 0 {name=l77 lab=ib_bufo}
C {lab_pin.sym} 1240 2120 0 0 {name=l78 lab=pd_b}
C {lab_pin.sym} 1280 2150 0 0 {name=l79 lab=s_ib_bufo}
C {lab_pin.sym} 1280 2120 0 0 {name=l80 lab=vss}
T {series switch, 10 mV drop; the stack cuts power-down leakage of the sink by about ten} 1320 2070 0 0 0.2 0.2 {}
T {wire loads} 1640 150 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 1680 300 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1680 270 0 0 {name=l81 lab=n1}
C {lab_pin.sym} 1680 330 0 0 {name=l82 lab=vss}
T {estimated wire, gate line along the output sinks} 1740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 560 0 0 {name=C2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1680 530 0 0 {name=l83 lab=ib_vco}
C {lab_pin.sym} 1680 590 0 0 {name=l84 lab=vss}
T {estimated wire, route to the VCO} 1740 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 820 0 0 {name=C3 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1680 790 0 0 {name=l85 lab=ib_div}
C {lab_pin.sym} 1680 850 0 0 {name=l86 lab=vss}
T {estimated wire, route to the divider} 1740 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1080 0 0 {name=C4 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1680 1050 0 0 {name=l87 lab=ib_bufd}
C {lab_pin.sym} 1680 1110 0 0 {name=l88 lab=vss}
T {estimated wire, route to the divider buffer} 1740 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1340 0 0 {name=C5 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1680 1310 0 0 {name=l89 lab=ib_bufo}
C {lab_pin.sym} 1680 1370 0 0 {name=l90 lab=vss}
T {estimated wire, route to the output buffer} 1740 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1600 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 1570 0 0 {name=l91 lab=pd}
C {lab_pin.sym} 1680 1630 0 0 {name=l92 lab=vss}
T {estimated wire, from the logic} 1740 1550 0 0 0.2 0.2 {}
T {V/R current} 2020 150 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2060 300 0 0 {name=R2 w=0.5e-6 l=304e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 270 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2060 330 0 0 {name=l94 lab=vref}
T {divider top, 160 kOhm, sets vref to vdd/5} 2000 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2060 560 0 0 {name=R3 w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 530 0 0 {name=l95 lab=vref}
C {lab_pin.sym} 2060 590 0 0 {name=l96 lab=vref_sw}
T {divider bottom, 40 kOhm} 2000 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 820 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 790 0 0 {name=l97 lab=vref_sw}
C {lab_pin.sym} 2040 820 0 0 {name=l98 lab=pd_b}
C {lab_pin.sym} 2080 850 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2080 820 0 0 {name=l100 lab=vss}
T {cuts the divider current in power-down} 2000 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 1080 0 0 {name=M21 l=2u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1050 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 2040 1080 0 0 {name=l102 lab=p}
C {lab_pin.sym} 2080 1110 0 0 {name=l103 lab=ota_tail}
C {lab_pin.sym} 2080 1080 0 0 {name=l104 lab=vdd}
T {amplifier tail, 20 uA copied from the core} 2000 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 1340 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1310 0 0 {name=l105 lab=ota_tail}
C {lab_pin.sym} 2040 1340 0 0 {name=l106 lab=vref}
C {lab_pin.sym} 2080 1370 0 0 {name=l107 lab=vr_gate}
C {lab_pin.sym} 2080 1340 0 0 {name=l108 lab=vdd}
T {amplifier input; pMOS because vref is only 0.23 V at 1.14 V} 2000 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 1600 0 0 {name=M23 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1570 0 0 {name=l109 lab=ota_tail}
C {lab_pin.sym} 2040 1600 0 0 {name=l110 lab=vr}
C {lab_pin.sym} 2080 1630 0 0 {name=l111 lab=ota_fb}
C {lab_pin.sym} 2080 1600 0 0 {name=l112 lab=vdd}
T {amplifier input, matches M22} 2000 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 300 0 0 {name=M24 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 270 0 0 {name=l113 lab=ota_fb}
C {lab_pin.sym} 2460 300 0 0 {name=l114 lab=ota_fb}
C {lab_pin.sym} 2500 330 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2500 300 0 0 {name=l116 lab=vss}
T {amplifier load diode} 2420 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 560 0 0 {name=M25 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 530 0 0 {name=l117 lab=vr_gate}
C {lab_pin.sym} 2460 560 0 0 {name=l118 lab=ota_fb}
C {lab_pin.sym} 2500 590 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2500 560 0 0 {name=l120 lab=vss}
T {amplifier load, matches M24} 2420 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2480 820 0 0 {name=C7 w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2480 790 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2480 850 0 0 {name=l122 lab=vr_gate}
T {compensation, 0.6 pF; small, so the amplifier slews it within the start-up budget} 2420 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 1080 0 0 {name=M26 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 1050 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2460 1080 0 0 {name=l124 lab=vr_gate}
C {lab_pin.sym} 2500 1110 0 0 {name=l125 lab=vr}
C {lab_pin.sym} 2500 1080 0 0 {name=l126 lab=vdd}
T {drives vref across R4; long so M27 copies it at another drain voltage} 2420 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2480 1340 0 0 {name=R4 w=1e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2480 1310 0 0 {name=l127 lab=vr}
C {lab_pin.sym} 2480 1370 0 0 {name=l128 lab=vss}
T {26 kOhm, 10 uA at tt; 1 um wide like the CML loads so the ratio holds} 2420 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 1600 0 0 {name=M27 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 1570 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2460 1600 0 0 {name=l130 lab=vr_gate}
C {lab_pin.sym} 2500 1630 0 0 {name=l131 lab=nvr}
C {lab_pin.sym} 2500 1600 0 0 {name=l132 lab=vdd}
T {copy of M26} 2420 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 300 0 0 {name=M28 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 270 0 0 {name=l133 lab=nvr}
C {lab_pin.sym} 2880 300 0 0 {name=l134 lab=nvr}
C {lab_pin.sym} 2920 330 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2920 300 0 0 {name=l136 lab=vss}
T {V/R diode, same unit as M1 and the CML sinks} 2840 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 560 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 530 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 2880 560 0 0 {name=l138 lab=pd_b}
C {lab_pin.sym} 2920 590 0 0 {name=l139 lab=vr_gate}
C {lab_pin.sym} 2920 560 0 0 {name=l140 lab=vdd}
T {holds the V/R source off in power-down} 2840 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 820 0 0 {name=M30 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 790 0 0 {name=l141 lab=nvr}
C {lab_pin.sym} 2880 820 0 0 {name=l142 lab=pd}
C {lab_pin.sym} 2920 850 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2920 820 0 0 {name=l144 lab=vss}
T {holds the CML sinks off in power-down} 2840 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 1080 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2900 1050 0 0 {name=l145 lab=nvr}
C {lab_pin.sym} 2900 1110 0 0 {name=l146 lab=vss}
T {estimated wire, gate line along the CML sinks} 2840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 1340 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2900 1310 0 0 {name=l147 lab=vr_gate}
C {lab_pin.sym} 2900 1370 0 0 {name=l148 lab=vss}
T {estimated wire} 2840 1400 0 0 0.2 0.2 {}
