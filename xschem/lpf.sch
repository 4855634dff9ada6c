v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vtune}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vss}
T {Loop filter} 0 0 0 0 0.6 0.6 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l1 lab=vtune}
C {lab_pin.sym} 0 330 0 0 {name=l2 lab=r1}
T {2.5 k unit, four in series make R1 = 10 k; the pump reference uses the same unit} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=R2 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 530 0 0 {name=l3 lab=r1}
C {lab_pin.sym} 0 590 0 0 {name=l4 lab=r2}
T {2.5 k unit, four in series make R1 = 10 k; the pump reference uses the same unit} 60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 820 0 0 {name=R3 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 790 0 0 {name=l5 lab=r2}
C {lab_pin.sym} 0 850 0 0 {name=l6 lab=r3}
T {2.5 k unit, four in series make R1 = 10 k; the pump reference uses the same unit} 60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1080 0 0 {name=R4 w=2e-6 l=19.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1050 0 0 {name=l7 lab=r3}
C {lab_pin.sym} 0 1110 0 0 {name=l8 lab=mid}
T {2.5 k unit, four in series make R1 = 10 k; the pump reference uses the same unit} 60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 300 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=28 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 420 330 0 0 {name=l10 lab=vss}
T {C1 = 28 x 1.355 pF = 37.9 pF, 25200 um2} 480 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 560 0 0 {name=C2 model=cap_cmim w=32.6e-6 l=32.6e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l11 lab=vtune}
C {lab_pin.sym} 420 590 0 0 {name=l12 lab=vss}
T {C2 = 2 x 1.60 pF = 3.20 pF, 2130 um2} 480 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 820 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 420 790 0 0 {name=l13 lab=vtune}
C {lab_pin.sym} 420 850 0 0 {name=l14 lab=vss}
T {estimated wire along the filter} 480 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1080 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 1050 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 420 1110 0 0 {name=l16 lab=vss}
T {estimated wire across the C1 array} 480 1030 0 0 0.2 0.2 {}
