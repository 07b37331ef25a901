.param xtal_r3 = 25
.param xtal_c3 = 0.7e-15
