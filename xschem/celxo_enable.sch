v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {run follows en up at once and down about 15 ns later, so the clock gate's latch
sees a low phase of clk_raw before the squarer parks (more than 1.5 periods at every corner)} -40 -160 0 0 0.25 0.25 {}
T {input inverter} -20 -60 0 0 0.2 0.2 {}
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
T {rc delay: 20 kohm rppd (small tempco) into 1.1 pf, 0.69 rc near 15 ns} 180 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RD w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l9 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 200 30 0 1 {name=l10 sig_type=std_logic lab=slow}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CD model=cap_cmim w=26.9e-6 l=26.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l11 sig_type=std_logic lab=slow}
C {lab_pin.sym} 300 30 0 1 {name=l12 sig_type=std_logic lab=vss}
T {sense inverter} 380 -60 0 0 0.2 0.2 {}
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
T {nor of en and the held copy} 580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MN1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 30 0 1 {name=l23 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MN2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l25 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 580 150 0 0 {name=l26 sig_type=std_logic lab=held}
C {lab_pin.sym} 620 180 0 1 {name=l27 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 620 150 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 780 0 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MN2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l33 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 780 150 0 0 {name=l34 sig_type=std_logic lab=held}
C {lab_pin.sym} 820 180 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l36 sig_type=std_logic lab=vss}
T {output inverter, drives the enables of every block (about 60 ff)} 980 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MI3P l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l38 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 1020 30 0 1 {name=l39 sig_type=std_logic lab=run}
C {lab_pin.sym} 1020 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MI3N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l41 sig_type=std_logic lab=run}
C {lab_pin.sym} 980 150 0 0 {name=l42 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 1020 180 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l44 sig_type=std_logic lab=vss}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=en}
C {opin.sym} -300 20 0 0 {name=p4 lab=run}
