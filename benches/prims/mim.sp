* MIM array value error
.param vdd=1.2
* Each top plate is driven and every other port is held at 0 V, so the top plate's wiring
* capacitance to its surroundings counts.

* 1.2 pF array
V1 t1 0 dc 0 ac 1
X1 t1 0 mim_1p2p_u4_r2
* matched pair, each side alone
V2 t2 0 dc 0 ac 1
X2 t2 0 0 0 mim_600f_u2x2
V3 t3 0 dc 0 ac 1
X3 0 0 t3 0 mim_600f_u2x2
* pair for the mismatch rows
V4a t4a 0 dc 0 ac 1
V4b t4b 0 dc 0 ac 0
X4 t4a 0 t4b 0 mim_600f_u2x2

.control
set num_threads=1
ac lin 1 10meg 10meg
let c1 = abs(imag(i(v1))) / (2 * pi * 10e6)
let c2 = abs(imag(i(v2))) / (2 * pi * 10e6)
let c3 = abs(imag(i(v3))) / (2 * pi * 10e6)
let c4a = abs(imag(i(v4a))) / (2 * pi * 10e6)
set c4a = $&c4a
* The cells' stated values (MimArray.value_f) are typed in, because a .param does not reach
* .control. tests/test_res_mim.py holds them equal to the cells'.
let c1_stated = 1.2001862e-12
let c2_stated = 6.000931e-13
let e1 = 100 * abs(c1 - c1_stated) / c1_stated
let e2 = 100 * abs(c2 - c2_stated) / c2_stated
let e3 = 100 * abs(c3 - c2_stated) / c2_stated
let match = 100 * abs(c2 - c3) / ((c2 + c3) / 2)
let c1_pf = c1 * 1e12
let c2_pf = c2 * 1e12
let c3_pf = c3 * 1e12
echo c_1p2_pf = $&c1_pf
echo error_1p2_pct = $&e1
echo c_a_pf = $&c2_pf
echo error_a_pct = $&e2
echo c_b_pf = $&c3_pf
echo error_b_pct = $&e3
echo match_ab_pct = $&match
* worst value error
let worst = e1
if e2 > worst
  let worst = e2
end
if e3 > worst
  let worst = e3
end
echo value_error_pct = $&worst

* second run, B alone
alter @v4a[acmag] = 0
alter @v4b[acmag] = 1
ac lin 1 10meg 10meg
let c4b = abs(imag(i(v4b))) / (2 * pi * 10e6)
let dev = 100 * ($c4a - c4b) / (($c4a + c4b) / 2)
echo match_dev_ab_pct = $&dev
.endc
.end
