* Matched pair port capacitance balance
.include rc.spice

* LNA pair, copy per port
Vlda lda 0 dc 0 ac 1
Xlda lda 0 0 0 0 0 0 pair_p_w7p5_l0p13_f4_u4_sep
Vldb ldb 0 dc 0 ac 1
Xldb 0 ldb 0 0 0 0 0 pair_p_w7p5_l0p13_f4_u4_sep
Vlga lga 0 dc 0 ac 1
Xlga 0 0 lga 0 0 0 0 pair_p_w7p5_l0p13_f4_u4_sep
Vlgb lgb 0 dc 0 ac 1
Xlgb 0 0 0 lgb 0 0 0 pair_p_w7p5_l0p13_f4_u4_sep
Vlsa lsa 0 dc 0 ac 1
Xlsa 0 0 0 0 lsa 0 0 pair_p_w7p5_l0p13_f4_u4_sep
Vlsb lsb 0 dc 0 ac 1
Xlsb 0 0 0 0 0 lsb 0 pair_p_w7p5_l0p13_f4_u4_sep

* shared-source nmos pair, likewise
Vnda nda 0 dc 0 ac 1
Xnda nda 0 0 0 0 0 pair_n_w2_l0p13_f2_u4_sh
Vndb ndb 0 dc 0 ac 1
Xndb 0 ndb 0 0 0 0 pair_n_w2_l0p13_f2_u4_sh
Vnga nga 0 dc 0 ac 1
Xnga 0 0 nga 0 0 0 pair_n_w2_l0p13_f2_u4_sh
Vngb ngb 0 dc 0 ac 1
Xngb 0 0 0 ngb 0 0 pair_n_w2_l0p13_f2_u4_sh

.control
set num_threads=1
ac lin 1 1meg 1meg

* PORT CAPACITANCES IN FF
let scale = 1e15 / (2 * pi * 1e6 * 1)
let lda = abs(imag(i(vlda))) * scale
let ldb = abs(imag(i(vldb))) * scale
let lga = abs(imag(i(vlga))) * scale
let lgb = abs(imag(i(vlgb))) * scale
let lsa = abs(imag(i(vlsa))) * scale
let lsb = abs(imag(i(vlsb))) * scale
let nda = abs(imag(i(vnda))) * scale
let ndb = abs(imag(i(vndb))) * scale
let nga = abs(imag(i(vnga))) * scale
let ngb = abs(imag(i(vngb))) * scale
echo cap_lna_da_ff = $&lda
echo cap_lna_db_ff = $&ldb
echo cap_lna_ga_ff = $&lga
echo cap_lna_gb_ff = $&lgb
echo cap_lna_sa_ff = $&lsa
echo cap_lna_sb_ff = $&lsb
echo cap_n_da_ff = $&nda
echo cap_n_db_ff = $&ndb
echo cap_n_ga_ff = $&nga
echo cap_n_gb_ff = $&ngb

* IMBALANCE A AGAINST B
let bld = 100 * abs(lda - ldb) / ((lda + ldb) / 2)
let blg = 100 * abs(lga - lgb) / ((lga + lgb) / 2)
let bls = 100 * abs(lsa - lsb) / ((lsa + lsb) / 2)
let bnd = 100 * abs(nda - ndb) / ((nda + ndb) / 2)
let bng = 100 * abs(nga - ngb) / ((nga + ngb) / 2)
echo balance_lna_d_pct = $&bld
echo balance_lna_g_pct = $&blg
echo balance_lna_s_pct = $&bls
echo balance_n_d_pct = $&bnd
echo balance_n_g_pct = $&bng

* WORST PORT PAIR
let worst_lna = bld
if blg > worst_lna
  let worst_lna = blg
end
if bls > worst_lna
  let worst_lna = bls
end
let worst_n = bnd
if bng > worst_n
  let worst_n = bng
end
let worst = worst_lna
if worst_n > worst
  let worst = worst_n
end
echo balance_lna_pct = $&worst_lna
echo balance_n_pct = $&worst_n
echo cap_balance_pct = $&worst
.endc
.end
