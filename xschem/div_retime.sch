v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divider retimer} -300 -120 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=d}
C {ipin.sym} -300 120 0 0 {name=p4 lab=clk2}
C {ipin.sym} -300 160 0 0 {name=p5 lab=clk1}
C {ipin.sym} -300 200 0 0 {name=p6 lab=cml_p}
C {ipin.sym} -300 240 0 0 {name=p7 lab=cml_n}
C {ipin.sym} -300 280 0 0 {name=p8 lab=vco_p}
C {ipin.sym} -300 320 0 0 {name=p9 lab=vco_n}
C {ipin.sym} -300 360 0 0 {name=p10 lab=ib}
C {opin.sym} -300 400 0 0 {name=p11 lab=q}
T {cell 2 clock} -40 350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 460 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 490 0 0 {name=l3 lab=a_up}
C {lab_pin.sym} 20 460 0 0 {name=l4 lab=vdd}
T {input pMOS, stage 1} -60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 460 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 430 0 0 {name=l5 lab=a_up}
C {lab_pin.sym} 300 460 0 0 {name=l6 lab=clk2}
C {lab_pin.sym} 340 490 0 0 {name=l7 lab=a_in}
C {lab_pin.sym} 340 460 0 0 {name=l8 lab=vdd}
T {clock pMOS, open while clk2 is low} 260 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 460 0 0 {name=MA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 430 0 0 {name=l9 lab=a_in}
C {lab_pin.sym} 620 460 0 0 {name=l10 lab=d}
C {lab_pin.sym} 660 490 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 460 0 0 {name=l12 lab=vss}
T {input nMOS, stage 1} 580 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 460 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 940 460 0 0 {name=l14 lab=clk2}
C {lab_pin.sym} 980 490 0 0 {name=l15 lab=a_pre}
C {lab_pin.sym} 980 460 0 0 {name=l16 lab=vdd}
T {precharge of stage 2} 900 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 460 0 0 {name=MA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 430 0 0 {name=l17 lab=a_pre}
C {lab_pin.sym} 1260 460 0 0 {name=l18 lab=a_in}
C {lab_pin.sym} 1300 490 0 0 {name=l19 lab=a_foot}
C {lab_pin.sym} 1300 460 0 0 {name=l20 lab=vss}
T {evaluate, stacked on the clock foot} 1220 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l21 lab=a_foot}
C {lab_pin.sym} -20 720 0 0 {name=l22 lab=clk2}
C {lab_pin.sym} 20 750 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l24 lab=vss}
T {clock foot of stage 2} -60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 720 0 0 {name=MA7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 300 720 0 0 {name=l26 lab=a_pre}
C {lab_pin.sym} 340 750 0 0 {name=l27 lab=qa}
C {lab_pin.sym} 340 720 0 0 {name=l28 lab=vdd}
T {output pull-up, stage 3} 260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=MA8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=l29 lab=qa}
C {lab_pin.sym} 620 720 0 0 {name=l30 lab=clk2}
C {lab_pin.sym} 660 750 0 0 {name=l31 lab=a_hold}
C {lab_pin.sym} 660 720 0 0 {name=l32 lab=vss}
T {output stack, clock side} 580 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=MA9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l33 lab=a_hold}
C {lab_pin.sym} 940 720 0 0 {name=l34 lab=a_pre}
C {lab_pin.sym} 980 750 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 980 720 0 0 {name=l36 lab=vss}
T {output stack, data side} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 720 0 0 {name=MA10 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l37 lab=a_in}
C {lab_pin.sym} 1260 720 0 0 {name=l38 lab=a_pre}
C {lab_pin.sym} 1300 750 0 0 {name=l39 lab=a_keep}
C {lab_pin.sym} 1300 720 0 0 {name=l40 lab=vss}
T {keeper, holds a low stage-1 node while the clock is high; weak so the edge wins} 1220 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MA11 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l41 lab=a_keep}
C {lab_pin.sym} -20 980 0 0 {name=l42 lab=clk2}
C {lab_pin.sym} 20 1010 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 980 0 0 {name=l44 lab=vss}
T {keeper clock switch} -60 1040 0 0 0.2 0.2 {}
T {cell 1 clock} -40 1390 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l46 lab=qa}
C {lab_pin.sym} 20 1530 0 0 {name=l47 lab=b_up}
C {lab_pin.sym} 20 1500 0 0 {name=l48 lab=vdd}
T {input pMOS, stage 1} -60 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1500 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1470 0 0 {name=l49 lab=b_up}
C {lab_pin.sym} 300 1500 0 0 {name=l50 lab=clk1}
C {lab_pin.sym} 340 1530 0 0 {name=l51 lab=b_in}
C {lab_pin.sym} 340 1500 0 0 {name=l52 lab=vdd}
T {clock pMOS, open while clk1 is low} 260 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1500 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1470 0 0 {name=l53 lab=b_in}
C {lab_pin.sym} 620 1500 0 0 {name=l54 lab=qa}
C {lab_pin.sym} 660 1530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 660 1500 0 0 {name=l56 lab=vss}
T {input nMOS, stage 1} 580 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1500 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1470 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 940 1500 0 0 {name=l58 lab=clk1}
C {lab_pin.sym} 980 1530 0 0 {name=l59 lab=b_pre}
C {lab_pin.sym} 980 1500 0 0 {name=l60 lab=vdd}
T {precharge of stage 2} 900 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1500 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1470 0 0 {name=l61 lab=b_pre}
C {lab_pin.sym} 1260 1500 0 0 {name=l62 lab=b_in}
C {lab_pin.sym} 1300 1530 0 0 {name=l63 lab=b_foot}
C {lab_pin.sym} 1300 1500 0 0 {name=l64 lab=vss}
T {evaluate, stacked on the clock foot} 1220 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l65 lab=b_foot}
C {lab_pin.sym} -20 1760 0 0 {name=l66 lab=clk1}
C {lab_pin.sym} 20 1790 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 1760 0 0 {name=l68 lab=vss}
T {clock foot of stage 2} -60 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1760 0 0 {name=MB7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1730 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 300 1760 0 0 {name=l70 lab=b_pre}
C {lab_pin.sym} 340 1790 0 0 {name=l71 lab=qb}
C {lab_pin.sym} 340 1760 0 0 {name=l72 lab=vdd}
T {output pull-up, stage 3} 260 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1760 0 0 {name=MB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1730 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 620 1760 0 0 {name=l74 lab=clk1}
C {lab_pin.sym} 660 1790 0 0 {name=l75 lab=b_hold}
C {lab_pin.sym} 660 1760 0 0 {name=l76 lab=vss}
T {output stack, clock side} 580 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1760 0 0 {name=MB9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1730 0 0 {name=l77 lab=b_hold}
C {lab_pin.sym} 940 1760 0 0 {name=l78 lab=b_pre}
C {lab_pin.sym} 980 1790 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 980 1760 0 0 {name=l80 lab=vss}
T {output stack, data side} 900 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1760 0 0 {name=MB10 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1730 0 0 {name=l81 lab=b_in}
C {lab_pin.sym} 1260 1760 0 0 {name=l82 lab=b_pre}
C {lab_pin.sym} 1300 1790 0 0 {name=l83 lab=b_keep}
C {lab_pin.sym} 1300 1760 0 0 {name=l84 lab=vss}
T {keeper, holds a low stage-1 node while the clock is high; weak so the edge wins} 1220 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2020 0 0 {name=MB11 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 0 {name=l85 lab=b_keep}
C {lab_pin.sym} -20 2020 0 0 {name=l86 lab=clk1}
C {lab_pin.sym} 20 2050 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 2020 0 0 {name=l88 lab=vss}
T {keeper clock switch} -60 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2020 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1990 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 300 2020 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 340 2050 0 0 {name=l91 lab=qb_n}
C {lab_pin.sym} 340 2020 0 0 {name=l92 lab=vdd}
T {complement for the CML input} 260 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2020 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1990 0 0 {name=l93 lab=qb_n}
C {lab_pin.sym} 620 2020 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 660 2050 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 660 2020 0 0 {name=l96 lab=vss}
T {complement for the CML input} 580 2080 0 0 0.2 0.2 {}
T {clock bias} -40 2430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2540 0 0 {name=MC1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2510 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 2540 0 0 {name=l98 lab=ib}
C {lab_pin.sym} 20 2570 0 0 {name=l99 lab=vbias}
C {lab_pin.sym} 20 2540 0 0 {name=l100 lab=vdd}
T {copies the 50 uA of the first cell's diode} -60 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2540 0 0 {name=MC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2510 0 0 {name=l101 lab=vbias}
C {lab_pin.sym} 300 2540 0 0 {name=l102 lab=vbias}
C {lab_pin.sym} 340 2570 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 340 2540 0 0 {name=l104 lab=vss}
T {bias diode, sets the rest current of each tail} 260 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2540 0 0 {name=CC1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 640 2510 0 0 {name=l105 lab=vbias}
C {lab_pin.sym} 640 2570 0 0 {name=l106 lab=vss}
T {holds the bias quiet} 580 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 2540 0 0 {name=CC4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 960 2510 0 0 {name=l107 lab=vco_p}
C {lab_pin.sym} 960 2570 0 0 {name=l108 lab=ck_p}
T {AC coupling of the VCO clock} 900 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 2540 0 0 {name=CC5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 2510 0 0 {name=l109 lab=vco_n}
C {lab_pin.sym} 1280 2570 0 0 {name=l110 lab=ck_n}
T {AC coupling, matches CC4} 1220 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=RC3 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l111 lab=ck_p}
C {lab_pin.sym} 0 2830 0 0 {name=l112 lab=vbias}
T {10 kOhm to the bias} -60 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2800 0 0 {name=RC4 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2770 0 0 {name=l113 lab=ck_n}
C {lab_pin.sym} 320 2830 0 0 {name=l114 lab=vbias}
T {10 kOhm, matches RC3} 260 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2800 0 0 {name=RC6 w=0.5u l=13.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2770 0 0 {name=l291 lab=cml_p}
C {lab_pin.sym} 640 2830 0 0 {name=l292 lab=cc_p}
T {level shift, 7 kOhm drops 0.18 V at 25 uA and keeps the tails out of triode at slow} 580 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2800 0 0 {name=RC7 w=0.5u l=13.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2770 0 0 {name=l293 lab=cml_n}
C {lab_pin.sym} 960 2830 0 0 {name=l294 lab=cc_n}
T {level shift, matches RC6} 900 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 2800 0 0 {name=CC6 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 2770 0 0 {name=l295 lab=cml_p}
C {lab_pin.sym} 1280 2830 0 0 {name=l296 lab=cc_p}
T {bypasses RC6 for the edges, large against the clock pair gates so the duty barely moves the level} 1220 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3060 0 0 {name=CC7 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3030 0 0 {name=l297 lab=cml_n}
C {lab_pin.sym} 0 3090 0 0 {name=l298 lab=cc_n}
T {bypass, matches CC6} -60 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3060 0 0 {name=MCC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3030 0 0 {name=l299 lab=cc_p}
C {lab_pin.sym} 300 3060 0 0 {name=l300 lab=vbias}
C {lab_pin.sym} 340 3090 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 340 3060 0 0 {name=l302 lab=vss}
T {level shift sink, 25 uA from the bias diode} 260 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3060 0 0 {name=MCC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3030 0 0 {name=l303 lab=cc_n}
C {lab_pin.sym} 620 3060 0 0 {name=l304 lab=vbias}
C {lab_pin.sym} 660 3090 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 660 3060 0 0 {name=l306 lab=vss}
T {level shift sink, matches MCC1} 580 3120 0 0 0.2 0.2 {}
T {cell 1 clock, master closes as cml_p falls} -40 3210 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 3320 0 0 {name=RCM1 w=0.5u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3290 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 0 3350 0 0 {name=l116 lab=cm_p}
T {load, 3 kOhm for 0.3 V at 100 uA} -60 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 3320 0 0 {name=RCM2 w=0.5u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3290 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 320 3350 0 0 {name=l118 lab=cm_n}
T {load, matches the other side} 260 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3320 0 0 {name=MCM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3290 0 0 {name=l119 lab=cm_n}
C {lab_pin.sym} 620 3320 0 0 {name=l120 lab=qb}
C {lab_pin.sym} 660 3350 0 0 {name=l121 lab=cell_master_track}
C {lab_pin.sym} 660 3320 0 0 {name=l122 lab=vss}
T {tracking pair} 580 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3320 0 0 {name=MCM2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3290 0 0 {name=l123 lab=cm_p}
C {lab_pin.sym} 940 3320 0 0 {name=l124 lab=qb_n}
C {lab_pin.sym} 980 3350 0 0 {name=l125 lab=cell_master_track}
C {lab_pin.sym} 980 3320 0 0 {name=l126 lab=vss}
T {tracking pair} 900 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3320 0 0 {name=MCM3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3290 0 0 {name=l127 lab=cm_p}
C {lab_pin.sym} 1260 3320 0 0 {name=l128 lab=cm_n}
C {lab_pin.sym} 1300 3350 0 0 {name=l129 lab=cell_master_hold}
C {lab_pin.sym} 1300 3320 0 0 {name=l130 lab=vss}
T {hold pair, twice the tracking pair so the held level stays full} 1220 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3580 0 0 {name=MCM4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3550 0 0 {name=l131 lab=cm_n}
C {lab_pin.sym} -20 3580 0 0 {name=l132 lab=cm_p}
C {lab_pin.sym} 20 3610 0 0 {name=l133 lab=cell_master_hold}
C {lab_pin.sym} 20 3580 0 0 {name=l134 lab=vss}
T {hold pair} -60 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3580 0 0 {name=MCM5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3550 0 0 {name=l135 lab=cell_master_track}
C {lab_pin.sym} 300 3580 0 0 {name=l136 lab=cc_p}
C {lab_pin.sym} 340 3610 0 0 {name=l137 lab=cell_master_tail}
C {lab_pin.sym} 340 3580 0 0 {name=l138 lab=vss}
T {clock pair, wide so 0.3 V steers the whole tail} 260 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3580 0 0 {name=MCM6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3550 0 0 {name=l139 lab=cell_master_hold}
C {lab_pin.sym} 620 3580 0 0 {name=l140 lab=cc_n}
C {lab_pin.sym} 660 3610 0 0 {name=l141 lab=cell_master_tail}
C {lab_pin.sym} 660 3580 0 0 {name=l142 lab=vss}
T {clock pair, steers the tail to hold} 580 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3580 0 0 {name=MCM7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3550 0 0 {name=l143 lab=cell_master_tail}
C {lab_pin.sym} 940 3580 0 0 {name=l144 lab=vbias}
C {lab_pin.sym} 980 3610 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 980 3580 0 0 {name=l146 lab=vss}
T {tail, 100 uA from the bias diode} 900 3640 0 0 0.2 0.2 {}
T {cell 1 clock, slave} -40 3990 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 4100 0 0 {name=RCS1 w=0.5u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4070 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 0 4130 0 0 {name=l148 lab=cs_p}
T {load, 3 kOhm for 0.3 V at 100 uA} -60 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 4100 0 0 {name=RCS2 w=0.5u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 4070 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 320 4130 0 0 {name=l150 lab=cs_n}
T {load, matches the other side} 260 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4100 0 0 {name=MCS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4070 0 0 {name=l151 lab=cs_n}
C {lab_pin.sym} 620 4100 0 0 {name=l152 lab=cm_p}
C {lab_pin.sym} 660 4130 0 0 {name=l153 lab=cell_slave_track}
C {lab_pin.sym} 660 4100 0 0 {name=l154 lab=vss}
T {tracking pair} 580 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4100 0 0 {name=MCS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4070 0 0 {name=l155 lab=cs_p}
C {lab_pin.sym} 940 4100 0 0 {name=l156 lab=cm_n}
C {lab_pin.sym} 980 4130 0 0 {name=l157 lab=cell_slave_track}
C {lab_pin.sym} 980 4100 0 0 {name=l158 lab=vss}
T {tracking pair} 900 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4100 0 0 {name=MCS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 4070 0 0 {name=l159 lab=cs_p}
C {lab_pin.sym} 1260 4100 0 0 {name=l160 lab=cs_n}
C {lab_pin.sym} 1300 4130 0 0 {name=l161 lab=cell_slave_hold}
C {lab_pin.sym} 1300 4100 0 0 {name=l162 lab=vss}
T {hold pair, twice the tracking pair so the held level stays full} 1220 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4360 0 0 {name=MCS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4330 0 0 {name=l163 lab=cs_n}
C {lab_pin.sym} -20 4360 0 0 {name=l164 lab=cs_p}
C {lab_pin.sym} 20 4390 0 0 {name=l165 lab=cell_slave_hold}
C {lab_pin.sym} 20 4360 0 0 {name=l166 lab=vss}
T {hold pair} -60 4420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4360 0 0 {name=MCS5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4330 0 0 {name=l167 lab=cell_slave_track}
C {lab_pin.sym} 300 4360 0 0 {name=l168 lab=cc_n}
C {lab_pin.sym} 340 4390 0 0 {name=l169 lab=cell_slave_tail}
C {lab_pin.sym} 340 4360 0 0 {name=l170 lab=vss}
T {clock pair, wide so 0.3 V steers the whole tail} 260 4420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4360 0 0 {name=MCS6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4330 0 0 {name=l171 lab=cell_slave_hold}
C {lab_pin.sym} 620 4360 0 0 {name=l172 lab=cc_p}
C {lab_pin.sym} 660 4390 0 0 {name=l173 lab=cell_slave_tail}
C {lab_pin.sym} 660 4360 0 0 {name=l174 lab=vss}
T {clock pair, steers the tail to hold} 580 4420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4360 0 0 {name=MCS7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4330 0 0 {name=l175 lab=cell_slave_tail}
C {lab_pin.sym} 940 4360 0 0 {name=l176 lab=vbias}
C {lab_pin.sym} 980 4390 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 980 4360 0 0 {name=l178 lab=vss}
T {tail, 100 uA from the bias diode} 900 4420 0 0 0.2 0.2 {}
T {VCO clock, master closes on the falling edge} -40 4770 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 4880 0 0 {name=RM1 w=0.5u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4850 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 0 4910 0 0 {name=l180 lab=mp}
T {load, about 3 kOhm} -60 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 4880 0 0 {name=RM2 w=0.5u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 4850 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 320 4910 0 0 {name=l182 lab=mn}
T {load, matches the other side} 260 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4880 0 0 {name=MM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4850 0 0 {name=l183 lab=mn}
C {lab_pin.sym} 620 4880 0 0 {name=l184 lab=cs_p}
C {lab_pin.sym} 660 4910 0 0 {name=l185 lab=master_track}
C {lab_pin.sym} 660 4880 0 0 {name=l186 lab=vss}
T {tracking pair} 580 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4880 0 0 {name=MM2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4850 0 0 {name=l187 lab=mp}
C {lab_pin.sym} 940 4880 0 0 {name=l188 lab=cs_n}
C {lab_pin.sym} 980 4910 0 0 {name=l189 lab=master_track}
C {lab_pin.sym} 980 4880 0 0 {name=l190 lab=vss}
T {tracking pair} 900 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4880 0 0 {name=MM3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 4850 0 0 {name=l191 lab=mp}
C {lab_pin.sym} 1260 4880 0 0 {name=l192 lab=mn}
C {lab_pin.sym} 1300 4910 0 0 {name=l193 lab=master_hold}
C {lab_pin.sym} 1300 4880 0 0 {name=l194 lab=vss}
T {hold pair, regenerates the sampled level} 1220 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5140 0 0 {name=MM4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5110 0 0 {name=l195 lab=mn}
C {lab_pin.sym} -20 5140 0 0 {name=l196 lab=mp}
C {lab_pin.sym} 20 5170 0 0 {name=l197 lab=master_hold}
C {lab_pin.sym} 20 5140 0 0 {name=l198 lab=vss}
T {hold pair} -60 5200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 5140 0 0 {name=MM5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 5110 0 0 {name=l199 lab=master_track}
C {lab_pin.sym} 300 5140 0 0 {name=l200 lab=ck_p}
C {lab_pin.sym} 340 5170 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 340 5140 0 0 {name=l202 lab=vss}
T {clocked tail of the tracking side} 260 5200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 5140 0 0 {name=MM6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 5110 0 0 {name=l203 lab=master_hold}
C {lab_pin.sym} 620 5140 0 0 {name=l204 lab=ck_n}
C {lab_pin.sym} 660 5170 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 660 5140 0 0 {name=l206 lab=vss}
T {clocked tail of the hold side} 580 5200 0 0 0.2 0.2 {}
T {VCO clock, slave} -40 5550 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 5660 0 0 {name=RS1 w=0.5u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5630 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 0 5690 0 0 {name=l208 lab=sp}
T {load, about 3 kOhm} -60 5720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 5660 0 0 {name=RS2 w=0.5u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 5630 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 320 5690 0 0 {name=l210 lab=sn}
T {load, matches the other side} 260 5720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 5660 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 5630 0 0 {name=l211 lab=sn}
C {lab_pin.sym} 620 5660 0 0 {name=l212 lab=mp}
C {lab_pin.sym} 660 5690 0 0 {name=l213 lab=slave_track}
C {lab_pin.sym} 660 5660 0 0 {name=l214 lab=vss}
T {tracking pair} 580 5720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 5660 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 5630 0 0 {name=l215 lab=sp}
C {lab_pin.sym} 940 5660 0 0 {name=l216 lab=mn}
C {lab_pin.sym} 980 5690 0 0 {name=l217 lab=slave_track}
C {lab_pin.sym} 980 5660 0 0 {name=l218 lab=vss}
T {tracking pair} 900 5720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 5660 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 5630 0 0 {name=l219 lab=sp}
C {lab_pin.sym} 1260 5660 0 0 {name=l220 lab=sn}
C {lab_pin.sym} 1300 5690 0 0 {name=l221 lab=slave_hold}
C {lab_pin.sym} 1300 5660 0 0 {name=l222 lab=vss}
T {hold pair, regenerates the sampled level} 1220 5720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5920 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5890 0 0 {name=l223 lab=sn}
C {lab_pin.sym} -20 5920 0 0 {name=l224 lab=sp}
C {lab_pin.sym} 20 5950 0 0 {name=l225 lab=slave_hold}
C {lab_pin.sym} 20 5920 0 0 {name=l226 lab=vss}
T {hold pair} -60 5980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 5920 0 0 {name=MS5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 5890 0 0 {name=l227 lab=slave_track}
C {lab_pin.sym} 300 5920 0 0 {name=l228 lab=ck_n}
C {lab_pin.sym} 340 5950 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 340 5920 0 0 {name=l230 lab=vss}
T {clocked tail of the tracking side} 260 5980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 5920 0 0 {name=MS6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 5890 0 0 {name=l231 lab=slave_hold}
C {lab_pin.sym} 620 5920 0 0 {name=l232 lab=ck_p}
C {lab_pin.sym} 660 5950 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 660 5920 0 0 {name=l234 lab=vss}
T {clocked tail of the hold side} 580 5980 0 0 0.2 0.2 {}
T {converter} -40 6330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6440 0 0 {name=MV1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6410 0 0 {name=l235 lab=vl}
C {lab_pin.sym} -20 6440 0 0 {name=l236 lab=sn}
C {lab_pin.sym} 20 6470 0 0 {name=l237 lab=v_tail}
C {lab_pin.sym} 20 6440 0 0 {name=l238 lab=vss}
T {input pair} -60 6500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 6440 0 0 {name=MV2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 6410 0 0 {name=l239 lab=vr}
C {lab_pin.sym} 300 6440 0 0 {name=l240 lab=sp}
C {lab_pin.sym} 340 6470 0 0 {name=l241 lab=v_tail}
C {lab_pin.sym} 340 6440 0 0 {name=l242 lab=vss}
T {input pair} 260 6500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 6440 0 0 {name=MV3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 6410 0 0 {name=l243 lab=v_tail}
C {lab_pin.sym} 620 6440 0 0 {name=l244 lab=vbias}
C {lab_pin.sym} 660 6470 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 660 6440 0 0 {name=l246 lab=vss}
T {tail, 50 uA} 580 6500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 6440 0 0 {name=MV4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 6410 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 940 6440 0 0 {name=l248 lab=vl}
C {lab_pin.sym} 980 6470 0 0 {name=l249 lab=vl}
C {lab_pin.sym} 980 6440 0 0 {name=l250 lab=vdd}
T {diode load} 900 6500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 6440 0 0 {name=MV5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 6410 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 1260 6440 0 0 {name=l252 lab=vr}
C {lab_pin.sym} 1300 6470 0 0 {name=l253 lab=vr}
C {lab_pin.sym} 1300 6440 0 0 {name=l254 lab=vdd}
T {diode load} 1220 6500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6700 0 0 {name=MV6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6670 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} -20 6700 0 0 {name=l256 lab=vl}
C {lab_pin.sym} 20 6730 0 0 {name=l257 lab=vm}
C {lab_pin.sym} 20 6700 0 0 {name=l258 lab=vdd}
T {mirror to the mirror diode} -60 6760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 6700 0 0 {name=MV7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 6670 0 0 {name=l259 lab=vm}
C {lab_pin.sym} 300 6700 0 0 {name=l260 lab=vm}
C {lab_pin.sym} 340 6730 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 340 6700 0 0 {name=l262 lab=vss}
T {nMOS mirror diode} 260 6760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 6700 0 0 {name=MV8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 6670 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 620 6700 0 0 {name=l264 lab=vr}
C {lab_pin.sym} 660 6730 0 0 {name=l265 lab=vo}
C {lab_pin.sym} 660 6700 0 0 {name=l266 lab=vdd}
T {output pull-up} 580 6760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 6700 0 0 {name=MV9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 6670 0 0 {name=l267 lab=vo}
C {lab_pin.sym} 940 6700 0 0 {name=l268 lab=vm}
C {lab_pin.sym} 980 6730 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 980 6700 0 0 {name=l270 lab=vss}
T {output pull-down} 900 6760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 6700 0 0 {name=MV10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 6670 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 1260 6700 0 0 {name=l272 lab=vo}
C {lab_pin.sym} 1300 6730 0 0 {name=l273 lab=q}
C {lab_pin.sym} 1300 6700 0 0 {name=l274 lab=vdd}
T {output inverter} 1220 6760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6960 0 0 {name=MV11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6930 0 0 {name=l275 lab=q}
C {lab_pin.sym} -20 6960 0 0 {name=l276 lab=vo}
C {lab_pin.sym} 20 6990 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 20 6960 0 0 {name=l278 lab=vss}
T {output inverter} -60 7020 0 0 0.2 0.2 {}
T {wire loads} -40 7370 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 7480 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 7450 0 0 {name=l279 lab=vco_p}
C {lab_pin.sym} 0 7510 0 0 {name=l280 lab=vss}
T {clock route from the buffer} -60 7540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 7480 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 7450 0 0 {name=l281 lab=vco_n}
C {lab_pin.sym} 320 7510 0 0 {name=l282 lab=vss}
T {clock route from the buffer} 260 7540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 7480 0 0 {name=CP5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 7450 0 0 {name=l283 lab=cml_p}
C {lab_pin.sym} 640 7510 0 0 {name=l284 lab=vss}
T {route from the first cell} 580 7540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 7480 0 0 {name=CP6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 7450 0 0 {name=l285 lab=cml_n}
C {lab_pin.sym} 960 7510 0 0 {name=l286 lab=vss}
T {route from the first cell} 900 7540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 7480 0 0 {name=CP3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1280 7450 0 0 {name=l287 lab=d}
C {lab_pin.sym} 1280 7510 0 0 {name=l288 lab=vss}
T {from the last cell} 1220 7540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 7740 0 0 {name=CP4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 7710 0 0 {name=l289 lab=q}
C {lab_pin.sym} 0 7770 0 0 {name=l290 lab=vss}
T {to the output buffer} -60 7800 0 0 0.2 0.2 {}
