v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML tank buffer} 120 20 0 0 0.6 0.6 {}
T {Tail bias} 120 90 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1 l=0.5u w=8u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {diode for the 50 uA V/R sink} 245 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M2 l=0.5u w=8u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 540 230 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 540 200 0 0 {name=l8 lab=vdd}
T {copies 50 uA into the nMOS diode} 565 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=M3 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 820 200 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 860 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 200 0 0 {name=l12 lab=vss}
T {nMOS diode, same unit as the tail} 885 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=M4 l=0.5u w=2u ng=1 m=28 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1140 200 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 1180 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l16 lab=vss}
T {28 units for 700 uA} 1205 235 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1480 200 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 1480 230 0 0 {name=l18 lab=vss}
T {route from the bias block} 1525 235 0 0 0.15 0.15 {}
T {Input coupling} 120 310 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 200 420 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 390 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 200 450 0 0 {name=l20 lab=gp}
T {100 fF, small load on the tank} 245 455 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 420 0 0 {name=C3 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 390 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 520 450 0 0 {name=l22 lab=gn}
T {100 fF, small load on the tank} 565 455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 420 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 390 0 0 {name=l23 lab=gp}
C {lab_pin.sym} 840 450 0 0 {name=l24 lab=vcm}
T {20 kOhm, corner far below 3 GHz} 885 455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1160 420 0 0 {name=R2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 390 0 0 {name=l25 lab=gn}
C {lab_pin.sym} 1160 450 0 0 {name=l26 lab=vcm}
T {20 kOhm, corner far below 3 GHz} 1205 455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 420 0 0 {name=R3 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 390 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1480 450 0 0 {name=l28 lab=vcm}
T {upper leg; input bias at 0.8 vdd keeps the tail saturated at ss, 1.14 V, -40 C} 1525 455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 420 0 0 {name=R4 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 390 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 1800 450 0 0 {name=l30 lab=vss}
T {lower leg, input bias at 0.8 vdd} 1845 455 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2120 420 0 0 {name=C4 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 390 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 2120 450 0 0 {name=l32 lab=vss}
T {keeps the bias node quiet} 2165 455 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 420 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2440 390 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 2440 450 0 0 {name=l34 lab=vss}
T {tap from the tank} 2485 455 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 640 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 610 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 200 670 0 0 {name=l36 lab=vss}
T {tap from the tank} 245 675 0 0 0.15 0.15 {}
T {Differential pair} 120 750 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 860 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 180 860 0 0 {name=l38 lab=gp}
C {lab_pin.sym} 220 890 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 220 860 0 0 {name=l40 lab=vss}
T {switches fully with the tank swing} 245 895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 860 0 0 {name=M6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 500 860 0 0 {name=l42 lab=gn}
C {lab_pin.sym} 540 890 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 540 860 0 0 {name=l44 lab=vss}
T {matches M5} 565 895 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 860 0 0 {name=R5 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 830 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 840 890 0 0 {name=l46 lab=outn}
T {800 Ohm, 0.55 V swing} 885 895 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1160 860 0 0 {name=R6 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 830 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1160 890 0 0 {name=l48 lab=outp}
T {800 Ohm, 0.55 V swing} 1205 895 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1480 860 0 0 {name=C7 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1480 830 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 1480 890 0 0 {name=l50 lab=vss}
T {route to the next stage} 1525 895 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 860 0 0 {name=C8 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1800 830 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 1800 890 0 0 {name=l52 lab=vss}
T {route to the next stage} 1845 895 0 0 0.15 0.15 {}
C {iopin.sym} -300 200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 280 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 320 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 360 0 0 {name=p5 lab=ib}
C {opin.sym} -200 400 0 0 {name=p6 lab=outp}
C {opin.sym} -200 440 0 0 {name=p7 lab=outn}
