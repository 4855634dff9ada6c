v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=ref}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=div}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=guard}
C {opin.sym} -600 -250 0 0 {name=p6 lab=up}
C {opin.sym} -600 -220 0 0 {name=p7 lab=upb}
C {opin.sym} -600 -190 0 0 {name=p8 lab=dn}
C {opin.sym} -600 -160 0 0 {name=p9 lab=dnb}
C {opin.sym} -600 -130 0 0 {name=p10 lab=hold_fast}
T {Phase-frequency detector} -200 -520 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -300 0 0 {name=xupd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 -300 0 0 {name=l11 sig_type=std_logic lab=up_d1}
C {lab_pin.sym} -40 -300 0 0 {name=l12 sig_type=std_logic lab=ref}
T {five minimum inverters give a set pulse of about 150 ps, enough to flip the latch} 70 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 120 -300 0 0 {name=xupd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 -300 0 0 {name=l13 sig_type=std_logic lab=up_d2}
C {lab_pin.sym} 80 -300 0 0 {name=l14 sig_type=std_logic lab=up_d1}
T {set pulse delay} 190 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 -300 0 0 {name=xupd3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 -300 0 0 {name=l15 sig_type=std_logic lab=up_d3}
C {lab_pin.sym} 200 -300 0 0 {name=l16 sig_type=std_logic lab=up_d2}
T {set pulse delay} 310 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 -300 0 0 {name=xupd4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 400 -300 0 0 {name=l17 sig_type=std_logic lab=up_d4}
C {lab_pin.sym} 320 -300 0 0 {name=l18 sig_type=std_logic lab=up_d3}
T {set pulse delay} 430 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 480 -300 0 0 {name=xupd5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 520 -300 0 0 {name=l19 sig_type=std_logic lab=up_d5}
C {lab_pin.sym} 440 -300 0 0 {name=l20 sig_type=std_logic lab=up_d4}
T {set pulse delay} 550 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 -300 0 0 {name=xupset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 -300 0 0 {name=l21 sig_type=std_logic lab=up_setb}
C {lab_pin.sym} 340 -340 0 0 {name=l22 sig_type=std_logic lab=ref}
C {lab_pin.sym} 340 -300 0 0 {name=l23 sig_type=std_logic lab=up_d5}
C {lab_pin.sym} 340 -260 0 0 {name=l24 sig_type=std_logic lab=rstb}
T {set pulse at the rising edge, blocked while reset is low} 470 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 -300 0 0 {name=xupq VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 -300 0 0 {name=l25 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 540 -320 0 0 {name=l26 sig_type=std_logic lab=up_setb}
C {lab_pin.sym} 540 -280 0 0 {name=l27 sig_type=std_logic lab=up_qb}
T {latch, set side, lightly loaded} 670 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 -300 0 0 {name=xupqb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 -300 0 0 {name=l28 sig_type=std_logic lab=up_qb}
C {lab_pin.sym} 740 -320 0 0 {name=l29 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 740 -280 0 0 {name=l30 sig_type=std_logic lab=up_q}
T {latch, reset side} 870 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -300 0 0 {name=xupbuf VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 -300 0 0 {name=l31 sig_type=std_logic lab=qup}
C {lab_pin.sym} 960 -300 0 0 {name=l32 sig_type=std_logic lab=up_qb}
T {state for reset and watchdog} 1070 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 -220 0 0 {name=xupout VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 -220 0 0 {name=l33 sig_type=std_logic lab=up_s}
C {lab_pin.sym} 940 -240 0 0 {name=l34 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 940 -200 0 0 {name=l35 sig_type=std_logic lab=up_q}
T {output gate, both sides fall from the same rstb edge with q high} 1070 -230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -100 0 0 {name=xdnd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 -100 0 0 {name=l36 sig_type=std_logic lab=dn_d1}
C {lab_pin.sym} -40 -100 0 0 {name=l37 sig_type=std_logic lab=div}
T {five minimum inverters give a set pulse of about 150 ps, enough to flip the latch} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 120 -100 0 0 {name=xdnd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 -100 0 0 {name=l38 sig_type=std_logic lab=dn_d2}
C {lab_pin.sym} 80 -100 0 0 {name=l39 sig_type=std_logic lab=dn_d1}
T {set pulse delay} 190 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 -100 0 0 {name=xdnd3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 -100 0 0 {name=l40 sig_type=std_logic lab=dn_d3}
C {lab_pin.sym} 200 -100 0 0 {name=l41 sig_type=std_logic lab=dn_d2}
T {set pulse delay} 310 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 -100 0 0 {name=xdnd4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 400 -100 0 0 {name=l42 sig_type=std_logic lab=dn_d4}
C {lab_pin.sym} 320 -100 0 0 {name=l43 sig_type=std_logic lab=dn_d3}
T {set pulse delay} 430 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 480 -100 0 0 {name=xdnd5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 520 -100 0 0 {name=l44 sig_type=std_logic lab=dn_d5}
C {lab_pin.sym} 440 -100 0 0 {name=l45 sig_type=std_logic lab=dn_d4}
T {set pulse delay} 550 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 -100 0 0 {name=xdnset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 -100 0 0 {name=l46 sig_type=std_logic lab=dn_setb}
C {lab_pin.sym} 340 -140 0 0 {name=l47 sig_type=std_logic lab=div}
C {lab_pin.sym} 340 -100 0 0 {name=l48 sig_type=std_logic lab=dn_d5}
C {lab_pin.sym} 340 -60 0 0 {name=l49 sig_type=std_logic lab=rstb}
T {set pulse at the rising edge, blocked while reset is low} 470 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 -100 0 0 {name=xdnq VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 -100 0 0 {name=l50 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 540 -120 0 0 {name=l51 sig_type=std_logic lab=dn_setb}
C {lab_pin.sym} 540 -80 0 0 {name=l52 sig_type=std_logic lab=dn_qb}
T {latch, set side, lightly loaded} 670 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 -100 0 0 {name=xdnqb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 -100 0 0 {name=l53 sig_type=std_logic lab=dn_qb}
C {lab_pin.sym} 740 -120 0 0 {name=l54 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 740 -80 0 0 {name=l55 sig_type=std_logic lab=dn_q}
T {latch, reset side} 870 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -100 0 0 {name=xdnbuf VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 -100 0 0 {name=l56 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 960 -100 0 0 {name=l57 sig_type=std_logic lab=dn_qb}
T {state for reset and watchdog} 1070 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 -20 0 0 {name=xdnout VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 -20 0 0 {name=l58 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 940 -40 0 0 {name=l59 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 940 0 0 0 {name=l60 sig_type=std_logic lab=dn_q}
T {output gate, both sides fall from the same rstb edge with q high} 1070 -30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 300 0 0 0 {name=xrst VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 0 0 0 {name=l61 sig_type=std_logic lab=rst0}
C {lab_pin.sym} 240 -20 0 0 {name=l62 sig_type=std_logic lab=qup}
C {lab_pin.sym} 240 20 0 0 {name=l63 sig_type=std_logic lab=qdn}
T {both outputs set, double drive for a sharp reset start} 370 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 450 0 0 0 {name=xdly1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 490 0 0 0 {name=l64 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 410 0 0 0 {name=l65 sig_type=std_logic lab=rst0}
T {reset waits until the later set pulse has ended, or that side falls early and the gain steps by 4 ps at zero} 520 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 570 0 0 0 {name=xdly2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 0 0 0 {name=l66 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 530 0 0 0 {name=l67 sig_type=std_logic lab=rst1}
T {reset delay} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 690 0 0 0 {name=xdly3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 730 0 0 0 {name=l68 sig_type=std_logic lab=rst3}
C {lab_pin.sym} 650 0 0 0 {name=l69 sig_type=std_logic lab=rst2}
T {reset delay} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 810 0 0 0 {name=xdly4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 850 0 0 0 {name=l70 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 770 0 0 0 {name=l71 sig_type=std_logic lab=rst3}
T {drives rstb into six gate loads} 880 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 930 100 0 0 {name=cw_rst model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 930 70 0 0 {name=l72 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 930 130 0 0 {name=l73 sig_type=std_logic lab=vss}
T {reset line across both latches} 1000 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=mtnup l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l74 sig_type=std_logic lab=up_s}
C {lab_pin.sym} 980 100 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 130 0 0 {name=l76 sig_type=std_logic lab=upp}
C {lab_pin.sym} 1020 100 0 0 {name=l77 sig_type=std_logic lab=vss}
T {pass gate, matches the inverter delay of the other path} 1070 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=mtpup l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l78 sig_type=std_logic lab=up_s}
C {lab_pin.sym} 980 200 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 170 0 0 {name=l80 sig_type=std_logic lab=upp}
C {lab_pin.sym} 1020 200 0 0 {name=l81 sig_type=std_logic lab=vdd}
T {pass gate, pMOS half} 1070 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1150 100 0 0 {name=xup2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1190 100 0 0 {name=l82 sig_type=std_logic lab=up}
C {lab_pin.sym} 1110 100 0 0 {name=l83 sig_type=std_logic lab=upp}
T {drives about 4 um of pump switch gate plus route} 1220 90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 300 0 0 {name=xup1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 300 0 0 {name=l84 sig_type=std_logic lab=upn}
C {lab_pin.sym} 960 300 0 0 {name=l85 sig_type=std_logic lab=up_s}
T {first stage of the complement} 1070 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1150 300 0 0 {name=xup3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1190 300 0 0 {name=l86 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1110 300 0 0 {name=l87 sig_type=std_logic lab=upn}
T {same drive as the true output} 1220 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 100 0 0 {name=cw_up model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1350 70 0 0 {name=l88 sig_type=std_logic lab=up}
C {lab_pin.sym} 1350 130 0 0 {name=l89 sig_type=std_logic lab=vss}
T {route to the pump, about 40 um} 1420 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 300 0 0 {name=cw_upb model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1350 270 0 0 {name=l90 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1350 330 0 0 {name=l91 sig_type=std_logic lab=vss}
T {route to the pump, about 40 um} 1420 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=mtndn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l92 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 980 400 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 430 0 0 {name=l94 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 1020 400 0 0 {name=l95 sig_type=std_logic lab=vss}
T {pass gate, matches the inverter delay of the other path} 1070 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=mtpdn l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=l96 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 980 500 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 470 0 0 {name=l98 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 1020 500 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {pass gate, pMOS half} 1070 490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1150 400 0 0 {name=xdn2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1190 400 0 0 {name=l100 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1110 400 0 0 {name=l101 sig_type=std_logic lab=dnp}
T {drives about 4 um of pump switch gate plus route} 1220 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 600 0 0 {name=xdn1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 600 0 0 {name=l102 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 960 600 0 0 {name=l103 sig_type=std_logic lab=dn_s}
T {first stage of the complement} 1070 590 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1150 600 0 0 {name=xdn3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1190 600 0 0 {name=l104 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1110 600 0 0 {name=l105 sig_type=std_logic lab=dnn}
T {same drive as the true output} 1220 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 400 0 0 {name=cw_dn model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1350 370 0 0 {name=l106 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1350 430 0 0 {name=l107 sig_type=std_logic lab=vss}
T {route to the pump, about 40 um} 1420 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 600 0 0 {name=cw_dnb model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1350 570 0 0 {name=l108 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1350 630 0 0 {name=l109 sig_type=std_logic lab=vss}
T {route to the pump, about 40 um} 1420 590 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 300 0 0 {name=xact1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 300 0 0 {name=l110 sig_type=std_logic lab=idle}
C {lab_pin.sym} -60 280 0 0 {name=l111 sig_type=std_logic lab=qup}
C {lab_pin.sym} -60 320 0 0 {name=l112 sig_type=std_logic lab=qdn}
T {high while neither output is set} 70 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 150 300 0 0 {name=xact2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 190 300 0 0 {name=l113 sig_type=std_logic lab=active}
C {lab_pin.sym} 110 300 0 0 {name=l114 sig_type=std_logic lab=idle}
T {x} 220 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=mwrst l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l115 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 380 300 0 0 {name=l116 sig_type=std_logic lab=active}
C {lab_pin.sym} 420 270 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {recharges the timing cap in about 0.1 ns once both outputs clear} 470 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=mwrun l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l119 sig_type=std_logic lab=rdis}
C {lab_pin.sym} 380 600 0 0 {name=l120 sig_type=std_logic lab=active}
C {lab_pin.sym} 420 630 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l122 sig_type=std_logic lab=vss}
T {on-resistance small against the timing resistor} 470 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 450 0 0 {name=rwd w=0.5e-6 l=18.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 420 0 0 {name=l123 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 600 480 0 0 {name=l124 sig_type=std_logic lab=rdis}
T {timing resistor, sets the 1 ns watchdog with ctime} 670 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 450 0 0 {name=ctime model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 420 0 0 {name=l125 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 750 480 0 0 {name=l126 sig_type=std_logic lab=vss}
T {timing cap, large against the gate and junction load on ramp} 820 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 500 0 0 {name=xlate VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 500 0 0 {name=l127 sig_type=std_logic lab=late}
C {lab_pin.sym} 860 500 0 0 {name=l128 sig_type=std_logic lab=ramp}
T {threshold near half supply} 970 490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1100 500 0 0 {name=xhold VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 500 0 0 {name=l129 sig_type=std_logic lab=hold_fast}
C {lab_pin.sym} 1040 480 0 0 {name=l130 sig_type=std_logic lab=late}
C {lab_pin.sym} 1040 520 0 0 {name=l131 sig_type=std_logic lab=guard}
T {guard low keeps hold_fast low} 1170 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 500 0 0 {name=cw_hold model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1350 470 0 0 {name=l132 sig_type=std_logic lab=hold_fast}
C {lab_pin.sym} 1350 530 0 0 {name=l133 sig_type=std_logic lab=vss}
T {route to the pump} 1420 490 0 0 0.2 0.2 {}
