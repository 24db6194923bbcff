* level_shifter in Magic's naming, a small case for the wiring parser whose sums are known in advance
.subckt level_shifter IN OUT VDDL VDDH VSS
X0 q__label4xt0 vf__label7xt2 VSS__label10xt1 VSS__label10xt0 sg13_lv_nmos w=0.3u l=0.13u
Rw0 OUT OUT__label1xt1 27.0388
Cw0 q__label4xn0 qb__label5xn0 1.0e-15
Cw1 q__label4xn1 VSS 2e-15
Cw2 qb__a_12_34n0 VDDH__label9xt0 0.5f
Cw3 IN__label0xn0 inb__a_62_965n0 3e-16
Cw4 vr__label6xt0 VR__a_1_2n1 1e-15
Cw5 VDDH__label9xt1 VSS 4e-16
Cw6 xr inb__a_62_965n1
+ 2.5e-16
Cw7 enr__label2xt0 VDDL__label8xt0 1e-16
.ends level_shifter

.subckt other A B
C0 A B 1e-12
.ends other
