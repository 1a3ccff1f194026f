* LNA operating point
.param vdd=1.2

* idle source, fixture and LNA
Vdd vdd 0 {vdd}
Vrf src 0 0
Rsrc src rfin 50
.include balun.inc
Xdut vdd 0 inp inn outp outn lna

* PROBE DEVICES
* One finger of M1/M2 and M3/M4 and one string of R5/R6, each held at the core's node voltages
* by E-sources, so that no figure reads a device by its name, which extraction renumbers. The
* probes draw nothing from the LNA. Their sizes and the load's string count are the lna_*
* parameters that the netlist under test states (Lna.probe_params), so an extracted netlist
* must carry that line too. g1 to g4 must be labelled in the layout's top cell.
Vstrings strings 0 {lna_load_strings}
Vload_w load_w 0 {lna_load_w * 1e6}

* M1 and M2: drain, gate, source, bulk
Ep1d p1d 0 outp 0 1
Ep1g p1g 0 xdut.g1 0 1
Ep1s p1s 0 inp 0 1
Ep1b p1b 0 vdd 0 1
XP1 p1d p1g p1s p1b sg13_lv_pmos w={lna_m1_finger_w} l={lna_m1_l} ng=1
Ep2d p2d 0 outn 0 1
Ep2g p2g 0 xdut.g2 0 1
Ep2s p2s 0 inn 0 1
Ep2b p2b 0 vdd 0 1
XP2 p2d p2g p2s p2b sg13_lv_pmos w={lna_m1_finger_w} l={lna_m1_l} ng=1

* M3 and M4, sources and bulk on vss
Ep3d p3d 0 outp 0 1
Ep3g p3g 0 xdut.g3 0 1
XP3 p3d p3g 0 0 sg13_lv_nmos w={lna_m3_finger_w} l={lna_m3_l} ng=1
Ep4d p4d 0 outn 0 1
Ep4g p4g 0 xdut.g4 0 1
XP4 p4d p4g 0 0 sg13_lv_nmos w={lna_m3_finger_w} l={lna_m3_l} ng=1

* one load string a side
Ep5 p5 0 outp 0 1
Vp5 p5 p5r 0
XP5 p5r 0 0 rppd w={lna_load_w} l={lna_load_l} b=0
Ep6 p6 0 outn 0 1
Vp6 p6 p6r 0
XP6 p6r 0 0 rppd w={lna_load_w} l={lna_load_l} b=0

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

* PROBE FIGURES
* M3's current is M1's less the load's, all its strings.
let load_strings = v(strings)
let i3_ma = i1_ma - load_strings * i(vp5) * 1e3
let i4_ma = i2_ma - load_strings * i(vp6) * 1e3
let load_ma_per_um = max(abs(i(vp5)), abs(i(vp6))) * 1e3 / v(load_w)
let m1_margin_v = v(inp) - v(outp) - abs(@n.xp1.nsg13_lv_pmos[vdss])
let m2_margin_v = v(inn) - v(outn) - abs(@n.xp2.nsg13_lv_pmos[vdss])
let m3_margin_v = v(outp) - abs(@n.xp3.nsg13_lv_nmos[vdss])
let m4_margin_v = v(outn) - abs(@n.xp4.nsg13_lv_nmos[vdss])
echo i3_ma = $&i3_ma
echo i4_ma = $&i4_ma
echo load_strings = $&load_strings
echo load_ma_per_um = $&load_ma_per_um
echo m1_margin_v = $&m1_margin_v
echo m2_margin_v = $&m2_margin_v
echo m3_margin_v = $&m3_margin_v
echo m4_margin_v = $&m4_margin_v
.endc
.end
