* LNA operating point
.param vdd=1.2

* idle source, fixture and LNA
Vdd vdd 0 {vdd}
Vrf src 0 0
Rsrc src rfin 50
.include balun.inc
Xdut vdd 0 inp inn outp outn lna

.control
set num_threads=1
op

* SUPPLY AND BIAS
* idd counts the centre tap (M1 and M2) as well as the cell's own vdd pin.
let idd_ma = -i(vdd) * 1e3
let i1_ma = i(va) * 1e3
let i2_ma = i(vb) * 1e3
let bias_ma = idd_ma - i1_ma - i2_ma
let outp_v = v(outp)
let outn_v = v(outn)
let vbp_v = v(xdut.vbp)
let vbn_v = v(xdut.vbn)
echo idd_ma = $&idd_ma
echo i1_ma = $&i1_ma
echo i2_ma = $&i2_ma
echo bias_ma = $&bias_ma
echo outp_v = $&outp_v
echo outn_v = $&outn_v
let offset_mv = abs(outp_v - outn_v) * 1e3
echo offset_mv = $&offset_mv
echo vbp_v = $&vbp_v
echo vbn_v = $&vbn_v

* CORE DEVICES
* Each side's four units are summed by their schematic names, because under mismatch no unit
* carries a quarter. Another unit count fails here (no such device) or in tests/test_op_proof.py.
let i3_ma = 1e3 * (@n.xdut.xm34.xa1.nsg13_lv_nmos[ids] + @n.xdut.xm34.xa2.nsg13_lv_nmos[ids] + @n.xdut.xm34.xa3.nsg13_lv_nmos[ids] + @n.xdut.xm34.xa4.nsg13_lv_nmos[ids])
let i4_ma = 1e3 * (@n.xdut.xm34.xb1.nsg13_lv_nmos[ids] + @n.xdut.xm34.xb2.nsg13_lv_nmos[ids] + @n.xdut.xm34.xb3.nsg13_lv_nmos[ids] + @n.xdut.xm34.xb4.nsg13_lv_nmos[ids])
* saturation margins
let m1_margin_v = v(inp) - v(outp) - abs(@n.xdut.xm12.xa1.nsg13_lv_pmos[vdss])
let m2_margin_v = v(inn) - v(outn) - abs(@n.xdut.xm12.xb1.nsg13_lv_pmos[vdss])
let m3_margin_v = v(outp) - abs(@n.xdut.xm34.xa1.nsg13_lv_nmos[vdss])
let m4_margin_v = v(outn) - abs(@n.xdut.xm34.xb1.nsg13_lv_nmos[vdss])
echo i3_ma = $&i3_ma
echo i4_ma = $&i4_ma
echo m1_margin_v = $&m1_margin_v
echo m2_margin_v = $&m2_margin_v
echo m3_margin_v = $&m3_margin_v
echo m4_margin_v = $&m4_margin_v
.endc
.end
