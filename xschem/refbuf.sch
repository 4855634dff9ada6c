v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=in}
C {opin.sym} -400 -110 0 0 {name=p4 lab=out}
T {Reference buffer} -200 -320 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=xin VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 0 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -40 0 0 0 {name=l6 sig_type=std_logic lab=in}
T {small gate load on the 50 ohm reference line} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 0 0 0 {name=xout VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 160 0 0 0 {name=l8 sig_type=std_logic lab=mid}
T {fourfold taper, sharp edge into the DTC input} 270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 150 0 0 {name=cw_in model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -100 120 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} -100 180 0 0 {name=l10 sig_type=std_logic lab=vss}
T {line from the reference pad, about 100 um} -30 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 350 150 0 0 {name=cw_out model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 350 120 0 0 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 350 180 0 0 {name=l12 sig_type=std_logic lab=vss}
T {route to the reference DTC, about 50 um} 420 140 0 0 0.2 0.2 {}
