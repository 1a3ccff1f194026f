* Stand-in pairs with couplings between ports (da-ga, sa-sb, n da-db, n ga-gb) and a capacitor
* within one net (sa), which adds nothing: lna da 41, db 41, ga 11, gb 11, sa 52, sb 50;
* n da 3.3, db 3.3, ga 3.1, gb 3.0 (fF).
.subckt pair_p_w7p5_l0p13_f4_u4_sep da db ga gb sa sb b
X0 da__label1xt0 ga__label4xt0 sa__label0xt0 b__label6xt0 sg13_lv_pmos ad=1.425p pd=7.88u as=1.425p ps=7.88u w=7.5u l=0.13u pre_layout=0
X1 db__label2xt0 gb__label5xt0 sb__label3xt0 b__label6xt0 sg13_lv_pmos ad=1.425p pd=7.88u as=1.425p ps=7.88u w=7.5u l=0.13u pre_layout=0
Rw0 da da__label1xt0 4.17291
Rw1 da__label1xt0 da__label1xt1 10.8738
Rw2 db db__label2xt0 4.22867
Rw3 ga ga__label4xt0 26.3
Rw4 gb gb__label5xt0 26.4
Rw5 sa sa__label0xt0 0.35
Rw6 sa__label0xt0 sa__label0xn1 0.2
Rw7 sb sb__label3xt0 0.36
Rw8 sb__label3xt0 sb__label3xn1 0.2
Rw9 b b__label6xt0 51.3
Cw0 da__label1xt0 untied_substrate 25f
Cw1 da__label1xt1 untied_substrate 15f
Cw2 da__label1xt1 ga__label4xt0 1f
Cw3 db__label2xt0 untied_substrate 41f
Cw4 ga__label4xt0 b__label6xt0 10f
Cw5 gb__label5xt0 b__label6xt0 11f
Cw6 sa__label0xt0 untied_substrate 30f
Cw7 sa__label0xn1 untied_substrate 20f
Cw8 sa__label0xn1 sb__label3xn1 2f
Cw9 sa__label0xt0 sa__label0xn1 5f
Cw10 sb__label3xt0 untied_substrate 48f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pair_p_w7p5_l0p13_f4_u4_sep

.subckt pair_n_w2_l0p13_f2_u4_sh da db ga gb s b
X0 da__label0xt0 ga__label3xt0 s__label1xt0 b sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 db__label2xt0 gb__label4xt0 s__label1xt0 b sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
Rw0 da da__label0xt0 15.8454
Rw1 db db__label2xt0 15.3702
Rw2 ga ga__label3xt0 26.3022
Rw3 gb gb__label4xt0 26.1827
Rw4 s s__label1xt0 0.0885
Cw0 b da__label0xt0 3f
Cw1 da__label0xt0 db__label2xt0 0.3f
Cw2 b db__label2xt0 3f
Cw3 s__label1xt0 ga__label3xt0 2.5f
Cw4 ga__label3xt0 gb__label4xt0 0.6f
Cw5 s__label1xt0 gb__label4xt0 2.4f
.ends pair_n_w2_l0p13_f2_u4_sh
