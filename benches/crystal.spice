* third-overtone crystal, bench model (never part of the macro)

* overtone branch: 155.52 MHz series resonance and 25 ohm motional resistance,
* from the 155 MHz design example of Third-Overtone Crystal Oscillators, section 2.3
* c1 of 0.7 fF is assumed (capacitance ratio near 2000, usual for a third overtone)
* l1 = 1 / ((2 pi f3)^2 c1) = 1.4961 mH, so tau = 2 l1 / r3 = 119.7 us
.param xtal_f3 = 155.52e6
.param xtal_r3 = 25
.param xtal_c3 = 0.7e-15
.param xtal_l1 = 1.4961314e-3
.param xtal_tau = 1.1969051e-4

* fundamental branch: f1 = f3 / 3 (section 2.3 names 52 MHz), r1 at the top of the
* below-10-ohm range of section 2.2, same l1, so c1 = 6.3 fF
.param xtal_r1 = 10
.param xtal_c1 = 6.3e-15

* fifth-overtone branch: f5 = 5 f1 = 259.2 MHz, same l1, so c5 = 0.252 fF.
* Third-Overtone Crystal Oscillators gives no fifth-overtone values (section 4 says
* only that higher overtones have a larger rs). r5 of 50 ohm is assumed: twice r3,
* below the 69 ohm that a constant q f product would give, to err towards the
* fifth overtone starting
.param xtal_f5 = 259.2e6
.param xtal_r5 = 50
.param xtal_c5 = 0.252e-15

* shunt capacitance: the largest c0 the macro supports (datasheet, crystal requirement)
.param xtal_c0 = 1.5e-12

* ipreset: initial overtone motional current, used with tran uic
.subckt crystal a b ipreset=0
lot a n1 {xtal_l1} ic={ipreset}
cot n1 n2 {xtal_c3}
rot n2 b {xtal_r3}
lfu a n3 {xtal_l1}
cfu n3 n4 {xtal_c1}
rfu n4 b {xtal_r1}
lfi a n5 {xtal_l1}
cfi n5 n6 {xtal_c5}
rfi n6 b {xtal_r5}
c0 a b {xtal_c0}
.ends crystal

* static part alone, for the impedance sweep with the motional arms removed
.subckt crystal_static a b
c0 a b {xtal_c0}
.ends crystal_static

* Both motional arms scaled in time for the start-up record: l1 / scale and
* c * scale keep the frequencies and shorten tau by scale. ipreset circulates
* through a source across each inductor at the operating point, and the source
* opens in the first picosecond, so the transient starts from the macro's own
* operating point with the arms carrying ipreset (no uic needed).
.subckt crystal_scaled a b ipreset=0 scale=1
lot a n1 {xtal_l1/scale}
ipre_ot a n1 pwl(0 {ipreset} 1p 0)
cot n1 n2 {xtal_c3*scale}
rot n2 b {xtal_r3}
lfu a n3 {xtal_l1/scale}
ipre_fu a n3 pwl(0 {ipreset} 1p 0)
cfu n3 n4 {xtal_c1*scale}
rfu n4 b {xtal_r1}
c0 a b {xtal_c0}
.ends crystal_scaled
