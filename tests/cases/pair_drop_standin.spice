* Stand-in pairs for the source resistance, the pmos values filled in by the test.
* sa: {r1} to a strip with one finger and {r2} to a strip shared by two.
* sb: a ladder of {r3}, {r4} and {r5} with one finger at each rung.
* s: 0.1 and 0.2 to two strips joined by 0.1, each strip shared by an A and a B finger.
.subckt pair_p_w7p5_l0p13_f4_u4_sep da db ga gb sa sb b
X0 da__label1xt0 ga__label4xt0 sa__label0xt0 b__label6xt0 sg13_lv_pmos ad=1.425p pd=7.88u as=2.55p ps=15.68u w=7.5u l=0.13u pre_layout=0
X1 da__label1xt0 ga__label4xt0 sa__label0xt1 b__label6xt0 sg13_lv_pmos ad=1.425p pd=7.88u as=1.425p ps=7.88u w=7.5u l=0.13u pre_layout=0
X2 sa__label0xt1 ga__label4xt0 da__label1xt1 b__label6xt0 sg13_lv_pmos ad=1.425p pd=7.88u as=1.425p ps=7.88u w=7.5u l=0.13u pre_layout=0
X3 db__label2xt0 gb__label5xt0 sb__label3xt0 b__label6xt0 sg13_lv_pmos ad=1.425p pd=7.88u as=2.55p ps=15.68u w=7.5u l=0.13u pre_layout=0
X4 sb__label3xt1 gb__label5xt0 db__label2xt0 b__label6xt0 sg13_lv_pmos ad=1.425p pd=7.88u as=1.425p ps=7.88u w=7.5u l=0.13u pre_layout=0
X5 db__label2xt1 gb__label5xt0 sb__label3xt2 b__label6xt0 sg13_lv_pmos ad=1.425p pd=7.88u as=1.425p ps=7.88u w=7.5u l=0.13u pre_layout=0
X6 b__label6xt1 b__label6xt2 b__label6xt3 b__label6xt0 sg13_lv_pmos ad=2.55p pd=15.68u as=0 ps=0 w=7.5u l=0.13u pre_layout=0
Rw0 da da__label1xt0 4.17291
Rw1 da__label1xt0 da__label1xt1 10.8738
Rw2 db db__label2xt0 4.22867
Rw3 db__label2xt0 db__label2xt1 10.8712
Rw4 ga ga__label4xt0 26.3
Rw5 gb gb__label5xt0 26.4
Rw6 sa sa__label0xt0 {r1}
Rw7 sa sa__label0xt1 {r2}
Rw8 sb sb__label3xt0 {r3}
Rw9 sb__label3xt0 sb__label3xt1 {r4}
Rw10 sb__label3xt1 sb__label3xt2 {r5}
Rw11 b b__label6xt0 51.3
Rw12 b__label6xt0 b__label6xt1 2.18k
Rw13 b__label6xt0 b__label6xt2 20.4k
Rw14 b__label6xt0 b__label6xt3 2.18k
Cw0 da__label1xt0 untied_substrate 25f
Cw1 sa__label0xt0 untied_substrate 30f
Cw2 sa__label0xt1 sb__label3xt0 2f
Cw3 ga__label4xt0 b__label6xt0 10f
Cw4 sb__label3xt2 untied_substrate 48f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pair_p_w7p5_l0p13_f4_u4_sep

.subckt pair_n_w5p5_l0p13_f4_u4_sh da db ga gb s b
X0 da__label0xt0 ga__label3xt0 s__label1xt0 b__label5xt0 sg13_lv_nmos ad=1.045p pd=5.88u as=1.87p ps=11.68u w=5.5u l=0.13u pre_layout=0
X1 s__label1xt0 gb__label4xt0 db__label2xt0 b__label5xt0 sg13_lv_nmos ad=1.87p pd=11.68u as=1.045p ps=5.88u w=5.5u l=0.13u pre_layout=0
X2 da__label0xt1 ga__label3xt0 s__label1xt1 b__label5xt0 sg13_lv_nmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.13u pre_layout=0
X3 s__label1xt1 gb__label4xt0 db__label2xt1 b__label5xt0 sg13_lv_nmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.13u pre_layout=0
X4 b__label5xt1 b__label5xt1 b__label5xt1 b__label5xt0 sg13_lv_nmos ad=1.87p pd=11.68u as=0 ps=0 w=5.5u l=0.13u pre_layout=0
Rw0 da da__label0xt0 15.8454
Rw1 da__label0xt0 da__label0xt1 11.835
Rw2 db db__label2xt0 15.3702
Rw3 db__label2xt0 db__label2xt1 11.8333
Rw4 ga ga__label3xt0 26.3022
Rw5 gb gb__label4xt0 26.1827
Rw6 s s__label1xt0 100m
Rw7 s s__label1xt1 200m
Rw8 s__label1xt0 s__label1xt1 100m
Rw9 b b__label5xt0 40.2
Rw10 b__label5xt0 b__label5xt1 3.9k
Cw0 b da__label0xt0 3f
Cw1 s__label1xt0 ga__label3xt0 2.5f
Cw2 s__label1xt1 gb__label4xt0 2.5f
.ends pair_n_w5p5_l0p13_f4_u4_sh
