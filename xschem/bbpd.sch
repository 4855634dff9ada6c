v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2100 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -2100 -1110 0 0 {name=p2 lab=vss}
C {ipin.sym} -2100 -1020 0 0 {name=p3 lab=ref}
C {ipin.sym} -2100 -930 0 0 {name=p4 lab=div}
C {ipin.sym} -2100 -840 0 0 {name=p5 lab=trim6}
C {ipin.sym} -2100 -780 0 0 {name=p6 lab=trim5}
C {ipin.sym} -2100 -720 0 0 {name=p7 lab=trim4}
C {ipin.sym} -2100 -660 0 0 {name=p8 lab=trim3}
C {ipin.sym} -2100 -600 0 0 {name=p9 lab=trim2}
C {ipin.sym} -2100 -540 0 0 {name=p10 lab=trim1}
C {ipin.sym} -2100 -480 0 0 {name=p11 lab=trim0}
C {opin.sym} -2100 -420 0 0 {name=p12 lab=sign}
T {Sign sampler} -1500 -1680 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -1200 -300 0 0 {name=xarbr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1140 -300 0 0 {name=l6 sig_type=std_logic lab=rfirst_n}
C {lab_pin.sym} -1260 -320 0 0 {name=l7 sig_type=std_logic lab=ref_late}
C {lab_pin.sym} -1260 -280 0 0 {name=l8 sig_type=std_logic lab=dfirst_n}
T {arbiter, ref side, ref on pin A like div on the other side, so the race is symmetric} -1260 -250 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -1200 300 0 0 {name=xarbd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1140 300 0 0 {name=l9 sig_type=std_logic lab=dfirst_n}
C {lab_pin.sym} -1260 280 0 0 {name=l10 sig_type=std_logic lab=div_late}
C {lab_pin.sym} -1260 320 0 0 {name=l11 sig_type=std_logic lab=rfirst_n}
T {arbiter, div side, same cell} -1260 350 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2100 1200 0 0 {name=xbal1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -2060 1200 0 0 {name=l12 sig_type=std_logic lab=balance1}
C {lab_pin.sym} -2140 1200 0 0 {name=l13 sig_type=std_logic lab=ref_late}
T {same load on ref as xclk1 puts on div, else the arbiter leans 4 ps} -2160 1250 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1740 1200 0 0 {name=xbal2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1700 1200 0 0 {name=l14 sig_type=std_logic lab=balance2}
C {lab_pin.sym} -1780 1200 0 0 {name=l15 sig_type=std_logic lab=balance1}
T {loads balance1 like xclk2 loads clk1} -1800 1250 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2100 1500 0 0 {name=xclk1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -2060 1500 0 0 {name=l16 sig_type=std_logic lab=clk1}
C {lab_pin.sym} -2140 1500 0 0 {name=l17 sig_type=std_logic lab=div_late}
T {delays the sample about 200 ps, until the arbiter has settled} -2160 1550 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1740 1500 0 0 {name=xclk2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1700 1500 0 0 {name=l18 sig_type=std_logic lab=clk2}
C {lab_pin.sym} -1780 1500 0 0 {name=l19 sig_type=std_logic lab=clk1}
T {sample delay} -1800 1550 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1380 1500 0 0 {name=xclk3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1340 1500 0 0 {name=l20 sig_type=std_logic lab=clk3}
C {lab_pin.sym} -1420 1500 0 0 {name=l21 sig_type=std_logic lab=clk2}
T {sample delay} -1440 1550 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1020 1500 0 0 {name=xclk4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -980 1500 0 0 {name=l22 sig_type=std_logic lab=clk4}
C {lab_pin.sym} -1060 1500 0 0 {name=l23 sig_type=std_logic lab=clk3}
T {sample delay} -1080 1550 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -660 1500 0 0 {name=xclk5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -620 1500 0 0 {name=l24 sig_type=std_logic lab=clk5}
C {lab_pin.sym} -700 1500 0 0 {name=l25 sig_type=std_logic lab=clk4}
T {sample delay} -720 1550 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 1500 0 0 {name=xclk6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -260 1500 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} -340 1500 0 0 {name=l27 sig_type=std_logic lab=clk5}
T {sample delay} -360 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 60 1800 0 0 {name=cw_clk model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 60 1770 0 0 {name=l28 sig_type=std_logic lab=clk}
C {lab_pin.sym} 60 1830 0 0 {name=l29 sig_type=std_logic lab=vss}
T {clock line across the amplifier} 0 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=mtail l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1200 0 0 {name=l31 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1230 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l33 sig_type=std_logic lab=vss}
T {fast decision on a full-swing input} -60 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 750 0 0 {name=minp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 720 0 0 {name=l34 sig_type=std_logic lab=xp}
C {lab_pin.sym} -320 750 0 0 {name=l35 sig_type=std_logic lab=dfirst_n}
C {lab_pin.sym} -280 780 0 0 {name=l36 sig_type=std_logic lab=tail}
C {lab_pin.sym} -280 750 0 0 {name=l37 sig_type=std_logic lab=vss}
T {input pair, equal gate load on both arbiter outputs} -360 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=minn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l38 sig_type=std_logic lab=xn}
C {lab_pin.sym} 280 750 0 0 {name=l39 sig_type=std_logic lab=rfirst_n}
C {lab_pin.sym} 320 780 0 0 {name=l40 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 750 0 0 {name=l41 sig_type=std_logic lab=vss}
T {matched to minp} 240 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=mlp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l42 sig_type=std_logic lab=sn}
C {lab_pin.sym} -320 300 0 0 {name=l43 sig_type=std_logic lab=rn}
C {lab_pin.sym} -280 330 0 0 {name=l44 sig_type=std_logic lab=xp}
C {lab_pin.sym} -280 300 0 0 {name=l45 sig_type=std_logic lab=vss}
T {latch nMOS} -360 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=mln l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l46 sig_type=std_logic lab=rn}
C {lab_pin.sym} 280 300 0 0 {name=l47 sig_type=std_logic lab=sn}
C {lab_pin.sym} 320 330 0 0 {name=l48 sig_type=std_logic lab=xn}
C {lab_pin.sym} 320 300 0 0 {name=l49 sig_type=std_logic lab=vss}
T {latch nMOS, matched to mlp} 240 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -150 0 0 {name=mkp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -120 0 0 {name=l50 sig_type=std_logic lab=sn}
C {lab_pin.sym} -320 -150 0 0 {name=l51 sig_type=std_logic lab=rn}
C {lab_pin.sym} -280 -180 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -150 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {latch pMOS} -360 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=mkn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -120 0 0 {name=l54 sig_type=std_logic lab=rn}
C {lab_pin.sym} 280 -150 0 0 {name=l55 sig_type=std_logic lab=sn}
C {lab_pin.sym} 320 -180 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -150 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {latch pMOS, matched to mkp} 240 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -600 0 0 {name=mpsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -570 0 0 {name=l58 sig_type=std_logic lab=sn}
C {lab_pin.sym} -920 -600 0 0 {name=l59 sig_type=std_logic lab=clk}
C {lab_pin.sym} -880 -630 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 -600 0 0 {name=l61 sig_type=std_logic lab=vdd}
T {precharge while clk is low} -960 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=mprn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -570 0 0 {name=l62 sig_type=std_logic lab=rn}
C {lab_pin.sym} 880 -600 0 0 {name=l63 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 -630 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -600 0 0 {name=l65 sig_type=std_logic lab=vdd}
T {precharge while clk is low} 840 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 750 0 0 {name=mpxp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 780 0 0 {name=l66 sig_type=std_logic lab=xp}
C {lab_pin.sym} -920 750 0 0 {name=l67 sig_type=std_logic lab=clk}
C {lab_pin.sym} -880 720 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 750 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {clears the pair nodes, so no decision is remembered} -960 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=mpxn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 780 0 0 {name=l70 sig_type=std_logic lab=xn}
C {lab_pin.sym} 880 750 0 0 {name=l71 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 720 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 750 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {clears the pair nodes, so no decision is remembered} 840 800 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 -300 0 0 {name=xls VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1860 -300 0 0 {name=l74 sig_type=std_logic lab=q}
C {lab_pin.sym} 1740 -320 0 0 {name=l75 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1740 -280 0 0 {name=l76 sig_type=std_logic lab=qb}
T {holds the decision while the amplifier precharges} 1740 -250 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 300 0 0 {name=xlr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1860 300 0 0 {name=l77 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1740 280 0 0 {name=l78 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1740 320 0 0 {name=l79 sig_type=std_logic lab=q}
T {equal load on rn} 1740 350 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 300 0 0 {name=xout VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2440 300 0 0 {name=l80 sig_type=std_logic lab=sign}
C {lab_pin.sym} 2360 300 0 0 {name=l81 sig_type=std_logic lab=qb}
T {drives the route to the logic} 2340 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3000 300 0 0 {name=cw_sign model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 270 0 0 {name=l82 sig_type=std_logic lab=sign}
C {lab_pin.sym} 3000 330 0 0 {name=l83 sig_type=std_logic lab=vss}
T {route to the logic, about 100 um} 2940 350 0 0 0.15 0.15 {}
T {reference delay trim, 7 bits, a higher code delays the reference} -3700 -3500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -3600 -3300 0 0 {name=mrefrp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -3580 -3270 0 0 {name=l100 sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} -3580 -3330 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -3620 -3300 0 0 {name=l102 sig_type=std_logic lab=ref}
C {lab_pin.sym} -3580 -3300 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {recharges the load after the falling input, within about 1 ns at slow} -3660 -3250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3600 -3100 0 0 {name=mrefrn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -3580 -3130 0 0 {name=l104 sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} -3580 -3070 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} -3620 -3100 0 0 {name=l106 sig_type=std_logic lab=ref}
C {lab_pin.sym} -3580 -3100 0 0 {name=l107 sig_type=std_logic lab=vss}
T {sampled edge discharges the trim load, so its strength sets the step} -3660 -3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -3200 -3600 0 0 {name=mrefdp6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -3180 -3570 0 0 {name=l108 sig_type=std_logic lab=ref_plate6}
C {lab_pin.sym} -3180 -3630 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -3220 -3600 0 0 {name=l110 sig_type=std_logic lab=trim6}
C {lab_pin.sym} -3180 -3600 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {one unit a load unit, so every plate sees the same kick} -3260 -3550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3200 -3400 0 0 {name=mrefdn6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -3180 -3430 0 0 {name=l112 sig_type=std_logic lab=ref_plate6}
C {lab_pin.sym} -3180 -3370 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} -3220 -3400 0 0 {name=l114 sig_type=std_logic lab=trim6}
C {lab_pin.sym} -3180 -3400 0 0 {name=l115 sig_type=std_logic lab=vss}
T {holds the plate low while the bit is set, one unit a load unit} -3260 -3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3200 -3100 0 0 {name=mrefc6 l=0.15u w=0.31u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -3180 -3130 0 0 {name=l116 sig_type=std_logic lab=ref_plate6}
C {lab_pin.sym} -3180 -3070 0 0 {name=l117 sig_type=std_logic lab=ref_plate6}
C {lab_pin.sym} -3220 -3100 0 0 {name=l118 sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} -3180 -3100 0 0 {name=l119 sig_type=std_logic lab=vss}
T {64 load units of 0.31 by 0.15 um, about 0.56 ps a unit at tt, a channel only over a low plate} -3260 -3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2900 -3600 0 0 {name=mrefdp5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2880 -3570 0 0 {name=l120 sig_type=std_logic lab=ref_plate5}
C {lab_pin.sym} -2880 -3630 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2920 -3600 0 0 {name=l122 sig_type=std_logic lab=trim5}
C {lab_pin.sym} -2880 -3600 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {one unit a load unit, so every plate sees the same kick} -2960 -3550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2900 -3400 0 0 {name=mrefdn5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2880 -3430 0 0 {name=l124 sig_type=std_logic lab=ref_plate5}
C {lab_pin.sym} -2880 -3370 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2920 -3400 0 0 {name=l126 sig_type=std_logic lab=trim5}
C {lab_pin.sym} -2880 -3400 0 0 {name=l127 sig_type=std_logic lab=vss}
T {holds the plate low while the bit is set, one unit a load unit} -2960 -3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2900 -3100 0 0 {name=mrefc5 l=0.15u w=0.31u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2880 -3130 0 0 {name=l128 sig_type=std_logic lab=ref_plate5}
C {lab_pin.sym} -2880 -3070 0 0 {name=l129 sig_type=std_logic lab=ref_plate5}
C {lab_pin.sym} -2920 -3100 0 0 {name=l130 sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} -2880 -3100 0 0 {name=l131 sig_type=std_logic lab=vss}
T {32 load units, a channel only over a low plate} -2960 -3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2600 -3600 0 0 {name=mrefdp4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2580 -3570 0 0 {name=l132 sig_type=std_logic lab=ref_plate4}
C {lab_pin.sym} -2580 -3630 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2620 -3600 0 0 {name=l134 sig_type=std_logic lab=trim4}
C {lab_pin.sym} -2580 -3600 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {one unit a load unit, so every plate sees the same kick} -2660 -3550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2600 -3400 0 0 {name=mrefdn4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2580 -3430 0 0 {name=l136 sig_type=std_logic lab=ref_plate4}
C {lab_pin.sym} -2580 -3370 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2620 -3400 0 0 {name=l138 sig_type=std_logic lab=trim4}
C {lab_pin.sym} -2580 -3400 0 0 {name=l139 sig_type=std_logic lab=vss}
T {holds the plate low while the bit is set, one unit a load unit} -2660 -3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2600 -3100 0 0 {name=mrefc4 l=0.15u w=0.31u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2580 -3130 0 0 {name=l140 sig_type=std_logic lab=ref_plate4}
C {lab_pin.sym} -2580 -3070 0 0 {name=l141 sig_type=std_logic lab=ref_plate4}
C {lab_pin.sym} -2620 -3100 0 0 {name=l142 sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} -2580 -3100 0 0 {name=l143 sig_type=std_logic lab=vss}
T {16 load units, a channel only over a low plate} -2660 -3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2300 -3600 0 0 {name=mrefdp3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2280 -3570 0 0 {name=l144 sig_type=std_logic lab=ref_plate3}
C {lab_pin.sym} -2280 -3630 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2320 -3600 0 0 {name=l146 sig_type=std_logic lab=trim3}
C {lab_pin.sym} -2280 -3600 0 0 {name=l147 sig_type=std_logic lab=vdd}
T {one unit a load unit, so every plate sees the same kick} -2360 -3550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 -3400 0 0 {name=mrefdn3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2280 -3430 0 0 {name=l148 sig_type=std_logic lab=ref_plate3}
C {lab_pin.sym} -2280 -3370 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2320 -3400 0 0 {name=l150 sig_type=std_logic lab=trim3}
C {lab_pin.sym} -2280 -3400 0 0 {name=l151 sig_type=std_logic lab=vss}
T {holds the plate low while the bit is set, one unit a load unit} -2360 -3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 -3100 0 0 {name=mrefc3 l=0.15u w=0.31u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2280 -3130 0 0 {name=l152 sig_type=std_logic lab=ref_plate3}
C {lab_pin.sym} -2280 -3070 0 0 {name=l153 sig_type=std_logic lab=ref_plate3}
C {lab_pin.sym} -2320 -3100 0 0 {name=l154 sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} -2280 -3100 0 0 {name=l155 sig_type=std_logic lab=vss}
T {8 load units, a channel only over a low plate} -2360 -3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -3600 0 0 {name=mrefdp2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1980 -3570 0 0 {name=l156 sig_type=std_logic lab=ref_plate2}
C {lab_pin.sym} -1980 -3630 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2020 -3600 0 0 {name=l158 sig_type=std_logic lab=trim2}
C {lab_pin.sym} -1980 -3600 0 0 {name=l159 sig_type=std_logic lab=vdd}
T {one unit a load unit, so every plate sees the same kick} -2060 -3550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -3400 0 0 {name=mrefdn2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1980 -3430 0 0 {name=l160 sig_type=std_logic lab=ref_plate2}
C {lab_pin.sym} -1980 -3370 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2020 -3400 0 0 {name=l162 sig_type=std_logic lab=trim2}
C {lab_pin.sym} -1980 -3400 0 0 {name=l163 sig_type=std_logic lab=vss}
T {holds the plate low while the bit is set, one unit a load unit} -2060 -3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -3100 0 0 {name=mrefc2 l=0.15u w=0.31u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1980 -3130 0 0 {name=l164 sig_type=std_logic lab=ref_plate2}
C {lab_pin.sym} -1980 -3070 0 0 {name=l165 sig_type=std_logic lab=ref_plate2}
C {lab_pin.sym} -2020 -3100 0 0 {name=l166 sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} -1980 -3100 0 0 {name=l167 sig_type=std_logic lab=vss}
T {4 load units, a channel only over a low plate} -2060 -3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -3600 0 0 {name=mrefdp1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1680 -3570 0 0 {name=l168 sig_type=std_logic lab=ref_plate1}
C {lab_pin.sym} -1680 -3630 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1720 -3600 0 0 {name=l170 sig_type=std_logic lab=trim1}
C {lab_pin.sym} -1680 -3600 0 0 {name=l171 sig_type=std_logic lab=vdd}
T {one unit a load unit, so every plate sees the same kick} -1760 -3550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -3400 0 0 {name=mrefdn1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1680 -3430 0 0 {name=l172 sig_type=std_logic lab=ref_plate1}
C {lab_pin.sym} -1680 -3370 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1720 -3400 0 0 {name=l174 sig_type=std_logic lab=trim1}
C {lab_pin.sym} -1680 -3400 0 0 {name=l175 sig_type=std_logic lab=vss}
T {holds the plate low while the bit is set, one unit a load unit} -1760 -3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -3100 0 0 {name=mrefc1 l=0.15u w=0.31u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1680 -3130 0 0 {name=l176 sig_type=std_logic lab=ref_plate1}
C {lab_pin.sym} -1680 -3070 0 0 {name=l177 sig_type=std_logic lab=ref_plate1}
C {lab_pin.sym} -1720 -3100 0 0 {name=l178 sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} -1680 -3100 0 0 {name=l179 sig_type=std_logic lab=vss}
T {2 load units, a channel only over a low plate} -1760 -3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -3600 0 0 {name=mrefdp0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -3570 0 0 {name=l180 sig_type=std_logic lab=ref_plate0}
C {lab_pin.sym} -1380 -3630 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1420 -3600 0 0 {name=l182 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -1380 -3600 0 0 {name=l183 sig_type=std_logic lab=vdd}
T {one unit a load unit, so every plate sees the same kick} -1460 -3550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -3400 0 0 {name=mrefdn0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 -3430 0 0 {name=l184 sig_type=std_logic lab=ref_plate0}
C {lab_pin.sym} -1380 -3370 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 -3400 0 0 {name=l186 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -1380 -3400 0 0 {name=l187 sig_type=std_logic lab=vss}
T {holds the plate low while the bit is set, one unit a load unit} -1460 -3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -3100 0 0 {name=mrefc0 l=0.15u w=0.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 -3130 0 0 {name=l188 sig_type=std_logic lab=ref_plate0}
C {lab_pin.sym} -1380 -3070 0 0 {name=l189 sig_type=std_logic lab=ref_plate0}
C {lab_pin.sym} -1420 -3100 0 0 {name=l190 sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} -1380 -3100 0 0 {name=l191 sig_type=std_logic lab=vss}
T {1 load unit, a channel only over a low plate} -1460 -3050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -1000 -3200 0 0 {name=cw_ref_slow model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -1000 -3230 0 0 {name=l192 sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} -1000 -3170 0 0 {name=l193 sig_type=std_logic lab=vss}
T {wire across the load bank} -1060 -3150 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -700 -3200 0 0 {name=xrefout VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 -3200 0 0 {name=l194 sig_type=std_logic lab=ref_late}
C {lab_pin.sym} -740 -3200 0 0 {name=l195 sig_type=std_logic lab=ref_slow}
T {squares the slow edge for the arbiter} -760 -3150 0 0 0.15 0.15 {}
T {fixed twin of the trim at code 64, drivers included, so that the centre code adds no skew} -3700 -2500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -3600 -2300 0 0 {name=mdivrp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -3580 -2270 0 0 {name=l196 sig_type=std_logic lab=div_slow}
C {lab_pin.sym} -3580 -2330 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -3620 -2300 0 0 {name=l198 sig_type=std_logic lab=div}
C {lab_pin.sym} -3580 -2300 0 0 {name=l199 sig_type=std_logic lab=vdd}
T {recharges the load after the falling input, within about 1 ns at slow} -3660 -2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3600 -2100 0 0 {name=mdivrn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -3580 -2130 0 0 {name=l200 sig_type=std_logic lab=div_slow}
C {lab_pin.sym} -3580 -2070 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} -3620 -2100 0 0 {name=l202 sig_type=std_logic lab=div}
C {lab_pin.sym} -3580 -2100 0 0 {name=l203 sig_type=std_logic lab=vss}
T {sampled edge discharges the trim load, so its strength sets the step} -3660 -2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -3200 -2600 0 0 {name=mdivdp6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -3180 -2570 0 0 {name=l204 sig_type=std_logic lab=div_plate6}
C {lab_pin.sym} -3180 -2630 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -3220 -2600 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -3180 -2600 0 0 {name=l207 sig_type=std_logic lab=vdd}
T {one unit a load unit, so every plate sees the same kick} -3260 -2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3200 -2400 0 0 {name=mdivdn6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -3180 -2430 0 0 {name=l208 sig_type=std_logic lab=div_plate6}
C {lab_pin.sym} -3180 -2370 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} -3220 -2400 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -3180 -2400 0 0 {name=l211 sig_type=std_logic lab=vss}
T {holds the plate low while the bit is set, one unit a load unit} -3260 -2350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3200 -2100 0 0 {name=mdivc6 l=0.15u w=0.31u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -3180 -2130 0 0 {name=l212 sig_type=std_logic lab=div_plate6}
C {lab_pin.sym} -3180 -2070 0 0 {name=l213 sig_type=std_logic lab=div_plate6}
C {lab_pin.sym} -3220 -2100 0 0 {name=l214 sig_type=std_logic lab=div_slow}
C {lab_pin.sym} -3180 -2100 0 0 {name=l215 sig_type=std_logic lab=vss}
T {64 load units of 0.31 by 0.15 um, about 0.56 ps a unit at tt, a channel only over a low plate} -3260 -2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2900 -2600 0 0 {name=mdivdp5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2880 -2570 0 0 {name=l216 sig_type=std_logic lab=div_plate5}
C {lab_pin.sym} -2880 -2630 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2920 -2600 0 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2880 -2600 0 0 {name=l219 sig_type=std_logic lab=vdd}
T {one unit a load unit, so every plate sees the same kick} -2960 -2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2900 -2400 0 0 {name=mdivdn5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2880 -2430 0 0 {name=l220 sig_type=std_logic lab=div_plate5}
C {lab_pin.sym} -2880 -2370 0 0 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2920 -2400 0 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2880 -2400 0 0 {name=l223 sig_type=std_logic lab=vss}
T {holds the plate low while the bit is set, one unit a load unit} -2960 -2350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2900 -2100 0 0 {name=mdivc5 l=0.15u w=0.31u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2880 -2130 0 0 {name=l224 sig_type=std_logic lab=div_plate5}
C {lab_pin.sym} -2880 -2070 0 0 {name=l225 sig_type=std_logic lab=div_plate5}
C {lab_pin.sym} -2920 -2100 0 0 {name=l226 sig_type=std_logic lab=div_slow}
C {lab_pin.sym} -2880 -2100 0 0 {name=l227 sig_type=std_logic lab=vss}
T {32 load units, a channel only over a low plate} -2960 -2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2600 -2600 0 0 {name=mdivdp4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2580 -2570 0 0 {name=l228 sig_type=std_logic lab=div_plate4}
C {lab_pin.sym} -2580 -2630 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2620 -2600 0 0 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2580 -2600 0 0 {name=l231 sig_type=std_logic lab=vdd}
T {one unit a load unit, so every plate sees the same kick} -2660 -2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2600 -2400 0 0 {name=mdivdn4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2580 -2430 0 0 {name=l232 sig_type=std_logic lab=div_plate4}
C {lab_pin.sym} -2580 -2370 0 0 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2620 -2400 0 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2580 -2400 0 0 {name=l235 sig_type=std_logic lab=vss}
T {holds the plate low while the bit is set, one unit a load unit} -2660 -2350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2600 -2100 0 0 {name=mdivc4 l=0.15u w=0.31u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2580 -2130 0 0 {name=l236 sig_type=std_logic lab=div_plate4}
C {lab_pin.sym} -2580 -2070 0 0 {name=l237 sig_type=std_logic lab=div_plate4}
C {lab_pin.sym} -2620 -2100 0 0 {name=l238 sig_type=std_logic lab=div_slow}
C {lab_pin.sym} -2580 -2100 0 0 {name=l239 sig_type=std_logic lab=vss}
T {16 load units, a channel only over a low plate} -2660 -2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2300 -2600 0 0 {name=mdivdp3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2280 -2570 0 0 {name=l240 sig_type=std_logic lab=div_plate3}
C {lab_pin.sym} -2280 -2630 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2320 -2600 0 0 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2280 -2600 0 0 {name=l243 sig_type=std_logic lab=vdd}
T {one unit a load unit, so every plate sees the same kick} -2360 -2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 -2400 0 0 {name=mdivdn3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2280 -2430 0 0 {name=l244 sig_type=std_logic lab=div_plate3}
C {lab_pin.sym} -2280 -2370 0 0 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2320 -2400 0 0 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2280 -2400 0 0 {name=l247 sig_type=std_logic lab=vss}
T {holds the plate low while the bit is set, one unit a load unit} -2360 -2350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 -2100 0 0 {name=mdivc3 l=0.15u w=0.31u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2280 -2130 0 0 {name=l248 sig_type=std_logic lab=div_plate3}
C {lab_pin.sym} -2280 -2070 0 0 {name=l249 sig_type=std_logic lab=div_plate3}
C {lab_pin.sym} -2320 -2100 0 0 {name=l250 sig_type=std_logic lab=div_slow}
C {lab_pin.sym} -2280 -2100 0 0 {name=l251 sig_type=std_logic lab=vss}
T {8 load units, a channel only over a low plate} -2360 -2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -2600 0 0 {name=mdivdp2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1980 -2570 0 0 {name=l252 sig_type=std_logic lab=div_plate2}
C {lab_pin.sym} -1980 -2630 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2020 -2600 0 0 {name=l254 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1980 -2600 0 0 {name=l255 sig_type=std_logic lab=vdd}
T {one unit a load unit, so every plate sees the same kick} -2060 -2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -2400 0 0 {name=mdivdn2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1980 -2430 0 0 {name=l256 sig_type=std_logic lab=div_plate2}
C {lab_pin.sym} -1980 -2370 0 0 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2020 -2400 0 0 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1980 -2400 0 0 {name=l259 sig_type=std_logic lab=vss}
T {holds the plate low while the bit is set, one unit a load unit} -2060 -2350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -2100 0 0 {name=mdivc2 l=0.15u w=0.31u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1980 -2130 0 0 {name=l260 sig_type=std_logic lab=div_plate2}
C {lab_pin.sym} -1980 -2070 0 0 {name=l261 sig_type=std_logic lab=div_plate2}
C {lab_pin.sym} -2020 -2100 0 0 {name=l262 sig_type=std_logic lab=div_slow}
C {lab_pin.sym} -1980 -2100 0 0 {name=l263 sig_type=std_logic lab=vss}
T {4 load units, a channel only over a low plate} -2060 -2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -2600 0 0 {name=mdivdp1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1680 -2570 0 0 {name=l264 sig_type=std_logic lab=div_plate1}
C {lab_pin.sym} -1680 -2630 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1720 -2600 0 0 {name=l266 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1680 -2600 0 0 {name=l267 sig_type=std_logic lab=vdd}
T {one unit a load unit, so every plate sees the same kick} -1760 -2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -2400 0 0 {name=mdivdn1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1680 -2430 0 0 {name=l268 sig_type=std_logic lab=div_plate1}
C {lab_pin.sym} -1680 -2370 0 0 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1720 -2400 0 0 {name=l270 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1680 -2400 0 0 {name=l271 sig_type=std_logic lab=vss}
T {holds the plate low while the bit is set, one unit a load unit} -1760 -2350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -2100 0 0 {name=mdivc1 l=0.15u w=0.31u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1680 -2130 0 0 {name=l272 sig_type=std_logic lab=div_plate1}
C {lab_pin.sym} -1680 -2070 0 0 {name=l273 sig_type=std_logic lab=div_plate1}
C {lab_pin.sym} -1720 -2100 0 0 {name=l274 sig_type=std_logic lab=div_slow}
C {lab_pin.sym} -1680 -2100 0 0 {name=l275 sig_type=std_logic lab=vss}
T {2 load units, a channel only over a low plate} -1760 -2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -2600 0 0 {name=mdivdp0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -2570 0 0 {name=l276 sig_type=std_logic lab=div_plate0}
C {lab_pin.sym} -1380 -2630 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1420 -2600 0 0 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 -2600 0 0 {name=l279 sig_type=std_logic lab=vdd}
T {one unit a load unit, so every plate sees the same kick} -1460 -2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -2400 0 0 {name=mdivdn0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 -2430 0 0 {name=l280 sig_type=std_logic lab=div_plate0}
C {lab_pin.sym} -1380 -2370 0 0 {name=l281 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 -2400 0 0 {name=l282 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 -2400 0 0 {name=l283 sig_type=std_logic lab=vss}
T {holds the plate low while the bit is set, one unit a load unit} -1460 -2350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -2100 0 0 {name=mdivc0 l=0.15u w=0.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 -2130 0 0 {name=l284 sig_type=std_logic lab=div_plate0}
C {lab_pin.sym} -1380 -2070 0 0 {name=l285 sig_type=std_logic lab=div_plate0}
C {lab_pin.sym} -1420 -2100 0 0 {name=l286 sig_type=std_logic lab=div_slow}
C {lab_pin.sym} -1380 -2100 0 0 {name=l287 sig_type=std_logic lab=vss}
T {1 load unit, a channel only over a low plate} -1460 -2050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -1000 -2200 0 0 {name=cw_div_slow model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -1000 -2230 0 0 {name=l288 sig_type=std_logic lab=div_slow}
C {lab_pin.sym} -1000 -2170 0 0 {name=l289 sig_type=std_logic lab=vss}
T {wire across the load bank} -1060 -2150 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -700 -2200 0 0 {name=xdivout VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 -2200 0 0 {name=l290 sig_type=std_logic lab=div_late}
C {lab_pin.sym} -740 -2200 0 0 {name=l291 sig_type=std_logic lab=div_slow}
T {squares the slow edge for the arbiter} -760 -2150 0 0 0.15 0.15 {}
