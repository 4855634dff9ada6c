v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1800 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1800 -1110 0 0 {name=p2 lab=vss}
C {ipin.sym} -1800 -1020 0 0 {name=p3 lab=ref}
C {ipin.sym} -1800 -930 0 0 {name=p4 lab=div}
C {ipin.sym} -1800 -840 0 0 {name=p5 lab=guard}
C {opin.sym} -1800 -750 0 0 {name=p6 lab=up}
C {opin.sym} -1800 -660 0 0 {name=p7 lab=upb}
C {opin.sym} -1800 -570 0 0 {name=p8 lab=dn}
C {opin.sym} -1800 -480 0 0 {name=p9 lab=dnb}
C {opin.sym} -1800 -390 0 0 {name=p10 lab=hold_fast}
T {Phase-frequency detector} -600 -1560 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -900 0 0 {name=xupd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 -900 0 0 {name=l11 sig_type=std_logic lab=up_d1}
C {lab_pin.sym} -40 -900 0 0 {name=l12 sig_type=std_logic lab=ref}
T {five minimum inverters give a set pulse of about 150 ps, enough to flip the latch} -60 -850 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 -900 0 0 {name=xupd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 400 -900 0 0 {name=l13 sig_type=std_logic lab=up_d2}
C {lab_pin.sym} 320 -900 0 0 {name=l14 sig_type=std_logic lab=up_d1}
T {set pulse delay} 300 -850 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 -900 0 0 {name=xupd3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 -900 0 0 {name=l15 sig_type=std_logic lab=up_d3}
C {lab_pin.sym} 680 -900 0 0 {name=l16 sig_type=std_logic lab=up_d2}
T {set pulse delay} 660 -850 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1080 -900 0 0 {name=xupd4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1120 -900 0 0 {name=l17 sig_type=std_logic lab=up_d4}
C {lab_pin.sym} 1040 -900 0 0 {name=l18 sig_type=std_logic lab=up_d3}
T {set pulse delay} 1020 -850 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1440 -900 0 0 {name=xupd5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1480 -900 0 0 {name=l19 sig_type=std_logic lab=up_d5}
C {lab_pin.sym} 1400 -900 0 0 {name=l20 sig_type=std_logic lab=up_d4}
T {set pulse delay} 1380 -850 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2100 -900 0 0 {name=xupset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2160 -900 0 0 {name=l21 sig_type=std_logic lab=up_setb}
C {lab_pin.sym} 2040 -940 0 0 {name=l22 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2040 -900 0 0 {name=l23 sig_type=std_logic lab=up_d5}
C {lab_pin.sym} 2040 -860 0 0 {name=l24 sig_type=std_logic lab=rstb}
T {set pulse at the rising edge, blocked while reset is low} 2040 -850 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2700 -900 0 0 {name=xupq VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2760 -900 0 0 {name=l25 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 2640 -920 0 0 {name=l26 sig_type=std_logic lab=up_setb}
C {lab_pin.sym} 2640 -880 0 0 {name=l27 sig_type=std_logic lab=up_qb}
T {latch, set side, lightly loaded} 2640 -850 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3300 -900 0 0 {name=xupqb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3360 -900 0 0 {name=l28 sig_type=std_logic lab=up_qb}
C {lab_pin.sym} 3240 -920 0 0 {name=l29 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3240 -880 0 0 {name=l30 sig_type=std_logic lab=up_q}
T {latch, reset side} 3240 -850 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3900 -900 0 0 {name=xupbuf VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3940 -900 0 0 {name=l31 sig_type=std_logic lab=qup}
C {lab_pin.sym} 3860 -900 0 0 {name=l32 sig_type=std_logic lab=up_qb}
T {state for reset and watchdog} 3840 -850 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3900 -660 0 0 {name=xupout VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3960 -660 0 0 {name=l33 sig_type=std_logic lab=up_s}
C {lab_pin.sym} 3840 -680 0 0 {name=l34 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3840 -640 0 0 {name=l35 sig_type=std_logic lab=up_q}
T {output gate, both sides fall from the same rstb edge with q high} 3840 -610 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -300 0 0 {name=xdnd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 -300 0 0 {name=l36 sig_type=std_logic lab=dn_d1}
C {lab_pin.sym} -40 -300 0 0 {name=l37 sig_type=std_logic lab=div}
T {five minimum inverters give a set pulse of about 150 ps, enough to flip the latch} -60 -250 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 -300 0 0 {name=xdnd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 400 -300 0 0 {name=l38 sig_type=std_logic lab=dn_d2}
C {lab_pin.sym} 320 -300 0 0 {name=l39 sig_type=std_logic lab=dn_d1}
T {set pulse delay} 300 -250 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 -300 0 0 {name=xdnd3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 -300 0 0 {name=l40 sig_type=std_logic lab=dn_d3}
C {lab_pin.sym} 680 -300 0 0 {name=l41 sig_type=std_logic lab=dn_d2}
T {set pulse delay} 660 -250 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1080 -300 0 0 {name=xdnd4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1120 -300 0 0 {name=l42 sig_type=std_logic lab=dn_d4}
C {lab_pin.sym} 1040 -300 0 0 {name=l43 sig_type=std_logic lab=dn_d3}
T {set pulse delay} 1020 -250 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1440 -300 0 0 {name=xdnd5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1480 -300 0 0 {name=l44 sig_type=std_logic lab=dn_d5}
C {lab_pin.sym} 1400 -300 0 0 {name=l45 sig_type=std_logic lab=dn_d4}
T {set pulse delay} 1380 -250 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2100 -300 0 0 {name=xdnset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2160 -300 0 0 {name=l46 sig_type=std_logic lab=dn_setb}
C {lab_pin.sym} 2040 -340 0 0 {name=l47 sig_type=std_logic lab=div}
C {lab_pin.sym} 2040 -300 0 0 {name=l48 sig_type=std_logic lab=dn_d5}
C {lab_pin.sym} 2040 -260 0 0 {name=l49 sig_type=std_logic lab=rstb}
T {set pulse at the rising edge, blocked while reset is low} 2040 -250 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2700 -300 0 0 {name=xdnq VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2760 -300 0 0 {name=l50 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 2640 -320 0 0 {name=l51 sig_type=std_logic lab=dn_setb}
C {lab_pin.sym} 2640 -280 0 0 {name=l52 sig_type=std_logic lab=dn_qb}
T {latch, set side, lightly loaded} 2640 -250 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3300 -300 0 0 {name=xdnqb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3360 -300 0 0 {name=l53 sig_type=std_logic lab=dn_qb}
C {lab_pin.sym} 3240 -320 0 0 {name=l54 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3240 -280 0 0 {name=l55 sig_type=std_logic lab=dn_q}
T {latch, reset side} 3240 -250 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3900 -300 0 0 {name=xdnbuf VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3940 -300 0 0 {name=l56 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 3860 -300 0 0 {name=l57 sig_type=std_logic lab=dn_qb}
T {state for reset and watchdog} 3840 -250 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3900 -60 0 0 {name=xdnout VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3960 -60 0 0 {name=l58 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 3840 -80 0 0 {name=l59 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3840 -40 0 0 {name=l60 sig_type=std_logic lab=dn_q}
T {output gate, both sides fall from the same rstb edge with q high} 3840 -10 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 900 0 0 0 {name=xrst VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 0 0 0 {name=l61 sig_type=std_logic lab=rst0}
C {lab_pin.sym} 840 -20 0 0 {name=l62 sig_type=std_logic lab=qup}
C {lab_pin.sym} 840 20 0 0 {name=l63 sig_type=std_logic lab=qdn}
T {both outputs set, double drive for a sharp reset start} 840 50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1350 0 0 0 {name=xdly1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1390 0 0 0 {name=l64 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 1310 0 0 0 {name=l65 sig_type=std_logic lab=rst0}
T {reset waits until the later set pulse has ended, or that side falls early and the gain steps by a few ps at zero} 1290 50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1710 0 0 0 {name=xdly2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1750 0 0 0 {name=l66 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 1670 0 0 0 {name=l67 sig_type=std_logic lab=rst1}
T {reset delay} 1650 50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2070 0 0 0 {name=xdly3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2110 0 0 0 {name=l68 sig_type=std_logic lab=rst3}
C {lab_pin.sym} 2030 0 0 0 {name=l69 sig_type=std_logic lab=rst2}
T {reset delay} 2010 50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2430 0 0 0 {name=xdly4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2470 0 0 0 {name=l70 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2390 0 0 0 {name=l71 sig_type=std_logic lab=rst3}
T {drives rstb into six gate loads} 2370 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2790 300 0 0 {name=cw_rst model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2790 270 0 0 {name=l72 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2790 330 0 0 {name=l73 sig_type=std_logic lab=vss}
T {reset line across both latches} 2730 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=mtnup l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l74 sig_type=std_logic lab=up_s}
C {lab_pin.sym} 2980 300 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 330 0 0 {name=l76 sig_type=std_logic lab=upp}
C {lab_pin.sym} 3020 300 0 0 {name=l77 sig_type=std_logic lab=vss}
T {pass gate, matches the inverter delay of the other path} 2940 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=mtpup l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 630 0 0 {name=l78 sig_type=std_logic lab=up_s}
C {lab_pin.sym} 2980 600 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 570 0 0 {name=l80 sig_type=std_logic lab=upp}
C {lab_pin.sym} 3020 600 0 0 {name=l81 sig_type=std_logic lab=vdd}
T {pass gate, pMOS half} 2940 650 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3450 300 0 0 {name=xup2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3490 300 0 0 {name=l82 sig_type=std_logic lab=up}
C {lab_pin.sym} 3410 300 0 0 {name=l83 sig_type=std_logic lab=upp}
T {kit inv_1 into the pump's 2.2 um first stage and route, whose softer edge keeps the pump's gate width error alike at tt, slow and fast} 3390 350 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 900 0 0 {name=xup1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3040 900 0 0 {name=l84 sig_type=std_logic lab=upn}
C {lab_pin.sym} 2960 900 0 0 {name=l85 sig_type=std_logic lab=up_s}
T {first stage of the complement} 2940 950 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3450 900 0 0 {name=xup3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3490 900 0 0 {name=l86 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3410 900 0 0 {name=l87 sig_type=std_logic lab=upn}
T {same drive as the true output, inv_1} 3390 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4050 300 0 0 {name=cw_up model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 4050 270 0 0 {name=l88 sig_type=std_logic lab=up}
C {lab_pin.sym} 4050 330 0 0 {name=l89 sig_type=std_logic lab=vss}
T {route to the pump, about 40 um} 3990 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4050 900 0 0 {name=cw_upb model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 4050 870 0 0 {name=l90 sig_type=std_logic lab=upb}
C {lab_pin.sym} 4050 930 0 0 {name=l91 sig_type=std_logic lab=vss}
T {route to the pump, about 40 um} 3990 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1200 0 0 {name=mtndn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l92 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 2980 1200 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 1230 0 0 {name=l94 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 3020 1200 0 0 {name=l95 sig_type=std_logic lab=vss}
T {pass gate, matches the inverter delay of the other path} 2940 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1500 0 0 {name=mtpdn l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1530 0 0 {name=l96 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 2980 1500 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1470 0 0 {name=l98 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 3020 1500 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {pass gate, pMOS half} 2940 1550 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3450 1200 0 0 {name=xdn2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3490 1200 0 0 {name=l100 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3410 1200 0 0 {name=l101 sig_type=std_logic lab=dnp}
T {kit inv_1 into the pump's 2.2 um first stage and route, whose softer edge keeps the pump's gate width error alike at tt, slow and fast} 3390 1250 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 1800 0 0 {name=xdn1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3040 1800 0 0 {name=l102 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 2960 1800 0 0 {name=l103 sig_type=std_logic lab=dn_s}
T {first stage of the complement} 2940 1850 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3450 1800 0 0 {name=xdn3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3490 1800 0 0 {name=l104 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3410 1800 0 0 {name=l105 sig_type=std_logic lab=dnn}
T {same drive as the true output, inv_1} 3390 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4050 1200 0 0 {name=cw_dn model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 4050 1170 0 0 {name=l106 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4050 1230 0 0 {name=l107 sig_type=std_logic lab=vss}
T {route to the pump, about 40 um} 3990 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4050 1800 0 0 {name=cw_dnb model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 4050 1770 0 0 {name=l108 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 4050 1830 0 0 {name=l109 sig_type=std_logic lab=vss}
T {route to the pump, about 40 um} 3990 1850 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 900 0 0 {name=xact1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 900 0 0 {name=l110 sig_type=std_logic lab=idle}
C {lab_pin.sym} -60 880 0 0 {name=l111 sig_type=std_logic lab=qup}
C {lab_pin.sym} -60 920 0 0 {name=l112 sig_type=std_logic lab=qdn}
T {high while neither output is set} -60 950 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 450 900 0 0 {name=xact2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 490 900 0 0 {name=l113 sig_type=std_logic lab=active}
C {lab_pin.sym} 410 900 0 0 {name=l114 sig_type=std_logic lab=idle}
T {drives both timer switches} 390 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=mwrst l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l115 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1180 900 0 0 {name=l116 sig_type=std_logic lab=active}
C {lab_pin.sym} 1220 870 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {recharges the timing cap in about 0.1 ns once both outputs clear} 1140 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=mwrun l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l119 sig_type=std_logic lab=rdis}
C {lab_pin.sym} 1180 1800 0 0 {name=l120 sig_type=std_logic lab=active}
C {lab_pin.sym} 1220 1830 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l122 sig_type=std_logic lab=vss}
T {on-resistance small against the timing resistor} 1140 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1350 0 0 {name=rwd w=0.5e-6 l=18.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1320 0 0 {name=l123 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1800 1380 0 0 {name=l124 sig_type=std_logic lab=rdis}
T {timing resistor, sets the 1 ns watchdog with ctime} 1740 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2250 1350 0 0 {name=ctime model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 1320 0 0 {name=l125 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2250 1380 0 0 {name=l126 sig_type=std_logic lab=vss}
T {timing cap, large against the gate and junction load on ramp} 2190 1400 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2700 1500 0 0 {name=xlate VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2740 1500 0 0 {name=l127 sig_type=std_logic lab=late}
C {lab_pin.sym} 2660 1500 0 0 {name=l128 sig_type=std_logic lab=ramp}
T {threshold near half supply} 2640 1550 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3300 1500 0 0 {name=xhold VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3360 1500 0 0 {name=l129 sig_type=std_logic lab=hold_fast}
C {lab_pin.sym} 3240 1480 0 0 {name=l130 sig_type=std_logic lab=late}
C {lab_pin.sym} 3240 1520 0 0 {name=l131 sig_type=std_logic lab=guard}
T {guard low keeps hold_fast low} 3240 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4050 1500 0 0 {name=cw_hold model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 4050 1470 0 0 {name=l132 sig_type=std_logic lab=hold_fast}
C {lab_pin.sym} 4050 1530 0 0 {name=l133 sig_type=std_logic lab=vss}
T {route to the pump} 3990 1550 0 0 0.15 0.15 {}
