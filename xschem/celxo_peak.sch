v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {ipin.sym} -300 120 0 0 {name=p4 lab=xin}
C {ipin.sym} -300 160 0 0 {name=p5 lab=ibias}
C {opin.sym} -300 200 0 0 {name=p6 lab=hold}
C {opin.sym} -300 240 0 0 {name=p7 lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum l leaks least when off (reverse short-channel effect)} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=2u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=bias}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=bias}
C {lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {ten units of M7 take ibias} 680 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R1 w=0.5e-6 l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 960 30 0 1 {name=l14 sig_type=std_logic lab=bias}
T {lifts the follower gates above the sink gate} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l15 sig_type=std_logic lab=bias}
C {lab_pin.sym} -20 220 0 0 {name=l16 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 250 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l18 sig_type=std_logic lab=vss}
T {mirror off while disabled} 40 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=M5 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l19 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 220 0 0 {name=l20 sig_type=std_logic lab=gate}
C {lab_pin.sym} 340 250 0 1 {name=l21 sig_type=std_logic lab=hold}
C {lab_pin.sym} 340 220 0 1 {name=l22 sig_type=std_logic lab=vss}
T {signal follower, weak inversion at 1 ua} 360 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=M6 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l23 sig_type=std_logic lab=top}
C {lab_pin.sym} 620 220 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 660 250 0 1 {name=l25 sig_type=std_logic lab=ref}
C {lab_pin.sym} 660 220 0 1 {name=l26 sig_type=std_logic lab=vss}
T {reference follower, drawn as M5} 680 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l27 sig_type=std_logic lab=hold}
C {lab_pin.sym} 940 220 0 0 {name=l28 sig_type=std_logic lab=bias}
C {lab_pin.sym} 980 250 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 220 0 1 {name=l30 sig_type=std_logic lab=vss}
T {bleed, 1 ua} 1000 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M8 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l31 sig_type=std_logic lab=ref}
C {lab_pin.sym} -20 440 0 0 {name=l32 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 470 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l34 sig_type=std_logic lab=vss}
T {reference sink, matches M7} 40 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 440 0 0 {name=R2 w=0.5e-6 l=29u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 410 0 1 {name=l35 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 470 0 1 {name=l36 sig_type=std_logic lab=gate}
T {its drop sets the threshold, l=29u centres it in 100 to 250 mv on the bias block's 6 to 15 ua} 360 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=M11 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l37 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 440 0 0 {name=l38 sig_type=std_logic lab=bias}
C {lab_pin.sym} 660 470 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 440 0 1 {name=l40 sig_type=std_logic lab=vss}
T {pulls 1 ua through R2} 680 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 440 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 960 410 0 1 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 960 470 0 1 {name=l42 sig_type=std_logic lab=xin}
T {about 0.1 pf, bottom plate on xin} 1000 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l43 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 690 0 1 {name=l44 sig_type=std_logic lab=vss}
T {hold, 6 mv droop per cycle at 1 ua} 40 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 660 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 690 0 1 {name=l46 sig_type=std_logic lab=vss}
T {keeps the signal that leaks through R2 off the reference gate} 360 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 660 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l47 sig_type=std_logic lab=hold}
C {lab_pin.sym} 620 660 0 0 {name=l48 sig_type=std_logic lab=enb}
C {lab_pin.sym} 660 690 0 1 {name=l49 sig_type=std_logic lab=ref}
C {lab_pin.sym} 660 660 0 1 {name=l50 sig_type=std_logic lab=vss}
T {clamps hold to ref while disabled} 680 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 660 0 0 {name=M10 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l51 sig_type=std_logic lab=ref}
C {lab_pin.sym} 940 660 0 0 {name=l52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 980 690 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 660 0 1 {name=l54 sig_type=std_logic lab=vss}
T {grounds ref while disabled} 1000 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M12 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l55 sig_type=std_logic lab=top}
C {lab_pin.sym} -20 880 0 0 {name=l56 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 850 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {cuts the followers while disabled, also when xin still rings} 40 925 0 0 0.2 0.2 {}
