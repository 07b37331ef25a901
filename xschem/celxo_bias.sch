v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {opin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {opin.sym} -400 160 0 0 {name=p5 lab=wake}
C {opin.sym} -400 200 0 0 {name=p7 lab=ibias_pk}
C {opin.sym} -400 240 0 0 {name=p8 lab=ibias_cmp}
T {pmos constant-gm loop} 0 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPREF l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {one unit of mp, same finger and density} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPDEG l=0.3u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l5 sig_type=std_logic lab=deg}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 -30 0 1 {name=l7 sig_type=std_logic lab=src}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {four units, k = 4} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MNDEGSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=deg}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=ng}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {blocks mpref leakage into mnoff when off} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RSRC w=1e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 30 0 0 {name=l14 sig_type=std_logic lab=src}
T {sets 19 uA at tt, unit gm tracks 1/r} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MNDIO l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1260 0 0 0 {name=l16 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1300 30 0 1 {name=l17 sig_type=std_logic lab=dios}
C {lab_pin.sym} 1300 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {nmos mirror 1:1, long against dibl} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNMIR l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1580 0 0 0 {name=l20 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1620 30 0 1 {name=l21 sig_type=std_logic lab=mirs}
C {lab_pin.sym} 1620 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {feeds mpref} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MNDIOSW l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l191 sig_type=std_logic lab=dios}
C {lab_pin.sym} 1900 0 0 0 {name=l192 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1940 30 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l194 sig_type=std_logic lab=vss}
T {matches mnmirsw} 1880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MNMIRSW l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l195 sig_type=std_logic lab=mirs}
C {lab_pin.sym} 2220 0 0 0 {name=l196 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 2260 30 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l198 sig_type=std_logic lab=vss}
T {stacks mnmir leakage when off. in the source, because pg is too low for a pmos switch at ss_cold} 2200 50 0 0 0.2 0.2 {}
T {vbn output} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPVBN l=0.3u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 300 0 0 {name=l24 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {2.5 units, 50 uA at tt} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=MNVBN l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 300 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 330 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 300 0 1 {name=l30 sig_type=std_logic lab=vss}
T {vbn diode, one unit of mn} 280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 300 0 0 {name=MPBST l=0.3u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 330 0 1 {name=l31 sig_type=std_logic lab=bst_p}
C {lab_pin.sym} 620 300 0 0 {name=l32 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 270 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 300 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {boost, twice mpvbn} 600 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 300 0 0 {name=MPBSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 330 0 1 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 940 300 0 0 {name=l36 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 980 270 0 1 {name=l37 sig_type=std_logic lab=bst_p}
C {lab_pin.sym} 980 300 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {boost switch} 920 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 300 0 0 {name=MNBST l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l39 sig_type=std_logic lab=bst_n}
C {lab_pin.sym} 1260 300 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 330 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 300 0 1 {name=l42 sig_type=std_logic lab=vss}
T {two units, same density as mnvbn} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNBSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l43 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 300 0 0 {name=l44 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1620 330 0 1 {name=l45 sig_type=std_logic lab=bst_n}
C {lab_pin.sym} 1620 300 0 1 {name=l46 sig_type=std_logic lab=vss}
T {boost switch} 1560 350 0 0 0.2 0.2 {}
T {bias outputs} 0 470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPPK l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=ibias_pk}
C {lab_pin.sym} -20 600 0 0 {name=l52 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 570 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {10 uA} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=MPCMP l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l55 sig_type=std_logic lab=ibias_cmp}
C {lab_pin.sym} 300 600 0 0 {name=l56 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 570 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 600 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {10 uA} 280 650 0 0 0.2 0.2 {}
T {power-down} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l59 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 900 0 0 {name=l60 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 20 870 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {pmos gates to vdd when off} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 900 0 0 {name=MNOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 870 0 1 {name=l63 sig_type=std_logic lab=ng}
C {lab_pin.sym} 300 900 0 0 {name=l64 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 340 930 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 900 0 1 {name=l66 sig_type=std_logic lab=vss}
T {nmos gates to vss when off} 280 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 900 0 0 {name=MNOFFV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 870 0 1 {name=l67 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 900 0 0 {name=l68 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 660 930 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 900 0 1 {name=l70 sig_type=std_logic lab=vss}
T {vbn low when off} 600 950 0 0 0.2 0.2 {}
T {start-up} 0 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPSTR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l71 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 1200 0 0 {name=l72 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 20 1170 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {reset while en is low} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=MPSTH l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1230 0 1 {name=l75 sig_type=std_logic lab=st}
C {lab_pin.sym} 300 1200 0 0 {name=l76 sig_type=std_logic lab=st_b}
C {lab_pin.sym} 340 1170 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1200 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {weak hold, latched off} 280 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MNSTS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l79 sig_type=std_logic lab=st}
C {lab_pin.sym} 620 1200 0 0 {name=l80 sig_type=std_logic lab=ng}
C {lab_pin.sym} 660 1230 0 1 {name=l81 sig_type=std_logic lab=sts}
C {lab_pin.sym} 660 1200 0 1 {name=l82 sig_type=std_logic lab=vss}
T {a quarter of mndio, trips below iref / 4} 600 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MNSTSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l83 sig_type=std_logic lab=sts}
C {lab_pin.sym} 940 1200 0 0 {name=l84 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 980 1230 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1200 0 1 {name=l86 sig_type=std_logic lab=vss}
T {stacks the leakage of mnsts when off} 920 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=MPSTI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1230 0 1 {name=l87 sig_type=std_logic lab=st_b}
C {lab_pin.sym} 1260 1200 0 0 {name=l88 sig_type=std_logic lab=st}
C {lab_pin.sym} 1300 1170 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1200 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {minimum inverter} 1240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNSTI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l91 sig_type=std_logic lab=st_b}
C {lab_pin.sym} 1580 1200 0 0 {name=l92 sig_type=std_logic lab=st}
C {lab_pin.sym} 1620 1230 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1200 0 0 {name=MNKICK l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 1 {name=l95 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1900 1200 0 0 {name=l96 sig_type=std_logic lab=st}
C {lab_pin.sym} 1940 1230 0 1 {name=l97 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1940 1200 0 1 {name=l98 sig_type=std_logic lab=vss}
T {long, limits the kick to tens of ua} 1880 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1200 0 0 {name=MNKEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1170 0 1 {name=l99 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2220 1200 0 0 {name=l100 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 2260 1230 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1200 0 1 {name=l102 sig_type=std_logic lab=vss}
T {no kick while en is low} 2200 1250 0 0 0.2 0.2 {}
T {enable buffer} 0 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l103 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 1500 0 0 {name=l104 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1470 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {minimum inverter} -40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1500 0 0 {name=MNEN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1470 0 1 {name=l107 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 300 1500 0 0 {name=l108 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 1530 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1500 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1500 0 0 {name=MPEN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 1 {name=l111 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 620 1500 0 0 {name=l112 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 660 1470 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1500 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {drives rdly, rbst and switches} 600 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1500 0 0 {name=MNEN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1470 0 1 {name=l115 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 940 1500 0 0 {name=l116 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 980 1530 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1500 0 1 {name=l118 sig_type=std_logic lab=vss}
T {wake one-shot} 0 1670 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RDLY w=0.5e-6 l=110e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l119 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 0 1830 0 0 {name=l120 sig_type=std_logic lab=dly}
T {rppd for its small tempco} -40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1800 0 0 {name=CDLY model=cap_cmim w=29.6e-6 l=29.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l121 sig_type=std_logic lab=dly}
C {lab_pin.sym} 320 1830 0 0 {name=l122 sig_type=std_logic lab=vss}
T {about 1.3 pf, rc near 75 ns: the wake outlasts vbn settling with slow transistors and fast passives} 280 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1800 0 0 {name=MPDLY l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1830 0 1 {name=l123 sig_type=std_logic lab=dly_b}
C {lab_pin.sym} 620 1800 0 0 {name=l124 sig_type=std_logic lab=dly}
C {lab_pin.sym} 660 1770 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1800 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {trips near vdd / 2} 600 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=MNDLY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1770 0 1 {name=l127 sig_type=std_logic lab=dly_b}
C {lab_pin.sym} 940 1800 0 0 {name=l128 sig_type=std_logic lab=dly}
C {lab_pin.sym} 980 1830 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1800 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1800 0 0 {name=MPNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1830 0 1 {name=l131 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 1260 1800 0 0 {name=l132 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1300 1770 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1800 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {nand of en and not dly} 1240 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MPNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 1 {name=l135 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 1580 1800 0 0 {name=l136 sig_type=std_logic lab=dly_b}
C {lab_pin.sym} 1620 1770 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1800 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1800 0 0 {name=MNNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1770 0 1 {name=l139 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 1900 1800 0 0 {name=l140 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1940 1830 0 1 {name=l141 sig_type=std_logic lab=nand}
C {lab_pin.sym} 1940 1800 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1800 0 0 {name=MNNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1770 0 1 {name=l143 sig_type=std_logic lab=nand}
C {lab_pin.sym} 2220 1800 0 0 {name=l144 sig_type=std_logic lab=dly_b}
C {lab_pin.sym} 2260 1830 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1800 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1800 0 0 {name=MPWK l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1830 0 1 {name=l147 sig_type=std_logic lab=wake}
C {lab_pin.sym} 2540 1800 0 0 {name=l148 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 2580 1770 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 1800 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {drives 50 fF} 2520 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1800 0 0 {name=MNWK l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1770 0 1 {name=l151 sig_type=std_logic lab=wake}
C {lab_pin.sym} 2860 1800 0 0 {name=l152 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 2900 1830 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 1800 0 1 {name=l154 sig_type=std_logic lab=vss}
T {drives 50 fF} 2840 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1800 0 0 {name=MNDLYRST l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1770 0 1 {name=l199 sig_type=std_logic lab=dly}
C {lab_pin.sym} 3180 1800 0 0 {name=l200 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 3220 1830 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1800 0 1 {name=l202 sig_type=std_logic lab=vss}
T {re-arm: empties cdly while en is low, so a short disable still gives a full wake} 3160 1850 0 0 0.2 0.2 {}
T {boost pulse} 0 1970 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RBST w=0.5e-6 l=110e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 0 {name=l155 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 0 2130 0 0 {name=l156 sig_type=std_logic lab=bdly}
T {same resistor as rdly} -40 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 2100 0 0 {name=CBST model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l157 sig_type=std_logic lab=bdly}
C {lab_pin.sym} 320 2130 0 0 {name=l158 sig_type=std_logic lab=vss}
T {a third of cdly, boost ends mid-wake} 280 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2100 0 0 {name=MPBDLY l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2130 0 1 {name=l159 sig_type=std_logic lab=bdly_b}
C {lab_pin.sym} 620 2100 0 0 {name=l160 sig_type=std_logic lab=bdly}
C {lab_pin.sym} 660 2070 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2100 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {trips near vdd / 2} 600 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2100 0 0 {name=MNBDLY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2070 0 1 {name=l163 sig_type=std_logic lab=bdly_b}
C {lab_pin.sym} 940 2100 0 0 {name=l164 sig_type=std_logic lab=bdly}
C {lab_pin.sym} 980 2130 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2100 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2100 0 0 {name=MPBA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2130 0 1 {name=l167 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1260 2100 0 0 {name=l168 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1300 2070 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2100 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {nand of en and not bdly} 1240 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=MPBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 1 {name=l171 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1580 2100 0 0 {name=l172 sig_type=std_logic lab=bdly_b}
C {lab_pin.sym} 1620 2070 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 2100 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2100 0 0 {name=MNBA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2070 0 1 {name=l175 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1900 2100 0 0 {name=l176 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1940 2130 0 1 {name=l177 sig_type=std_logic lab=bnand}
C {lab_pin.sym} 1940 2100 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2100 0 0 {name=MNBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2070 0 1 {name=l179 sig_type=std_logic lab=bnand}
C {lab_pin.sym} 2220 2100 0 0 {name=l180 sig_type=std_logic lab=bdly_b}
C {lab_pin.sym} 2260 2130 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 2100 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 2100 0 0 {name=MPBO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 2130 0 1 {name=l183 sig_type=std_logic lab=boost}
C {lab_pin.sym} 2540 2100 0 0 {name=l184 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 2580 2070 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 2100 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {minimum inverter} 2520 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 2100 0 0 {name=MNBO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 2070 0 1 {name=l187 sig_type=std_logic lab=boost}
C {lab_pin.sym} 2860 2100 0 0 {name=l188 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 2900 2130 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 2100 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2100 0 0 {name=MNBDLYRST l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2070 0 1 {name=l203 sig_type=std_logic lab=bdly}
C {lab_pin.sym} 3180 2100 0 0 {name=l204 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 3220 2130 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 2100 0 1 {name=l206 sig_type=std_logic lab=vss}
T {re-arm of cbst} 3160 2150 0 0 0.2 0.2 {}
