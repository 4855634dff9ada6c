v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output driver} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=in}
C {opin.sym} -400 -310 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=stage1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {p/n 2.2, light load on the NOR} -60 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP1 l=0.13u w=5.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 280 30 0 0 {name=l11 lab=stage1}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=vdd}
T {p/n 2.2 for even edges} 200 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN2 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l13 lab=stage2}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 540 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l16 lab=vss}
T {taper 2.5, full swing at ss} 460 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP2 l=0.13u w=13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l18 lab=stage1}
C {lab_pin.sym} 800 30 0 0 {name=l19 lab=stage2}
C {lab_pin.sym} 800 0 0 0 {name=l20 lab=vdd}
T {taper 2.5, full swing at ss} 720 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MN3 l=0.13u w=14u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l21 lab=stage3}
C {lab_pin.sym} -20 180 0 0 {name=l22 lab=stage2}
C {lab_pin.sym} 20 210 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 180 0 0 {name=l24 lab=vss}
T {taper 2.3, full swing at ss} -60 220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 180 0 0 {name=MP3 l=0.13u w=31u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 240 180 0 0 {name=l26 lab=stage2}
C {lab_pin.sym} 280 210 0 0 {name=l27 lab=stage3}
C {lab_pin.sym} 280 180 0 0 {name=l28 lab=vdd}
T {taper 2.3, full swing at ss} 200 220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 180 0 0 {name=MN4 l=0.13u w=28u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 150 0 0 {name=l29 lab=out}
C {lab_pin.sym} 500 180 0 0 {name=l30 lab=stage3}
C {lab_pin.sym} 540 210 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 180 0 0 {name=l32 lab=vss}
T {24 ohm, settles 400 fF at ss} 460 220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 180 0 0 {name=MP4 l=0.13u w=62u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 150 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 760 180 0 0 {name=l34 lab=stage3}
C {lab_pin.sym} 800 210 0 0 {name=l35 lab=out}
C {lab_pin.sym} 800 180 0 0 {name=l36 lab=vdd}
T {33 ohm, rise matches fall} 720 220 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 360 0 0 {name=CP_stage2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l37 lab=stage2}
C {lab_pin.sym} 0 390 0 0 {name=l38 lab=vss}
T {wire to stage 3} -60 400 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 260 360 0 0 {name=CP_stage3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 260 330 0 0 {name=l39 lab=stage3}
C {lab_pin.sym} 260 390 0 0 {name=l40 lab=vss}
T {wide gate strap} 200 400 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 360 0 0 {name=CP_out model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 520 330 0 0 {name=l41 lab=out}
C {lab_pin.sym} 520 390 0 0 {name=l42 lab=vss}
T {route to pad} 460 400 0 0 0.18 0.18 {}
