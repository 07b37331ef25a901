v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp_held rises with amp_ok and falls once amp_ok has stayed low for more than two periods
of clk_raw (22 to 42 ns), so a running clock has taken ready low before it clears the logic} -40 -200 0 0 0.25 0.25 {}
T {input inverter, charges the rc} -20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=amp_ok}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=amp_ok}
C {lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=vss}
T {narrow, leaks while disabled} 40 195 0 0 0.2 0.2 {}
T {rc delay: rppd (small tempco) into cap_cmim} 180 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RD w=0.5e-6 l=62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l9 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 200 30 0 1 {name=l10 sig_type=std_logic lab=slow}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CD model=cap_cmim w=26.9e-6 l=26.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l11 sig_type=std_logic lab=slow}
C {lab_pin.sym} 300 30 0 1 {name=l12 sig_type=std_logic lab=vss}
T {stacked pair empties CD within a few ns while amp_ok is high,
so every high moment restarts the whole hold; the stack leaks little} 180 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l13 sig_type=std_logic lab=slow}
C {lab_pin.sym} 180 150 0 0 {name=l14 sig_type=std_logic lab=amp_ok}
C {lab_pin.sym} 220 180 0 1 {name=l15 sig_type=std_logic lab=reset_mid}
C {lab_pin.sym} 220 150 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l17 sig_type=std_logic lab=reset_mid}
C {lab_pin.sym} 180 300 0 0 {name=l18 sig_type=std_logic lab=amp_ok}
C {lab_pin.sym} 220 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {sense inverter, trip near half supply} 380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MI2P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=slow}
C {lab_pin.sym} 420 30 0 1 {name=l23 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 420 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {long, as a 0.13 um pmos leaks ten times more at ff_hot} 440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l25 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 380 150 0 0 {name=l26 sig_type=std_logic lab=slow}
C {lab_pin.sym} 420 180 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l28 sig_type=std_logic lab=vss}
T {nor of amp_ok and the delayed copy} 580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l30 sig_type=std_logic lab=amp_ok}
C {lab_pin.sym} 620 30 0 1 {name=l31 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 620 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l33 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 580 150 0 0 {name=l34 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 620 180 0 1 {name=l35 sig_type=std_logic lab=held_b}
C {lab_pin.sym} 620 150 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l37 sig_type=std_logic lab=held_b}
C {lab_pin.sym} 780 0 0 0 {name=l38 sig_type=std_logic lab=amp_ok}
C {lab_pin.sym} 820 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MN2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l41 sig_type=std_logic lab=held_b}
C {lab_pin.sym} 780 150 0 0 {name=l42 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 820 180 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l44 sig_type=std_logic lab=vss}
T {output inverter, drives the logic's clear gate and its wire (about 25 ff)} 980 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MI3P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l46 sig_type=std_logic lab=held_b}
C {lab_pin.sym} 1020 30 0 1 {name=l47 sig_type=std_logic lab=amp_held}
C {lab_pin.sym} 1020 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {long, off while disabled} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MI3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l49 sig_type=std_logic lab=amp_held}
C {lab_pin.sym} 980 150 0 0 {name=l50 sig_type=std_logic lab=held_b}
C {lab_pin.sym} 1020 180 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l52 sig_type=std_logic lab=vss}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=amp_ok}
C {opin.sym} -300 20 0 0 {name=p4 lab=amp_held}
