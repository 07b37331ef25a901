X0 y a vdd vdd sg13_lv_pmos w=2u l=0.3u
