.param xtal_r3 = 25
.param xtal_c3 = 0.7e-15
.param xtal_l1 = 1.5e-3x
