v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=xin}
C {opin.sym} -400 -240 0 0 {name=p6 lab=clk_raw}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 -370 0 1 {name=l2 sig_type=std_logic lab=xin}
T {about 0.3 pf, bottom plate on xin so its parasitic adds to the 8 pf pin} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=R1 w=0.5e-6 l=14e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 -170 0 1 {name=l4 sig_type=std_logic lab=b}
T {about 40k, low enough that the bias of a settles in about 12 cycles} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.3u w=12.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 0 0 1 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {sets the trip point that centers the duty at clk_out, 0.3u long for matching} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M2 l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 150 0 1 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 180 0 1 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 150 0 1 {name=l12 sig_type=std_logic lab=vss}
T {first stage, sharp edges at ss cold} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 300 0 1 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {enable switch, wide so it adds little to the pull-down} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 0 0 1 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {parks b high while en is low} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l21 sig_type=std_logic lab=c}
C {lab_pin.sym} 580 0 0 1 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {small load on b} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l25 sig_type=std_logic lab=c}
C {lab_pin.sym} 580 150 0 1 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 180 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l28 sig_type=std_logic lab=vss}
T {small load on b} 660 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M7 l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l29 sig_type=std_logic lab=d}
C {lab_pin.sym} 880 0 0 1 {name=l30 sig_type=std_logic lab=c}
C {lab_pin.sym} 920 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {one sixteenth of the buf_8 output pmos} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=M8 l=0.13u w=0.37u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l33 sig_type=std_logic lab=d}
C {lab_pin.sym} 880 150 0 1 {name=l34 sig_type=std_logic lab=c}
C {lab_pin.sym} 920 180 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 150 0 1 {name=l36 sig_type=std_logic lab=vss}
T {one sixteenth of the buf_8 output nmos} 960 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=C2 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l37 sig_type=std_logic lab=d}
C {lab_pin.sym} 1000 330 0 1 {name=l38 sig_type=std_logic lab=vss}
T {about 65 ff, sets the skew that offsets the buf_8 at the slow corners} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M9 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l39 sig_type=std_logic lab=clk_raw}
C {lab_pin.sym} 1180 0 0 1 {name=l40 sig_type=std_logic lab=d}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {trip near vdd/2 for the slow edges of d} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l43 sig_type=std_logic lab=clk_raw}
C {lab_pin.sym} 1180 150 0 1 {name=l44 sig_type=std_logic lab=d}
C {lab_pin.sym} 1220 180 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=l46 sig_type=std_logic lab=vss}
T {drives the clock gate and two flip-flops} 1260 130 0 0 0.2 0.2 {}
T {m7 and m8 copy the buf_8 output stage at one sixteenth. their slow rising edge stretches the high phase of clk_raw} -400 -560 0 0 0.2 0.2 {}
T {by about the rise-fall skew of that buffer, so clk_out keeps its duty cycle over corners.} -400 -530 0 0 0.2 0.2 {}
