.subckt cell vdd a y
X0 y a vdd vdd sg13_lv_pmos ad=0.38x pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u
.ends cell
