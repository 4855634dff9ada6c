v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p2 lab=up}
C {ipin.sym} -300 120 0 0 {name=p3 lab=upb}
C {ipin.sym} -300 160 0 0 {name=p4 lab=dn}
C {ipin.sym} -300 200 0 0 {name=p5 lab=dnb}
C {ipin.sym} -300 240 0 0 {name=p6 lab=hold}
C {ipin.sym} -300 280 0 0 {name=p7 lab=hold_fast}
C {ipin.sym} -300 320 0 0 {name=p8 lab=preset}
C {iopin.sym} -300 360 0 0 {name=p9 lab=vtune}
T {Charge pump} 0 0 0 0 0.6 0.6 {}
T {switch gate logic} -40 150 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 280 0 0 {name=l1 lab=hold}
C {lab_pin.sym} -60 320 0 0 {name=l2 lab=hold_fast}
C {lab_pin.sym} 60 300 0 0 {name=l3 lab=hold_n}
T {kit cell; either hold input tri-states the pump} 60 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 560 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 560 0 0 {name=l4 lab=hold_n}
C {lab_pin.sym} 40 560 0 0 {name=l5 lab=hold_any}
T {kit cell, drives only small gates} 60 500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 820 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 800 0 0 {name=l6 lab=up}
C {lab_pin.sym} -60 840 0 0 {name=l7 lab=hold_n}
C {lab_pin.sym} 60 820 0 0 {name=l8 lab=gup_out}
T {kit cell; one gate delay, same as x4, so the up switches cross together} 60 760 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 1080 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1060 0 0 {name=l9 lab=upb}
C {lab_pin.sym} -60 1100 0 0 {name=l10 lab=hold_any}
C {lab_pin.sym} 60 1080 0 0 {name=l11 lab=gup_dum}
T {kit cell; driven from upb so no inverter skews it against x3} 60 1020 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 1340 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1320 0 0 {name=l12 lab=dnb}
C {lab_pin.sym} -60 1360 0 0 {name=l13 lab=hold_any}
C {lab_pin.sym} 60 1340 0 0 {name=l14 lab=gdn_out}
T {kit cell; driven from dnb, one gate delay like x6} 60 1280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1600 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1580 0 0 {name=l15 lab=dn}
C {lab_pin.sym} -60 1620 0 0 {name=l16 lab=hold_n}
C {lab_pin.sym} 60 1600 0 0 {name=l17 lab=gdn_dum}
T {kit cell, one gate delay like x5} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1860 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1860 0 0 {name=l18 lab=preset}
C {lab_pin.sym} 40 1860 0 0 {name=l19 lab=preset_b}
T {kit cell, drives only small gates} 60 1800 0 0 0.2 0.2 {}
T {opamp bias} 380 150 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 420 270 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 420 330 0 0 {name=l21 lab=nbias}
T {157 k, rppd, about 5 uA into M1; opamp tails need no accuracy} 480 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 560 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 530 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 400 560 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 440 590 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 440 560 0 0 {name=l25 lab=vss}
T {bias diode, L 2u for mirror accuracy at 5 uA} 480 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 820 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 790 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 400 820 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} 440 850 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 440 820 0 0 {name=l29 lab=vss}
T {half of M1, 2.5 uA into the pMOS bias diode} 480 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1080 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1110 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 400 1080 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 440 1050 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 440 1080 0 0 {name=l33 lab=vdd}
T {pMOS bias diode at 2.5 uA} 480 1030 0 0 0.2 0.2 {}
T {A0 reference current, vdd/2 across 40 k} 800 150 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 840 300 0 0 {name=R2 w=1e-6 l=47.22e-6 model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 840 270 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 840 330 0 0 {name=l35 lab=alpha}
T {100 k, halves vdd with R3; equal devices so the ratio holds} 900 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 560 0 0 {name=R3 w=1e-6 l=47.22e-6 model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 840 530 0 0 {name=l36 lab=alpha}
C {lab_pin.sym} 840 590 0 0 {name=l37 lab=vss}
T {100 k, same device as R2} 900 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 820 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 790 0 0 {name=l38 lab=tail0}
C {lab_pin.sym} 820 820 0 0 {name=l39 lab=nbias}
C {lab_pin.sym} 860 850 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 860 820 0 0 {name=l41 lab=vss}
T {A0 tail, 2.5 uA} 900 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1080 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1050 0 0 {name=l42 lab=a0d}
C {lab_pin.sym} 820 1080 0 0 {name=l43 lab=vref}
C {lab_pin.sym} 860 1110 0 0 {name=l44 lab=tail0}
C {lab_pin.sym} 860 1080 0 0 {name=l45 lab=vss}
T {A0 input pair, nMOS for a 0.6 V common mode} 900 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1340 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1310 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 820 1340 0 0 {name=l47 lab=alpha}
C {lab_pin.sym} 860 1370 0 0 {name=l48 lab=tail0}
C {lab_pin.sym} 860 1340 0 0 {name=l49 lab=vss}
T {A0 input pair, matched to M5} 900 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1600 0 0 {name=M7 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1630 0 0 {name=l50 lab=a0d}
C {lab_pin.sym} 820 1600 0 0 {name=l51 lab=a0d}
C {lab_pin.sym} 860 1570 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 860 1600 0 0 {name=l53 lab=vdd}
T {A0 load at the current density of the source unit, so the OTA has no systematic offset at vbp} 900 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1860 0 0 {name=M8 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1890 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 820 1860 0 0 {name=l55 lab=a0d}
C {lab_pin.sym} 860 1830 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 860 1860 0 0 {name=l57 lab=vdd}
T {A0 load mirror, drives vbp} 900 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2120 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2090 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 840 2150 0 0 {name=l59 lab=vbp}
T {1 pF, dominant pole of the reference loop and a stiff vbp against switch kickback} 900 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 300 0 0 {name=M9 l=1u w=2.3u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 330 0 0 {name=l60 lab=vrs}
C {lab_pin.sym} 1240 300 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 1280 270 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1280 300 0 0 {name=l63 lab=vdd}
T {reference, 3 source units; 61:3 sets Icp = 20.3 vdd/2 / 40 k} 1320 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 560 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 590 0 0 {name=l64 lab=vref}
C {lab_pin.sym} 1240 560 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1280 530 0 0 {name=l66 lab=vrs}
C {lab_pin.sym} 1280 560 0 0 {name=l67 lab=vdd}
T {copy of the up switch, always on, so M9 sees the drain voltage of M11 at vtune = vdd/2} 1320 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 820 0 0 {name=R4 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 790 0 0 {name=l68 lab=vref}
C {lab_pin.sym} 1260 850 0 0 {name=l69 lab=rr1}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 1320 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1080 0 0 {name=R5 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1050 0 0 {name=l70 lab=rr1}
C {lab_pin.sym} 1260 1110 0 0 {name=l71 lab=rr2}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 1320 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1340 0 0 {name=R6 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1310 0 0 {name=l72 lab=rr2}
C {lab_pin.sym} 1260 1370 0 0 {name=l73 lab=rr3}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 1320 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1600 0 0 {name=R7 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1570 0 0 {name=l74 lab=rr3}
C {lab_pin.sym} 1260 1630 0 0 {name=l75 lab=rr4}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 1320 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1860 0 0 {name=R8 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1830 0 0 {name=l76 lab=rr4}
C {lab_pin.sym} 1260 1890 0 0 {name=l77 lab=rr5}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 1320 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2120 0 0 {name=R9 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2090 0 0 {name=l78 lab=rr5}
C {lab_pin.sym} 1260 2150 0 0 {name=l79 lab=rr6}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 1320 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 300 0 0 {name=R10 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 270 0 0 {name=l80 lab=rr6}
C {lab_pin.sym} 1680 330 0 0 {name=l81 lab=rr7}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 1740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 560 0 0 {name=R11 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 530 0 0 {name=l82 lab=rr7}
C {lab_pin.sym} 1680 590 0 0 {name=l83 lab=rr8}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 1740 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 820 0 0 {name=R12 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 790 0 0 {name=l84 lab=rr8}
C {lab_pin.sym} 1680 850 0 0 {name=l85 lab=rr9}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 1740 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1080 0 0 {name=R13 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1050 0 0 {name=l86 lab=rr9}
C {lab_pin.sym} 1680 1110 0 0 {name=l87 lab=rr10}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 1740 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1340 0 0 {name=R14 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1310 0 0 {name=l88 lab=rr10}
C {lab_pin.sym} 1680 1370 0 0 {name=l89 lab=rr11}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 1740 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1600 0 0 {name=R15 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1570 0 0 {name=l90 lab=rr11}
C {lab_pin.sym} 1680 1630 0 0 {name=l91 lab=rr12}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 1740 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1860 0 0 {name=R16 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1830 0 0 {name=l92 lab=rr12}
C {lab_pin.sym} 1680 1890 0 0 {name=l93 lab=rr13}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 1740 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2120 0 0 {name=R17 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2090 0 0 {name=l94 lab=rr13}
C {lab_pin.sym} 1680 2150 0 0 {name=l95 lab=rr14}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 1740 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=R18 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 270 0 0 {name=l96 lab=rr14}
C {lab_pin.sym} 2100 330 0 0 {name=l97 lab=rr15}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 2160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 560 0 0 {name=R19 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 530 0 0 {name=l98 lab=rr15}
C {lab_pin.sym} 2100 590 0 0 {name=l99 lab=vss}
T {2.5 k unit of the loop filter R1; 16 in series give 40 k} 2160 510 0 0 0.2 0.2 {}
T {current sources and replica} 2480 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 300 0 0 {name=M11 l=1u w=2.3u ng=1 m=61 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 330 0 0 {name=l100 lab=nu}
C {lab_pin.sym} 2500 300 0 0 {name=l101 lab=vbp}
C {lab_pin.sym} 2540 270 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 2540 300 0 0 {name=l103 lab=vdd}
T {up source, 61 units for 305 uA; L 1u and 0.15 V overdrive keep it saturated at vtune = vdd - 0.3 V} 2580 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 560 0 0 {name=M12 l=1u w=2.3u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 590 0 0 {name=l104 lab=ru}
C {lab_pin.sym} 2500 560 0 0 {name=l105 lab=vbp}
C {lab_pin.sym} 2540 530 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 2540 560 0 0 {name=l107 lab=vdd}
T {replica up source, 3 units like the reference} 2580 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 820 0 0 {name=M13 l=1u w=0.5u ng=1 m=61 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 790 0 0 {name=l108 lab=nd}
C {lab_pin.sym} 2500 820 0 0 {name=l109 lab=vbnf}
C {lab_pin.sym} 2540 850 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2540 820 0 0 {name=l111 lab=vss}
T {dn source, 61 units; gate set by A2 through R22 so that it matches M11 at the present vtune} 2580 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1080 0 0 {name=M14 l=1u w=0.5u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1050 0 0 {name=l112 lab=rn}
C {lab_pin.sym} 2500 1080 0 0 {name=l113 lab=vbn}
C {lab_pin.sym} 2540 1110 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 2540 1080 0 0 {name=l115 lab=vss}
T {replica dn source, 3 units} 2580 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 1340 0 0 {name=C5 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1310 0 0 {name=l116 lab=vbn}
C {lab_pin.sym} 2520 1370 0 0 {name=l117 lab=vz}
T {1 pF Miller capacitor across the replica stage; the replica node alone integrates, so without it the loop rings} 2580 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 1600 0 0 {name=R23 w=1e-6 l=37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1570 0 0 {name=l118 lab=vz}
C {lab_pin.sym} 2520 1630 0 0 {name=l119 lab=r}
T {10 k, moves the Miller zero into the left half plane} 2580 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 1860 0 0 {name=R22 w=1e-6 l=47.22e-6 model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 2520 1830 0 0 {name=l120 lab=vbn}
C {lab_pin.sym} 2520 1890 0 0 {name=l121 lab=vbnf}
T {100 k, with C3 keeps the fast swing of vbn off the 61 dn units} 2580 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 2120 0 0 {name=C3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 2090 0 0 {name=l122 lab=vbnf}
C {lab_pin.sym} 2520 2150 0 0 {name=l123 lab=vss}
T {2.4 pF, 240 ns filter on the dn gate} 2580 2070 0 0 0.2 0.2 {}
T {steering switches} 2900 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 300 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=61 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 330 0 0 {name=l124 lab=vtune}
C {lab_pin.sym} 2920 300 0 0 {name=l125 lab=gup_out}
C {lab_pin.sym} 2960 270 0 0 {name=l126 lab=nu}
C {lab_pin.sym} 2960 300 0 0 {name=l127 lab=vdd}
T {up output switch, 61 units, about 60 mV at 305 uA} 3000 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 560 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=61 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 590 0 0 {name=l128 lab=dummy}
C {lab_pin.sym} 2920 560 0 0 {name=l129 lab=gup_dum}
C {lab_pin.sym} 2960 530 0 0 {name=l130 lab=nu}
C {lab_pin.sym} 2960 560 0 0 {name=l131 lab=vdd}
T {up dummy switch, same as M15} 3000 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 820 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=61 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 790 0 0 {name=l132 lab=vtune}
C {lab_pin.sym} 2920 820 0 0 {name=l133 lab=gdn_out}
C {lab_pin.sym} 2960 850 0 0 {name=l134 lab=nd}
C {lab_pin.sym} 2960 820 0 0 {name=l135 lab=vss}
T {dn output switch, 61 units, about 60 mV at 305 uA} 3000 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1080 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=61 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1050 0 0 {name=l136 lab=dummy}
C {lab_pin.sym} 2920 1080 0 0 {name=l137 lab=gdn_dum}
C {lab_pin.sym} 2960 1110 0 0 {name=l138 lab=nd}
C {lab_pin.sym} 2960 1080 0 0 {name=l139 lab=vss}
T {dn dummy switch, same as M17} 3000 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1340 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1370 0 0 {name=l140 lab=r}
C {lab_pin.sym} 2920 1340 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 2960 1310 0 0 {name=l142 lab=ru}
C {lab_pin.sym} 2960 1340 0 0 {name=l143 lab=vdd}
T {replica of M15, 3 units, always on} 3000 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1600 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1570 0 0 {name=l144 lab=r}
C {lab_pin.sym} 2920 1600 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 2960 1630 0 0 {name=l146 lab=rn}
C {lab_pin.sym} 2960 1600 0 0 {name=l147 lab=vss}
T {replica of M17, 3 units, always on} 3000 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2940 1860 0 0 {name=C4 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2940 1830 0 0 {name=l148 lab=dummy}
C {lab_pin.sym} 2940 1890 0 0 {name=l149 lab=vss}
T {1 pF, takes the source current while A1 catches up} 3000 1810 0 0 0.2 0.2 {}
T {A1 dummy buffer} 3320 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 300 0 0 {name=M21 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 270 0 0 {name=l150 lab=a1_tn}
C {lab_pin.sym} 3340 300 0 0 {name=l151 lab=nbias}
C {lab_pin.sym} 3380 330 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 3380 300 0 0 {name=l153 lab=vss}
T {A1 nMOS pair tail, half of M1 for 2.5 uA} 3420 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 560 0 0 {name=M22 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 530 0 0 {name=l154 lab=a1_a}
C {lab_pin.sym} 3340 560 0 0 {name=l155 lab=dummy}
C {lab_pin.sym} 3380 590 0 0 {name=l156 lab=a1_tn}
C {lab_pin.sym} 3380 560 0 0 {name=l157 lab=vss}
T {A1 nMOS pair, wide for weak inversion so it works from 0.5 V up} 3420 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 820 0 0 {name=M23 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 790 0 0 {name=l158 lab=a1_b}
C {lab_pin.sym} 3340 820 0 0 {name=l159 lab=vtune}
C {lab_pin.sym} 3380 850 0 0 {name=l160 lab=a1_tn}
C {lab_pin.sym} 3380 820 0 0 {name=l161 lab=vss}
T {A1 nMOS pair, matched} 3420 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1080 0 0 {name=M24 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1110 0 0 {name=l162 lab=a1_a}
C {lab_pin.sym} 3340 1080 0 0 {name=l163 lab=a1_a}
C {lab_pin.sym} 3380 1050 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 3380 1080 0 0 {name=l165 lab=vdd}
T {A1 load diode, L 1u against mirror offset} 3420 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1340 0 0 {name=M25 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1370 0 0 {name=l166 lab=a1_b}
C {lab_pin.sym} 3340 1340 0 0 {name=l167 lab=a1_b}
C {lab_pin.sym} 3380 1310 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 3380 1340 0 0 {name=l169 lab=vdd}
T {A1 load diode, same as its pair} 3420 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1600 0 0 {name=M26 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1630 0 0 {name=l170 lab=a1_c}
C {lab_pin.sym} 3340 1600 0 0 {name=l171 lab=a1_a}
C {lab_pin.sym} 3380 1570 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 3380 1600 0 0 {name=l173 lab=vdd}
T {A1 copy of the load diode, 1:1} 3420 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1860 0 0 {name=M27 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1830 0 0 {name=l174 lab=a1_c}
C {lab_pin.sym} 3340 1860 0 0 {name=l175 lab=a1_c}
C {lab_pin.sym} 3380 1890 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 3380 1860 0 0 {name=l177 lab=vss}
T {A1 mirror diode, small and long at 1.25 uA} 3420 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 2120 0 0 {name=M28 l=1u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 2090 0 0 {name=l178 lab=dummy}
C {lab_pin.sym} 3340 2120 0 0 {name=l179 lab=a1_c}
C {lab_pin.sym} 3380 2150 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 3380 2120 0 0 {name=l181 lab=vss}
T {A1 output sink, copy of the diode beside it, 4 units so it can absorb the source mismatch} 3420 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 300 0 0 {name=M29 l=1u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 330 0 0 {name=l182 lab=dummy}
C {lab_pin.sym} 3760 300 0 0 {name=l183 lab=a1_b}
C {lab_pin.sym} 3800 270 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 3800 300 0 0 {name=l185 lab=vdd}
T {A1 output source, copy of its load diode} 3840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 300 0 0 {name=M30 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 330 0 0 {name=l186 lab=a1_tp}
C {lab_pin.sym} 4180 300 0 0 {name=l187 lab=pbias}
C {lab_pin.sym} 4220 270 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 4220 300 0 0 {name=l189 lab=vdd}
T {A1 pMOS pair tail, copy of M3 for 2.5 uA} 4260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 560 0 0 {name=M31 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 590 0 0 {name=l190 lab=a1_d}
C {lab_pin.sym} 4180 560 0 0 {name=l191 lab=dummy}
C {lab_pin.sym} 4220 530 0 0 {name=l192 lab=a1_tp}
C {lab_pin.sym} 4220 560 0 0 {name=l193 lab=a1_tp}
T {A1 pMOS pair, wide for weak inversion so it works up to 0.6 V} 4260 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 820 0 0 {name=M32 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 850 0 0 {name=l194 lab=a1_e}
C {lab_pin.sym} 4180 820 0 0 {name=l195 lab=vtune}
C {lab_pin.sym} 4220 790 0 0 {name=l196 lab=a1_tp}
C {lab_pin.sym} 4220 820 0 0 {name=l197 lab=a1_tp}
T {A1 pMOS pair, matched} 4260 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1080 0 0 {name=M33 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1050 0 0 {name=l198 lab=a1_d}
C {lab_pin.sym} 4180 1080 0 0 {name=l199 lab=a1_d}
C {lab_pin.sym} 4220 1110 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 4220 1080 0 0 {name=l201 lab=vss}
T {A1 load diode, L 1u against mirror offset} 4260 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1340 0 0 {name=M34 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1310 0 0 {name=l202 lab=a1_e}
C {lab_pin.sym} 4180 1340 0 0 {name=l203 lab=a1_e}
C {lab_pin.sym} 4220 1370 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 4220 1340 0 0 {name=l205 lab=vss}
T {A1 load diode, same as its pair} 4260 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1600 0 0 {name=M35 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1570 0 0 {name=l206 lab=a1_f}
C {lab_pin.sym} 4180 1600 0 0 {name=l207 lab=a1_d}
C {lab_pin.sym} 4220 1630 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 4220 1600 0 0 {name=l209 lab=vss}
T {A1 copy of the load diode, 1:1} 4260 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1860 0 0 {name=M36 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1890 0 0 {name=l210 lab=a1_f}
C {lab_pin.sym} 4180 1860 0 0 {name=l211 lab=a1_f}
C {lab_pin.sym} 4220 1830 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 4220 1860 0 0 {name=l213 lab=vdd}
T {A1 mirror diode, same as the loads} 4260 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2120 0 0 {name=M37 l=1u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 2150 0 0 {name=l214 lab=dummy}
C {lab_pin.sym} 4180 2120 0 0 {name=l215 lab=a1_f}
C {lab_pin.sym} 4220 2090 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 4220 2120 0 0 {name=l217 lab=vdd}
T {A1 output source, copy of the diode beside it} 4260 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 300 0 0 {name=M38 l=1u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 270 0 0 {name=l218 lab=dummy}
C {lab_pin.sym} 4600 300 0 0 {name=l219 lab=a1_e}
C {lab_pin.sym} 4640 330 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 4640 300 0 0 {name=l221 lab=vss}
T {A1 output sink, copy of its load diode} 4680 250 0 0 0.2 0.2 {}
T {A2 replica amplifier} 5000 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 300 0 0 {name=M39 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 270 0 0 {name=l222 lab=a2_tn}
C {lab_pin.sym} 5020 300 0 0 {name=l223 lab=nbias}
C {lab_pin.sym} 5060 330 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 5060 300 0 0 {name=l225 lab=vss}
T {A2 nMOS pair tail, half of M1 for 2.5 uA} 5100 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 560 0 0 {name=M40 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 530 0 0 {name=l226 lab=a2_a}
C {lab_pin.sym} 5020 560 0 0 {name=l227 lab=vtune}
C {lab_pin.sym} 5060 590 0 0 {name=l228 lab=a2_tn}
C {lab_pin.sym} 5060 560 0 0 {name=l229 lab=vss}
T {A2 nMOS pair, wide for weak inversion so it works from 0.5 V up} 5100 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 820 0 0 {name=M41 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 790 0 0 {name=l230 lab=a2_b}
C {lab_pin.sym} 5020 820 0 0 {name=l231 lab=r}
C {lab_pin.sym} 5060 850 0 0 {name=l232 lab=a2_tn}
C {lab_pin.sym} 5060 820 0 0 {name=l233 lab=vss}
T {A2 nMOS pair, matched} 5100 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 1080 0 0 {name=M42 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 1110 0 0 {name=l234 lab=a2_a}
C {lab_pin.sym} 5020 1080 0 0 {name=l235 lab=a2_a}
C {lab_pin.sym} 5060 1050 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} 5060 1080 0 0 {name=l237 lab=vdd}
T {A2 load diode, L 1u against mirror offset} 5100 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 1340 0 0 {name=M43 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 1370 0 0 {name=l238 lab=a2_b}
C {lab_pin.sym} 5020 1340 0 0 {name=l239 lab=a2_b}
C {lab_pin.sym} 5060 1310 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 5060 1340 0 0 {name=l241 lab=vdd}
T {A2 load diode, same as its pair} 5100 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 1600 0 0 {name=M44 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 1630 0 0 {name=l242 lab=a2_c}
C {lab_pin.sym} 5020 1600 0 0 {name=l243 lab=a2_a}
C {lab_pin.sym} 5060 1570 0 0 {name=l244 lab=vdd}
C {lab_pin.sym} 5060 1600 0 0 {name=l245 lab=vdd}
T {A2 copy of the load diode, 1:1} 5100 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 1860 0 0 {name=M45 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 1830 0 0 {name=l246 lab=a2_c}
C {lab_pin.sym} 5020 1860 0 0 {name=l247 lab=a2_c}
C {lab_pin.sym} 5060 1890 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 5060 1860 0 0 {name=l249 lab=vss}
T {A2 mirror diode, small and long at 1.25 uA} 5100 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 2120 0 0 {name=M46 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 2090 0 0 {name=l250 lab=vbn}
C {lab_pin.sym} 5020 2120 0 0 {name=l251 lab=a2_c}
C {lab_pin.sym} 5060 2150 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 5060 2120 0 0 {name=l253 lab=vss}
T {A2 output sink, copy of the diode beside it} 5100 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5460 300 0 0 {name=M47 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5480 330 0 0 {name=l254 lab=vbn}
C {lab_pin.sym} 5440 300 0 0 {name=l255 lab=a2_b}
C {lab_pin.sym} 5480 270 0 0 {name=l256 lab=vdd}
C {lab_pin.sym} 5480 300 0 0 {name=l257 lab=vdd}
T {A2 output source, copy of its load diode} 5520 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5880 300 0 0 {name=M48 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5900 330 0 0 {name=l258 lab=a2_tp}
C {lab_pin.sym} 5860 300 0 0 {name=l259 lab=pbias}
C {lab_pin.sym} 5900 270 0 0 {name=l260 lab=vdd}
C {lab_pin.sym} 5900 300 0 0 {name=l261 lab=vdd}
T {A2 pMOS pair tail, copy of M3 for 2.5 uA} 5940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5880 560 0 0 {name=M49 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5900 590 0 0 {name=l262 lab=a2_d}
C {lab_pin.sym} 5860 560 0 0 {name=l263 lab=vtune}
C {lab_pin.sym} 5900 530 0 0 {name=l264 lab=a2_tp}
C {lab_pin.sym} 5900 560 0 0 {name=l265 lab=a2_tp}
T {A2 pMOS pair, wide for weak inversion so it works up to 0.6 V} 5940 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5880 820 0 0 {name=M50 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5900 850 0 0 {name=l266 lab=a2_e}
C {lab_pin.sym} 5860 820 0 0 {name=l267 lab=r}
C {lab_pin.sym} 5900 790 0 0 {name=l268 lab=a2_tp}
C {lab_pin.sym} 5900 820 0 0 {name=l269 lab=a2_tp}
T {A2 pMOS pair, matched} 5940 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5880 1080 0 0 {name=M51 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5900 1050 0 0 {name=l270 lab=a2_d}
C {lab_pin.sym} 5860 1080 0 0 {name=l271 lab=a2_d}
C {lab_pin.sym} 5900 1110 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 5900 1080 0 0 {name=l273 lab=vss}
T {A2 load diode, L 1u against mirror offset} 5940 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5880 1340 0 0 {name=M52 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5900 1310 0 0 {name=l274 lab=a2_e}
C {lab_pin.sym} 5860 1340 0 0 {name=l275 lab=a2_e}
C {lab_pin.sym} 5900 1370 0 0 {name=l276 lab=vss}
C {lab_pin.sym} 5900 1340 0 0 {name=l277 lab=vss}
T {A2 load diode, same as its pair} 5940 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5880 1600 0 0 {name=M53 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5900 1570 0 0 {name=l278 lab=a2_f}
C {lab_pin.sym} 5860 1600 0 0 {name=l279 lab=a2_d}
C {lab_pin.sym} 5900 1630 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 5900 1600 0 0 {name=l281 lab=vss}
T {A2 copy of the load diode, 1:1} 5940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5880 1860 0 0 {name=M54 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5900 1890 0 0 {name=l282 lab=a2_f}
C {lab_pin.sym} 5860 1860 0 0 {name=l283 lab=a2_f}
C {lab_pin.sym} 5900 1830 0 0 {name=l284 lab=vdd}
C {lab_pin.sym} 5900 1860 0 0 {name=l285 lab=vdd}
T {A2 mirror diode, same as the loads} 5940 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5880 2120 0 0 {name=M55 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5900 2150 0 0 {name=l286 lab=vbn}
C {lab_pin.sym} 5860 2120 0 0 {name=l287 lab=a2_f}
C {lab_pin.sym} 5900 2090 0 0 {name=l288 lab=vdd}
C {lab_pin.sym} 5900 2120 0 0 {name=l289 lab=vdd}
T {A2 output source, copy of the diode beside it} 5940 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 300 0 0 {name=M56 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 270 0 0 {name=l290 lab=vbn}
C {lab_pin.sym} 6280 300 0 0 {name=l291 lab=a2_e}
C {lab_pin.sym} 6320 330 0 0 {name=l292 lab=vss}
C {lab_pin.sym} 6320 300 0 0 {name=l293 lab=vss}
T {A2 output sink, copy of its load diode} 6360 250 0 0 0.2 0.2 {}
T {preset divider} 6680 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6720 300 0 0 {name=M57 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6740 330 0 0 {name=l294 lab=pt2}
C {lab_pin.sym} 6700 300 0 0 {name=l295 lab=preset_b}
C {lab_pin.sym} 6740 270 0 0 {name=l296 lab=vdd}
C {lab_pin.sym} 6740 300 0 0 {name=l297 lab=vdd}
T {preset top switch, stacked with the next and L 1u, because a single off switch leaks 20 nA into vtune at 125 C} 6780 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6720 560 0 0 {name=M58 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6740 590 0 0 {name=l298 lab=pt}
C {lab_pin.sym} 6700 560 0 0 {name=l299 lab=preset_b}
C {lab_pin.sym} 6740 530 0 0 {name=l300 lab=pt2}
C {lab_pin.sym} 6740 560 0 0 {name=l301 lab=vdd}
T {preset top switch, second of the stack; four times the nMOS width so both sides drop alike} 6780 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6720 820 0 0 {name=R20 w=1e-6 l=18.33e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 6720 790 0 0 {name=l302 lab=pt}
C {lab_pin.sym} 6720 850 0 0 {name=l303 lab=vtune}
T {20 k, Thevenin 10 k sets vtune in under 1 us} 6780 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6720 1080 0 0 {name=R21 w=1e-6 l=18.33e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 6720 1050 0 0 {name=l304 lab=vtune}
C {lab_pin.sym} 6720 1110 0 0 {name=l305 lab=pb}
T {20 k, matched to R20 for mid-rail} 6780 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6720 1340 0 0 {name=M59 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 1310 0 0 {name=l306 lab=pb}
C {lab_pin.sym} 6700 1340 0 0 {name=l307 lab=preset}
C {lab_pin.sym} 6740 1370 0 0 {name=l308 lab=pb2}
C {lab_pin.sym} 6740 1340 0 0 {name=l309 lab=vss}
T {preset bottom switch, stacked like the top} 6780 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6720 1600 0 0 {name=M60 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 1570 0 0 {name=l310 lab=pb2}
C {lab_pin.sym} 6700 1600 0 0 {name=l311 lab=preset}
C {lab_pin.sym} 6740 1630 0 0 {name=l312 lab=vss}
C {lab_pin.sym} 6740 1600 0 0 {name=l313 lab=vss}
T {preset bottom switch, second of the stack} 6780 1550 0 0 0.2 0.2 {}
T {wire loads} 7100 150 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 7140 300 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 7140 270 0 0 {name=l314 lab=vtune}
C {lab_pin.sym} 7140 330 0 0 {name=l315 lab=vss}
T {estimated wire, output to the loop filter and VCO} 7200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7140 560 0 0 {name=C7 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 7140 530 0 0 {name=l316 lab=nu}
C {lab_pin.sym} 7140 590 0 0 {name=l317 lab=vss}
T {estimated wire, up source drain bus} 7200 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7140 820 0 0 {name=C8 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 7140 790 0 0 {name=l318 lab=nd}
C {lab_pin.sym} 7140 850 0 0 {name=l319 lab=vss}
T {estimated wire, dn source drain bus} 7200 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7140 1080 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7140 1050 0 0 {name=l320 lab=dummy}
C {lab_pin.sym} 7140 1110 0 0 {name=l321 lab=vss}
T {estimated wire, dummy node to A1} 7200 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7140 1340 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7140 1310 0 0 {name=l322 lab=vbp}
C {lab_pin.sym} 7140 1370 0 0 {name=l323 lab=vss}
T {estimated wire, bias line across the source array} 7200 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7140 1600 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7140 1570 0 0 {name=l324 lab=vbnf}
C {lab_pin.sym} 7140 1630 0 0 {name=l325 lab=vss}
T {estimated wire, bias line across the sink array} 7200 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7140 1860 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7140 1830 0 0 {name=l326 lab=r}
C {lab_pin.sym} 7140 1890 0 0 {name=l327 lab=vss}
T {estimated wire, replica node to A2} 7200 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7140 2120 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7140 2090 0 0 {name=l328 lab=gup_out}
C {lab_pin.sym} 7140 2150 0 0 {name=l329 lab=vss}
T {estimated wire, switch gate} 7200 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7560 300 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7560 270 0 0 {name=l330 lab=gup_dum}
C {lab_pin.sym} 7560 330 0 0 {name=l331 lab=vss}
T {estimated wire, switch gate} 7620 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7560 560 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7560 530 0 0 {name=l332 lab=gdn_out}
C {lab_pin.sym} 7560 590 0 0 {name=l333 lab=vss}
T {estimated wire, switch gate} 7620 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7560 820 0 0 {name=C16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7560 790 0 0 {name=l334 lab=gdn_dum}
C {lab_pin.sym} 7560 850 0 0 {name=l335 lab=vss}
T {estimated wire, switch gate} 7620 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7560 1080 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7560 1050 0 0 {name=l336 lab=up}
C {lab_pin.sym} 7560 1110 0 0 {name=l337 lab=vss}
T {estimated wire, from the PFD} 7620 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7560 1340 0 0 {name=C18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7560 1310 0 0 {name=l338 lab=upb}
C {lab_pin.sym} 7560 1370 0 0 {name=l339 lab=vss}
T {estimated wire, from the PFD} 7620 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7560 1600 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7560 1570 0 0 {name=l340 lab=dn}
C {lab_pin.sym} 7560 1630 0 0 {name=l341 lab=vss}
T {estimated wire, from the PFD} 7620 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7560 1860 0 0 {name=C20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7560 1830 0 0 {name=l342 lab=dnb}
C {lab_pin.sym} 7560 1890 0 0 {name=l343 lab=vss}
T {estimated wire, from the PFD} 7620 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7560 2120 0 0 {name=C21 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7560 2090 0 0 {name=l344 lab=hold_fast}
C {lab_pin.sym} 7560 2150 0 0 {name=l345 lab=vss}
T {estimated wire, from the PFD} 7620 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7980 300 0 0 {name=C22 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7980 270 0 0 {name=l346 lab=hold}
C {lab_pin.sym} 7980 330 0 0 {name=l347 lab=vss}
T {estimated wire, from the logic} 8040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7980 560 0 0 {name=C23 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7980 530 0 0 {name=l348 lab=preset}
C {lab_pin.sym} 7980 590 0 0 {name=l349 lab=vss}
T {estimated wire, from the logic} 8040 510 0 0 0.2 0.2 {}
