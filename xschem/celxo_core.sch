v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter pair} -20 -160 0 0 0.3 0.3 {}
T {wide pmos, moderate inversion: most of the overtone gm at the core current} -40 60 0 0 0.2 0.2 {}
T {32 units of the bias diode (same l, same finger): quiescent current 32 x iref} 160 90 0 0 0.2 0.2 {}
T {cascode: cuts the output conductance of the nmos stack at xout about tenfold. it does not hold the mirror's drain
at the diode's voltage, so the mirror ratio still moves with the supply} 160 -260 0 0 0.2 0.2 {}
T {gate at 0.8 vdd, so both devices stay saturated from 1.08 to 1.32 v; 6k/24k settles in a few ns.
the switch is at the top so the cascode turns off with mn: 256 um of mn alone leaks about 12 ua at ff_hot} 360 -280 0 0 0.2 0.2 {}
T {divider k = ccn / (ccn + cgn + cgg of mn), 0.35 to 0.41 over the corners: mn adds k gm_n to gm_p at no current,
and the mean current rises about 29% at the steady amplitude (1.63 to 2.11 ma at tt). ccn, cgn, cc from one 13 um unit} 360 -120 0 0 0.2 0.2 {}
T {rbn, rbp: rhigh, 163 kohm, corner far below 40 mhz} 580 60 0 0 0.2 0.2 {}
T {rs, co: high-pass feedback, rs 1.65 kohm sets the crossover between the two corner conditions; co 25 um units} 780 60 0 0 0.2 0.2 {}
T {cin (13 um units), cout (25 um units): pierce loads that put the fast and slow corners level at the overtone} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.3u w=720u ng=360 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=xin}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=xout}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN l=0.5u w=256u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=nd}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=gn}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CCN model=cap_cmim w=13e-6 l=13e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l9 sig_type=std_logic lab=xin}
C {lab_pin.sym} 400 30 0 1 {name=l10 sig_type=std_logic lab=gn}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CGN model=cap_cmim w=13e-6 l=13e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l11 sig_type=std_logic lab=gn}
C {lab_pin.sym} 500 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RBN w=0.5e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 30 0 1 {name=l14 sig_type=std_logic lab=gn}
C {sg13g2_pr/rhigh.sym} 700 0 0 0 {name=RBP w=0.5e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l15 sig_type=std_logic lab=xout}
C {lab_pin.sym} 700 30 0 1 {name=l16 sig_type=std_logic lab=xin}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RS w=2e-6 l=12.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l17 sig_type=std_logic lab=xout}
C {lab_pin.sym} 800 30 0 1 {name=l18 sig_type=std_logic lab=fb}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CO model=cap_cmim w=25e-6 l=25e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l19 sig_type=std_logic lab=fb}
C {lab_pin.sym} 900 30 0 1 {name=l20 sig_type=std_logic lab=xin}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CIN model=cap_cmim w=13e-6 l=13e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l21 sig_type=std_logic lab=xin}
C {lab_pin.sym} 1000 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=COUT model=cap_cmim w=25e-6 l=25e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l23 sig_type=std_logic lab=xout}
C {lab_pin.sym} 1100 30 0 1 {name=l24 sig_type=std_logic lab=vss}
T {wake switches} -20 200 0 0 0.3 0.3 {}
T {transmission gate across rbn: gn reaches vbn within the wake pulse with little charge left behind} -40 360 0 0 0.2 0.2 {}
T {transmission gate across rbp: at ss_cold both halves have about 0.1 v of overdrive at mid-supply, so it is wide enough to pull xin to its operating point within the wake pulse} 160 360 0 0 0.2 0.2 {}
T {pulls gn low at once while disabled} 960 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MWN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=wake}
C {lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MWXN l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l29 sig_type=std_logic lab=xout}
C {lab_pin.sym} 180 300 0 0 {name=l30 sig_type=std_logic lab=wake}
C {lab_pin.sym} 220 330 0 1 {name=l31 sig_type=std_logic lab=xin}
C {lab_pin.sym} 220 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MWXP l=0.13u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l33 sig_type=std_logic lab=xout}
C {lab_pin.sym} 380 300 0 0 {name=l34 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 420 330 0 1 {name=l35 sig_type=std_logic lab=xin}
C {lab_pin.sym} 420 300 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MWIP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l38 sig_type=std_logic lab=wake}
C {lab_pin.sym} 620 330 0 1 {name=l39 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 620 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MWIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 780 300 0 0 {name=l42 sig_type=std_logic lab=wake}
C {lab_pin.sym} 820 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l45 sig_type=std_logic lab=gn}
C {lab_pin.sym} 980 300 0 0 {name=l46 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1020 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 330 0 1 {name=l51 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1220 300 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l53 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1380 300 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 330 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MWP l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 500 0 0 {name=l58 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 20 530 0 1 {name=l59 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 500 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MC l=0.13u w=256u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l61 sig_type=std_logic lab=xout}
C {lab_pin.sym} 180 -200 0 0 {name=l62 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 220 -170 0 1 {name=l63 sig_type=std_logic lab=nd}
C {lab_pin.sym} 220 -200 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RCT w=1e-6 l=22.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 1 {name=l65 sig_type=std_logic lab=rct}
C {lab_pin.sym} 400 -170 0 1 {name=l66 sig_type=std_logic lab=vcasc}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=RCB w=1e-6 l=92.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -230 0 1 {name=l67 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 500 -170 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MCS l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l70 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 620 -170 0 1 {name=l71 sig_type=std_logic lab=rct}
C {lab_pin.sym} 620 -200 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=CC model=cap_cmim w=13e-6 l=13e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 1 {name=l73 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 700 -170 0 1 {name=l74 sig_type=std_logic lab=vss}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=xin}
C {iopin.sym} -300 20 0 0 {name=p4 lab=xout}
C {ipin.sym} -300 60 0 0 {name=p5 lab=vbn}
C {ipin.sym} -300 100 0 0 {name=p6 lab=en}
C {ipin.sym} -300 140 0 0 {name=p7 lab=wake}
