celxo core ac: impedance across the crystal pins, core alone with its bias from the bench
.include benches/crystal.spice

vdd vdd 0 {vdd}

* Unit diode of the bias block's vbn leg, fed the current that the extracted bias
* gives it at each corner. The currents are from the operating point of the whole
* macro with the core and bias extracted, read through a unit replica of MNVBN
* held at the macro's vbn (scratch run of the ac deck at the commit "Results and
* CI time of the clean-clone run at the last code change").
.param iref_cold = {vdd < 1.1 ? 30.41u : (vdd > 1.3 ? 57.90u : 50.59u)}
.param iref_hot = {vdd < 1.1 ? 48.05u : (vdd > 1.3 ? 76.95u : 50.59u)}
bref vdd vbn i = temper < 50 ? {iref_cold} : {iref_hot}
xref vbn vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4

* enable high and wake low, each from a kit buffer
ven en_src 0 {vdd}
xen_buf en en_src vdd 0 sg13g2_buf_1
vwake wake_src 0 0
xwake_buf wake wake_src vdd 0 sg13g2_buf_1

xdut vdd 0 xin xout vbn en wake celxo_core

* crystal shunt capacitance and board pads
xcrystal xin xout crystal_static
cpad_xin xin 0 1p
cpad_xout xout 0 1p

* squarer input on xin: coupling capacitor into its self-biased first inverter
xsq_c sq_a xin cap_cmim w=14e-6 l=14e-6 m=1
xsq_r sq_a sq_b 0 rhigh w=0.5e-6 l=14e-6 m=1 b=0
xsq_p sq_b sq_a vdd vdd sg13_lv_pmos w=12.5u l=0.3u ng=4
xsq_n sq_b sq_a sq_n1 0 sg13_lv_nmos w=3u l=0.3u ng=2
xsq_en sq_n1 en 0 0 sg13_lv_nmos w=6u l=0.13u ng=4

* detector input on xin: coupling capacitor into the follower gate and its hold node
xpk_c pk_gate xin cap_cmim w=8e-6 l=8e-6 m=1
xpk_r pk_bias pk_gate 0 rhigh w=0.5e-6 l=29e-6 m=1 b=0
xpk_m5 vdd pk_gate pk_hold 0 sg13_lv_nmos w=4u l=1u ng=2
xpk_hold pk_hold 0 cap_cmim w=25e-6 l=25e-6 m=1
xpk_m7 pk_hold vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1
xpk_diode pk_bias pk_bias 0 0 sg13_lv_nmos w=1u l=2u ng=1
bpk vdd pk_bias i = 10u

* test current into xout, out of xin
iac xin xout dc 0 ac 1

.control
save xin xout vdd#branch vbn
op
let idd_ma = -1000*vdd#branch
let vbn_v = v(vbn)
echo "idd_ma = $&idd_ma"
echo "vbn_v = $&vbn_v"

ac lin 721 20e6 200e6
let zr = real(v(xout) - v(xin))
meas ac zot find zr at=155.52e6
meas ac zfund min zr from=40e6 to=62e6
echo "re_z_ot_ohm = $&zot"
echo "re_z_fund_min_ohm = $&zfund"
.endc
.end
