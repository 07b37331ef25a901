* slice_mp: one sixth of the core's mp
.subckt slice_mp xin xout vdd
XMP xout xin vdd vdd sg13_lv_pmos w=120u l=0.3u ng=60 m=1
.ends
