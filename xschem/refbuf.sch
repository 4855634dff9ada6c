v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -510 0 0 {name=p2 lab=vss}
C {ipin.sym} -1200 -420 0 0 {name=p3 lab=in}
C {opin.sym} -1200 -330 0 0 {name=p4 lab=out}
T {Reference buffer} -600 -960 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=xin VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 0 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -40 0 0 0 {name=l6 sig_type=std_logic lab=in}
T {small gate load on the 50 ohm reference line} -60 50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 0 0 0 {name=xout VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 640 0 0 0 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 560 0 0 0 {name=l8 sig_type=std_logic lab=mid}
T {twice the first stage, sharp edge into the DTC input} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -300 450 0 0 {name=cw_in model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -300 420 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} -300 480 0 0 {name=l10 sig_type=std_logic lab=vss}
T {line from the reference pad, about 100 um} -360 500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1050 450 0 0 {name=cw_out model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1050 420 0 0 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 1050 480 0 0 {name=l12 sig_type=std_logic lab=vss}
T {route to the reference DTC, about 50 um} 990 500 0 0 0.15 0.15 {}
