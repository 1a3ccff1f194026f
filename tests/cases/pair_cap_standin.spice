* Stand-in pairs: one resistor and one capacitor a port, the values filled in by the test.
* No model is loaded, so the MOS lines must be dropped by the bench.
.subckt pair_p_w7p5_l0p13_f4_u4_sep da db ga gb sa sb b
X0 da__label1xt0 ga__label4xt0 sa__label0xt0 b__label6xt0 sg13_lv_pmos ad=1.425p pd=7.88u as=1.425p ps=7.88u w=7.5u l=0.13u pre_layout=0
X1 db__label2xt0 gb__label5xt0 sb__label3xt0 b__label6xt0 sg13_lv_pmos ad=1.425p pd=7.88u as=1.425p ps=7.88u w=7.5u l=0.13u pre_layout=0
Rw0 da da__label1xt0 4.17291
Rw1 db db__label2xt0 4.22867
Rw2 ga ga__label4xt0 26.3
Rw3 gb gb__label5xt0 26.4
Rw4 sa sa__label0xt0 0.35
Rw5 sb sb__label3xt0 0.36
Rw6 b b__label6xt0 51.3
Cw0 da__label1xt0 untied_substrate {lna_da}f
Cw1 db__label2xt0 untied_substrate {lna_db}f
Cw2 ga__label4xt0 b__label6xt0 {lna_ga}f
Cw3 gb__label5xt0 b__label6xt0 {lna_gb}f
Cw4 sa__label0xt0 untied_substrate {lna_sa}f
Cw5 sb__label3xt0 untied_substrate {lna_sb}f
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
Cw0 b da__label0xt0 {n_da}f
Cw1 b db__label2xt0 {n_db}f
Cw2 s__label1xt0 ga__label3xt0 {n_ga}f
Cw3 s__label1xt0 gb__label4xt0 {n_gb}f
.ends pair_n_w2_l0p13_f2_u4_sh
