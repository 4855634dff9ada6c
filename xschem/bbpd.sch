v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -340 0 0 {name=p3 lab=ref}
C {ipin.sym} -700 -310 0 0 {name=p4 lab=div}
C {opin.sym} -700 -280 0 0 {name=p5 lab=sign}
T {Sign sampler} -500 -560 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -400 -100 0 0 {name=xarbr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -340 -100 0 0 {name=l6 sig_type=std_logic lab=rfirst_n}
C {lab_pin.sym} -460 -120 0 0 {name=l7 sig_type=std_logic lab=ref}
C {lab_pin.sym} -460 -80 0 0 {name=l8 sig_type=std_logic lab=dfirst_n}
T {arbiter, ref side; both sides use pin A so the race is symmetric} -330 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -400 100 0 0 {name=xarbd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -340 100 0 0 {name=l9 sig_type=std_logic lab=dfirst_n}
C {lab_pin.sym} -460 80 0 0 {name=l10 sig_type=std_logic lab=div}
C {lab_pin.sym} -460 120 0 0 {name=l11 sig_type=std_logic lab=rfirst_n}
T {arbiter, div side, same cell} -330 90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -700 400 0 0 {name=xbal1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 400 0 0 {name=l12 sig_type=std_logic lab=balance1}
C {lab_pin.sym} -740 400 0 0 {name=l13 sig_type=std_logic lab=ref}
T {same load on ref as xclk1 puts on div, else the arbiter leans 4 ps} -630 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -580 400 0 0 {name=xbal2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -540 400 0 0 {name=l14 sig_type=std_logic lab=balance2}
C {lab_pin.sym} -620 400 0 0 {name=l15 sig_type=std_logic lab=balance1}
T {loads balance1 like xclk2 loads clk1} -510 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -700 500 0 0 {name=xclk1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 500 0 0 {name=l16 sig_type=std_logic lab=clk1}
C {lab_pin.sym} -740 500 0 0 {name=l17 sig_type=std_logic lab=div}
T {delays the sample about 200 ps, until the arbiter has settled} -630 490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -580 500 0 0 {name=xclk2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -540 500 0 0 {name=l18 sig_type=std_logic lab=clk2}
C {lab_pin.sym} -620 500 0 0 {name=l19 sig_type=std_logic lab=clk1}
T {sample delay} -510 490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -460 500 0 0 {name=xclk3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -420 500 0 0 {name=l20 sig_type=std_logic lab=clk3}
C {lab_pin.sym} -500 500 0 0 {name=l21 sig_type=std_logic lab=clk2}
T {sample delay} -390 490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -340 500 0 0 {name=xclk4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -300 500 0 0 {name=l22 sig_type=std_logic lab=clk4}
C {lab_pin.sym} -380 500 0 0 {name=l23 sig_type=std_logic lab=clk3}
T {sample delay} -270 490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -220 500 0 0 {name=xclk5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -180 500 0 0 {name=l24 sig_type=std_logic lab=clk5}
C {lab_pin.sym} -260 500 0 0 {name=l25 sig_type=std_logic lab=clk4}
T {sample delay} -150 490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -100 500 0 0 {name=xclk6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 500 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} -140 500 0 0 {name=l27 sig_type=std_logic lab=clk5}
T {sample delay} -30 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 20 600 0 0 {name=cw_clk model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l28 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 630 0 0 {name=l29 sig_type=std_logic lab=vss}
T {clock line across the amplifier} 90 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=mtail l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l31 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 430 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l33 sig_type=std_logic lab=vss}
T {fast decision on a full-swing input} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 250 0 0 {name=minp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 220 0 0 {name=l34 sig_type=std_logic lab=xp}
C {lab_pin.sym} -120 250 0 0 {name=l35 sig_type=std_logic lab=dfirst_n}
C {lab_pin.sym} -80 280 0 0 {name=l36 sig_type=std_logic lab=tail}
C {lab_pin.sym} -80 250 0 0 {name=l37 sig_type=std_logic lab=vss}
T {input pair, equal gate load on both arbiter outputs} -30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=minn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l38 sig_type=std_logic lab=xn}
C {lab_pin.sym} 80 250 0 0 {name=l39 sig_type=std_logic lab=rfirst_n}
C {lab_pin.sym} 120 280 0 0 {name=l40 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 250 0 0 {name=l41 sig_type=std_logic lab=vss}
T {matched to minp} 170 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=mlp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l42 sig_type=std_logic lab=sn}
C {lab_pin.sym} -120 100 0 0 {name=l43 sig_type=std_logic lab=rn}
C {lab_pin.sym} -80 130 0 0 {name=l44 sig_type=std_logic lab=xp}
C {lab_pin.sym} -80 100 0 0 {name=l45 sig_type=std_logic lab=vss}
T {latch nMOS} -30 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=mln l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l46 sig_type=std_logic lab=rn}
C {lab_pin.sym} 80 100 0 0 {name=l47 sig_type=std_logic lab=sn}
C {lab_pin.sym} 120 130 0 0 {name=l48 sig_type=std_logic lab=xn}
C {lab_pin.sym} 120 100 0 0 {name=l49 sig_type=std_logic lab=vss}
T {latch nMOS, matched to mlp} 170 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -50 0 0 {name=mkp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -20 0 0 {name=l50 sig_type=std_logic lab=sn}
C {lab_pin.sym} -120 -50 0 0 {name=l51 sig_type=std_logic lab=rn}
C {lab_pin.sym} -80 -80 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -50 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {latch pMOS} -30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -50 0 0 {name=mkn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -20 0 0 {name=l54 sig_type=std_logic lab=rn}
C {lab_pin.sym} 80 -50 0 0 {name=l55 sig_type=std_logic lab=sn}
C {lab_pin.sym} 120 -80 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -50 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {latch pMOS, matched to mkp} 170 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=mpsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -170 0 0 {name=l58 sig_type=std_logic lab=sn}
C {lab_pin.sym} -320 -200 0 0 {name=l59 sig_type=std_logic lab=clk}
C {lab_pin.sym} -280 -230 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -200 0 0 {name=l61 sig_type=std_logic lab=vdd}
T {precharge while clk is low} -230 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=mprn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l62 sig_type=std_logic lab=rn}
C {lab_pin.sym} 280 -200 0 0 {name=l63 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 -230 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l65 sig_type=std_logic lab=vdd}
T {precharge while clk is low} 370 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 250 0 0 {name=mpxp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 280 0 0 {name=l66 sig_type=std_logic lab=xp}
C {lab_pin.sym} -320 250 0 0 {name=l67 sig_type=std_logic lab=clk}
C {lab_pin.sym} -280 220 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 250 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {clears the pair nodes, so no decision is remembered} -230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=mpxn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 280 0 0 {name=l70 sig_type=std_logic lab=xn}
C {lab_pin.sym} 280 250 0 0 {name=l71 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 220 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 250 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {clears the pair nodes, so no decision is remembered} 370 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 -100 0 0 {name=xls VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 -100 0 0 {name=l74 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 -120 0 0 {name=l75 sig_type=std_logic lab=sn}
C {lab_pin.sym} 540 -80 0 0 {name=l76 sig_type=std_logic lab=qb}
T {holds the decision while the amplifier precharges} 670 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 100 0 0 {name=xlr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 100 0 0 {name=l77 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 80 0 0 {name=l78 sig_type=std_logic lab=rn}
C {lab_pin.sym} 540 120 0 0 {name=l79 sig_type=std_logic lab=q}
T {equal load on rn} 670 90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 100 0 0 {name=xout VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 100 0 0 {name=l80 sig_type=std_logic lab=sign}
C {lab_pin.sym} 760 100 0 0 {name=l81 sig_type=std_logic lab=qb}
T {drives the route to the logic} 870 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 100 0 0 {name=cw_sign model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l82 sig_type=std_logic lab=sign}
C {lab_pin.sym} 1000 130 0 0 {name=l83 sig_type=std_logic lab=vss}
T {route to the logic, about 100 um} 1070 90 0 0 0.2 0.2 {}
