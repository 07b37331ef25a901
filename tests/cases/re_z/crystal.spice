* test crystal
.param xtal_f3 = 150e6
.param xtal_r3 = 30
.param xtal_r1 = 12
.param xtal_r5 = 60
.param xtal_c0 = 1.5e-12
