* crystal deck with scale suffixes
.param xtal_f3 = 155.52meg
.param xtal_r3 = 40
.param xtal_c3 = 0.35f
.param xtal_l1 = 3m
r1 a b {xtal_r3}
