v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output driver} -300 -120 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=in}
C {opin.sym} -300 120 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=stage1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {light load on the gate's AND} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP1 l=0.13u w=5.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=stage1}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {p/n 2.4, equal edges at ss and tt} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN2 l=0.13u w=4.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=stage2}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {taper 1.9 keeps the edges short at ss} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=0.13u w=11u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=stage2}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {p/n 2.4} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MN3 l=0.13u w=9.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=stage3}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=stage2}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {taper 2} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP3 l=0.13u w=22.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=stage2}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=stage3}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vdd}
T {p/n 2.4} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MN4 l=0.13u w=21u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l25 lab=out}
C {lab_pin.sym} 300 260 0 0 {name=l26 lab=stage3}
C {lab_pin.sym} 340 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 340 260 0 0 {name=l28 lab=vss}
T {about 30 Ohm at tt into the 50 Ohm line} 260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MP4 l=0.13u w=62u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 620 260 0 0 {name=l30 lab=stage3}
C {lab_pin.sym} 660 290 0 0 {name=l31 lab=out}
C {lab_pin.sym} 660 260 0 0 {name=l32 lab=vdd}
T {p/n 2.95 lifts the first pulse after idle, when the pad line starts discharged} 580 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 260 0 0 {name=CP_stage2 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 960 230 0 0 {name=l33 lab=stage2}
C {lab_pin.sym} 960 290 0 0 {name=l34 lab=vss}
T {stage wire} 900 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 260 0 0 {name=CP_stage3 C=8f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l35 lab=stage3}
C {lab_pin.sym} 1280 290 0 0 {name=l36 lab=vss}
T {stage wire} 1220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=CP_out C=25f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l37 lab=out}
C {lab_pin.sym} 0 550 0 0 {name=l38 lab=vss}
T {wire to the pad} -60 580 0 0 0.2 0.2 {}
