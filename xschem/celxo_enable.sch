v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {run follows en up at once and down about 15 ns later, so the clock gate's latch
sees a low phase of clk_raw before the squarer parks (more than 1.5 periods at every corner)} -40 -200 0 0 0 0.25 0.25 {}
T {input inverter} -20 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=vss}
T {rc delay: 20 kohm rppd (small tempco) into 1.1 pf, 0.69 rc near 15 ns;
cd returns to vdd, so slow starts high and held low at power-up} 180 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RD w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l9 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 200 30 0 1 {name=l10 sig_type=std_logic lab=slow}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CD model=cap_cmim w=26.9e-6 l=26.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l11 sig_type=std_logic lab=slow}
C {lab_pin.sym} 300 30 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {sense inverter} 380 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=slow}
C {lab_pin.sym} 420 30 0 1 {name=l15 sig_type=std_logic lab=held}
C {lab_pin.sym} 420 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l17 sig_type=std_logic lab=held}
C {lab_pin.sym} 380 150 0 0 {name=l18 sig_type=std_logic lab=slow}
C {lab_pin.sym} 420 180 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l20 sig_type=std_logic lab=vss}
T {run_b = not((en or held) and supply_good and (run or rested)):
run latches low until the rest timer has run out} 580 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MG1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 30 0 1 {name=l23 sig_type=std_logic lab=gate_p1}
C {lab_pin.sym} 620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MG2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l25 sig_type=std_logic lab=gate_p1}
C {lab_pin.sym} 580 150 0 0 {name=l26 sig_type=std_logic lab=held}
C {lab_pin.sym} 620 180 0 1 {name=l27 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 620 150 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MG3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l30 sig_type=std_logic lab=supply_good}
C {lab_pin.sym} 820 30 0 1 {name=l31 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 820 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MG4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l34 sig_type=std_logic lab=run}
C {lab_pin.sym} 1020 30 0 1 {name=l35 sig_type=std_logic lab=gate_p4}
C {lab_pin.sym} 1020 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MG5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l37 sig_type=std_logic lab=gate_p4}
C {lab_pin.sym} 980 150 0 0 {name=l38 sig_type=std_logic lab=rested}
C {lab_pin.sym} 1020 180 0 1 {name=l39 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 1020 150 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=MG1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l41 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 580 350 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 380 0 1 {name=l43 sig_type=std_logic lab=gate_n1}
C {lab_pin.sym} 620 350 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=MG2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l45 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 780 350 0 0 {name=l46 sig_type=std_logic lab=held}
C {lab_pin.sym} 820 380 0 1 {name=l47 sig_type=std_logic lab=gate_n1}
C {lab_pin.sym} 820 350 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MG3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l49 sig_type=std_logic lab=gate_n1}
C {lab_pin.sym} 580 500 0 0 {name=l50 sig_type=std_logic lab=supply_good}
C {lab_pin.sym} 620 530 0 1 {name=l51 sig_type=std_logic lab=gate_n2}
C {lab_pin.sym} 620 500 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 650 0 0 {name=MG4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 620 0 1 {name=l53 sig_type=std_logic lab=gate_n2}
C {lab_pin.sym} 580 650 0 0 {name=l54 sig_type=std_logic lab=run}
C {lab_pin.sym} 620 680 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 650 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 650 0 0 {name=MG5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 620 0 1 {name=l57 sig_type=std_logic lab=gate_n2}
C {lab_pin.sym} 780 650 0 0 {name=l58 sig_type=std_logic lab=rested}
C {lab_pin.sym} 820 680 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 650 0 1 {name=l60 sig_type=std_logic lab=vss}
T {output inverter, drives the enables of every block (about 60 ff)} 1180 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MI3P l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l62 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 1220 30 0 1 {name=l63 sig_type=std_logic lab=run}
C {lab_pin.sym} 1220 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MI3N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l65 sig_type=std_logic lab=run}
C {lab_pin.sym} 1180 150 0 0 {name=l66 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 1220 180 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=l68 sig_type=std_logic lab=vss}
T {rest timer: a 0.5 by 2 um pmos charges 0.07 pf, 9 ns at ss_cold,
about twice the time the bias one-shot and the core gate need to reach power-down} 1380 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MTP l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l70 sig_type=std_logic lab=run}
C {lab_pin.sym} 1420 30 0 1 {name=l71 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1420 0 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l73 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1380 150 0 0 {name=l74 sig_type=std_logic lab=run}
C {lab_pin.sym} 1420 180 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 150 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CT model=cap_cmim w=6.7e-6 l=6.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l77 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1500 30 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MR1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l80 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1620 30 0 1 {name=l81 sig_type=std_logic lab=rest_b}
C {lab_pin.sym} 1620 0 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MR1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l83 sig_type=std_logic lab=rest_b}
C {lab_pin.sym} 1580 150 0 0 {name=l84 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1620 180 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 150 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MR2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l88 sig_type=std_logic lab=rest_b}
C {lab_pin.sym} 1820 30 0 1 {name=l89 sig_type=std_logic lab=rested}
C {lab_pin.sym} 1820 0 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MR2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l91 sig_type=std_logic lab=rested}
C {lab_pin.sym} 1780 150 0 0 {name=l92 sig_type=std_logic lab=rest_b}
C {lab_pin.sym} 1820 180 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 150 0 1 {name=l94 sig_type=std_logic lab=vss}
T {supply detector, off while en is low: trips near vsg(MPA) + 1.09 vgs(MNS), 1.0 v at ss_cold
and 0.57 v at ff_hot; rppd string, because the corners of rhigh move the trip past 1.08 v} -40 840 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPA l=2u w=16.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l96 sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 20 930 0 1 {name=l97 sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 20 900 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=RT w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 1 {name=l99 sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 200 930 0 1 {name=l100 sig_type=std_logic lab=sense_tap}
C {sg13g2_pr/rppd.sym} 200 1050 0 0 {name=RA w=0.5e-6 l=224e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1020 0 1 {name=l101 sig_type=std_logic lab=sense_tap}
C {lab_pin.sym} 200 1080 0 1 {name=l102 sig_type=std_logic lab=sense_foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1250 0 0 {name=MAS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1220 0 1 {name=l103 sig_type=std_logic lab=sense_foot}
C {lab_pin.sym} 180 1250 0 0 {name=l104 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 1280 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1250 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1150 0 0 {name=MPU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1150 0 0 {name=l108 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1180 0 1 {name=l109 sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 20 1150 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=MCL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1220 0 1 {name=l111 sig_type=std_logic lab=low_supply}
C {lab_pin.sym} 380 1250 0 0 {name=l112 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 420 1280 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1250 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPL l=2u w=16.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l116 sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 420 930 0 1 {name=l117 sig_type=std_logic lab=low_supply}
C {lab_pin.sym} 420 900 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {small gate: at vdd while en is low} 380 1020 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MNS l=1.3u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l119 sig_type=std_logic lab=low_supply}
C {lab_pin.sym} 380 1100 0 0 {name=l120 sig_type=std_logic lab=sense_tap}
C {lab_pin.sym} 420 1130 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1100 0 1 {name=l122 sig_type=std_logic lab=vss}
T {hysteresis: 15% more sense device while the supply is in range, 25 to 60 mv} 580 1020 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MNH l=1.3u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l123 sig_type=std_logic lab=low_supply}
C {lab_pin.sym} 580 1100 0 0 {name=l124 sig_type=std_logic lab=sense_tap}
C {lab_pin.sym} 620 1130 0 1 {name=l125 sig_type=std_logic lab=hyst}
C {lab_pin.sym} 620 1100 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=MHS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l127 sig_type=std_logic lab=hyst}
C {lab_pin.sym} 580 1250 0 0 {name=l128 sig_type=std_logic lab=supply_ok}
C {lab_pin.sym} 620 1280 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1250 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MQP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=l132 sig_type=std_logic lab=low_supply}
C {lab_pin.sym} 820 930 0 1 {name=l133 sig_type=std_logic lab=supply_ok}
C {lab_pin.sym} 820 900 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1050 0 0 {name=MQN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1020 0 1 {name=l135 sig_type=std_logic lab=supply_ok}
C {lab_pin.sym} 780 1050 0 0 {name=l136 sig_type=std_logic lab=low_supply}
C {lab_pin.sym} 820 1080 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1050 0 1 {name=l138 sig_type=std_logic lab=vss}
T {release delay, about 50 ns at ss_cold, only after the supply comes into range:
while en is low low_supply is held low, so a later en rises with no delay} 980 840 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 900 0 0 {name=l140 sig_type=std_logic lab=supply_ok}
C {lab_pin.sym} 1020 930 0 1 {name=l141 sig_type=std_logic lab=pending}
C {lab_pin.sym} 1020 900 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1050 0 0 {name=MDN l=9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 1 {name=l143 sig_type=std_logic lab=pending}
C {lab_pin.sym} 980 1050 0 0 {name=l144 sig_type=std_logic lab=supply_ok}
C {lab_pin.sym} 1020 1080 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1050 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 900 0 0 {name=CDL model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 870 0 1 {name=l147 sig_type=std_logic lab=pending}
C {lab_pin.sym} 1100 930 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MS1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l150 sig_type=std_logic lab=pending}
C {lab_pin.sym} 1220 930 0 1 {name=l151 sig_type=std_logic lab=supply_good}
C {lab_pin.sym} 1220 900 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1050 0 0 {name=MS1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 1 {name=l153 sig_type=std_logic lab=supply_good}
C {lab_pin.sym} 1180 1050 0 0 {name=l154 sig_type=std_logic lab=pending}
C {lab_pin.sym} 1220 1080 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1050 0 1 {name=l156 sig_type=std_logic lab=vss}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=en}
C {opin.sym} -300 20 0 0 {name=p4 lab=run}
