* test crystal without a fifth overtone
.param xtal_f3 = 150e6
.param xtal_r3 = 30
.param xtal_r1 = 12
