v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {ipin.sym} -300 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 160 0 0 {name=p5 lab=inn}
C {ipin.sym} -300 200 0 0 {name=p6 lab=ibias}
C {opin.sym} -300 240 0 0 {name=p7 lab=amp_ok}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {takes ibias} 680 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1:1 into the pmos diode} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 220 0 1 {name=l20 sig_type=std_logic lab=vss}
T {stacks M4 off while disabled} 40 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 300 220 0 0 {name=l22 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 250 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 220 0 1 {name=l24 sig_type=std_logic lab=vss}
T {mirror off while disabled} 360 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 220 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 250 0 1 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 220 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 190 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 220 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {pmos diode} 680 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 220 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 220 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 980 190 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 220 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {tail, 10 ua} 1000 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 410 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {tail off while disabled} 40 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 440 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l37 sig_type=std_logic lab=load}
C {lab_pin.sym} 300 440 0 0 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 410 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 440 0 1 {name=l40 sig_type=std_logic lab=tail}
T {pmos pair, own well, inputs near 0.3 v} 360 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 440 0 0 {name=M10 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 470 0 1 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 440 0 0 {name=l42 sig_type=std_logic lab=inn}
C {lab_pin.sym} 660 410 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 440 0 1 {name=l44 sig_type=std_logic lab=tail}
T {pmos pair, drawn as M9} 680 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l45 sig_type=std_logic lab=load}
C {lab_pin.sym} 940 440 0 0 {name=l46 sig_type=std_logic lab=load}
C {lab_pin.sym} 980 470 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 440 0 1 {name=l48 sig_type=std_logic lab=vss}
T {mirror load} 1000 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 660 0 0 {name=l50 sig_type=std_logic lab=load}
C {lab_pin.sym} 20 690 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l52 sig_type=std_logic lab=vss}
T {mirror load} 40 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 660 0 0 {name=M13 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 660 0 0 {name=l54 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 690 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 660 0 1 {name=l56 sig_type=std_logic lab=vss}
T {holds out low while disabled} 360 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 660 0 0 {name=M14 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 1 {name=l57 sig_type=std_logic lab=outb}
C {lab_pin.sym} 620 660 0 0 {name=l58 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 630 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 660 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {weak pull-up puts the trip below the high level of out} 680 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 660 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l61 sig_type=std_logic lab=outb}
C {lab_pin.sym} 940 660 0 0 {name=l62 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 630 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 660 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {nand with en} 1000 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M15 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l65 sig_type=std_logic lab=outb}
C {lab_pin.sym} -20 880 0 0 {name=l66 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 910 0 1 {name=l67 sig_type=std_logic lab=stack}
C {lab_pin.sym} 20 880 0 1 {name=l68 sig_type=std_logic lab=vss}
T {strong pull-down} 40 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 880 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 850 0 1 {name=l69 sig_type=std_logic lab=stack}
C {lab_pin.sym} 300 880 0 0 {name=l70 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 910 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 880 0 1 {name=l72 sig_type=std_logic lab=vss}
T {nand with en, stacks M15 off while disabled} 360 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 880 0 0 {name=M16 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 910 0 1 {name=l73 sig_type=std_logic lab=amp_ok}
C {lab_pin.sym} 620 880 0 0 {name=l74 sig_type=std_logic lab=outb}
C {lab_pin.sym} 660 850 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 880 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {output inverter} 680 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 880 0 0 {name=M17 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l77 sig_type=std_logic lab=amp_ok}
C {lab_pin.sym} 940 880 0 0 {name=l78 sig_type=std_logic lab=outb}
C {lab_pin.sym} 980 910 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 880 0 1 {name=l80 sig_type=std_logic lab=vss}
T {output inverter} 1000 925 0 0 0.2 0.2 {}
