* Resistor array value error
.param vdd=1.2

* 10 mV on each array
Va1 a1 0 10m
X1 a1 0 0 res_rppd_50k_w0p5_s8_p1
Va2 a2 0 10m
X2 a2 0 0 res_rppd_200_w2_s1_p4
Va3 a3 0 10m
X3 a3 0 0 res_rsil_25_w2_s1_p2

.control
set num_threads=1
op
* The cells' stated values (ResArray.value_ohm) are typed in, because a .param does not
* reach .control. tests/test_res_mim.py holds them equal to the cells'.
let r1_stated = 49991.88
let r2_stated = 200.0025
let r3_stated = 25.00000
let r1 = 10m / abs(i(va1))
let r2 = 10m / abs(i(va2))
let r3 = 10m / abs(i(va3))
let e1 = 100 * abs(r1 - r1_stated) / r1_stated
let e2 = 100 * abs(r2 - r2_stated) / r2_stated
let e3 = 100 * abs(r3 - r3_stated) / r3_stated
echo r_50k_ohm = $&r1
echo error_50k_pct = $&e1
echo r_200_ohm = $&r2
echo error_200_pct = $&e2
echo r_25_rsil_ohm = $&r3
echo error_25_rsil_pct = $&e3
* worst value error
let worst = e1
if e2 > worst
  let worst = e2
end
if e3 > worst
  let worst = e3
end
echo value_error_pct = $&worst
.endc
.end
