* Matched pair current mismatch
.param vdd=1.2

Vdd vdd 0 {vdd}

* LNA INPUT PAIR M1/M2
Vspa vdd spa 0
Vspb vdd spb 0
* Drains sit at 0.45 V (outp's DC level), sources at vdd (the balun's centre tap).
Vdpa dpa 0 0.45
Vdpb dpb 0 0.45
Vgp gp 0 0.5
X1 dpa dpb gp gp spa spb vdd pair_p_w7p5_l0p13_f4_u4_sep

* LNA PAIR M3/M4, SHARED SOURCE
* Drains sit at 0.45 V (outp's DC level).
Vdma vdd dma 0.75
Vdmb vdd dmb 0.75
Vgm gm 0 0.55
X3 dma dmb gm gm 0 0 pair_n_w5p5_l0p13_f4_u4_sh

* SMALL NMOS PAIR
Vdna vdd dna 0.6
Vdnb vdd dnb 0.6
Vgn gn 0 0.5
X2 dna dnb gn gn 0 0 pair_n_w2_l0p13_f2_u4_sh

.control
set num_threads=1
* Each op makes a new plot, so values carried between runs are kept in shell variables.
op
let vddv = v(vdd)
set vddv = $&vddv
* pmos gate search, 3.4 mA
let x = $vddv - 0.55
set x0 = $&x
let x = $vddv - 0.75
set x1 = $&x
alter vgp dc = $x0
op
let f = (abs(i(vspa)) + abs(i(vspb))) / 2 - 3.4e-3
set f0 = $&f
let k = 0
set k = 0
while $k < 8
  alter vgp dc = $x1
  op
  let f = (abs(i(vspa)) + abs(i(vspb))) / 2 - 3.4e-3
  set f1 = $&f
  let d = $f1 - $f0
  if abs(d) > 1e-12
    let x = $x1 - $f1 * ($x1 - $x0) / ($f1 - $f0)
    set x0 = $x1
    set f0 = $f1
    set x1 = $&x
  end
  let kk = $k + 1
  set k = $&kk
end
alter vgp dc = $x1
op
let ipa = abs(i(vspa))
let ipb = abs(i(vspb))
* The search must land within 0.1 % of the bias, or no figure is printed and the row fails.
let okp = abs((ipa + ipb) / 2 - 3.4e-3) lt 3.4e-6
set okp = $&okp
let mp = 100 * abs(ipa - ipb) / ((ipa + ipb) / 2 + 1e-30)
let ipa_ma = ipa * 1e3
let ipb_ma = ipb * 1e3
let vsg = $vddv - $x1
echo id_a_lna_ma = $&ipa_ma
echo id_b_lna_ma = $&ipb_ma
echo vsg_lna_v = $&vsg
echo mismatch_lna_pct = $&mp
* signed deviation for the sigma
let dp = 100 * (ipa - ipb) / ((ipa + ipb) / 2 + 1e-30)
echo id_dev_lna_pct = $&dp
set mp = $&mp
* nmos gate search, 0.2 mA
set x0 = 0.45
set x1 = 0.6
alter vgn dc = $x0
op
let f = (abs(i(vdna)) + abs(i(vdnb))) / 2 - 0.2e-3
set f0 = $&f
set k = 0
while $k < 8
  alter vgn dc = $x1
  op
  let f = (abs(i(vdna)) + abs(i(vdnb))) / 2 - 0.2e-3
  set f1 = $&f
  let d = $f1 - $f0
  if abs(d) > 1e-12
    let x = $x1 - $f1 * ($x1 - $x0) / ($f1 - $f0)
    set x0 = $x1
    set f0 = $f1
    set x1 = $&x
  end
  let kk = $k + 1
  set k = $&kk
end
alter vgn dc = $x1
op
let ina = abs(i(vdna))
let inb = abs(i(vdnb))
let okn = abs((ina + inb) / 2 - 0.2e-3) lt 0.2e-6
let mn = 100 * abs(ina - inb) / ((ina + inb) / 2 + 1e-30)
let ina_ua = ina * 1e6
let inb_ua = inb * 1e6
echo id_a_n_ua = $&ina_ua
echo id_b_n_ua = $&inb_ua
echo vgs_n_v = $x1
echo mismatch_n_pct = $&mn
let dn = 100 * (ina - inb) / ((ina + inb) / 2 + 1e-30)
echo id_dev_n_pct = $&dn
set mn = $&mn
set okn = $&okn
* M3/M4 gate search, 1.46 mA (I3 at tt)
set x0 = 0.5
set x1 = 0.65
alter vgm dc = $x0
op
let f = (abs(i(vdma)) + abs(i(vdmb))) / 2 - 1.46e-3
set f0 = $&f
set k = 0
while $k < 8
  alter vgm dc = $x1
  op
  let f = (abs(i(vdma)) + abs(i(vdmb))) / 2 - 1.46e-3
  set f1 = $&f
  let d = $f1 - $f0
  if abs(d) > 1e-12
    let x = $x1 - $f1 * ($x1 - $x0) / ($f1 - $f0)
    set x0 = $x1
    set f0 = $f1
    set x1 = $&x
  end
  let kk = $k + 1
  set k = $&kk
end
alter vgm dc = $x1
op
let ima = abs(i(vdma))
let imb = abs(i(vdmb))
let okm = abs((ima + imb) / 2 - 1.46e-3) lt 1.46e-6
let mm = 100 * abs(ima - imb) / ((ima + imb) / 2 + 1e-30)
let ima_ma = ima * 1e3
let imb_ma = imb * 1e3
echo id_a_lna_n_ma = $&ima_ma
echo id_b_lna_n_ma = $&imb_ma
echo vgs_lna_n_v = $x1
echo mismatch_lna_n_pct = $&mm
let dm = 100 * (ima - imb) / ((ima + imb) / 2 + 1e-30)
echo id_dev_lna_n_pct = $&dm
* worst of the three pairs
let worst = mm
if $mn > worst
  let worst = $mn
end
if $mp > worst
  let worst = $mp
end
let ok = $okp * $okn * okm
if ok > 0.5
  echo id_mismatch_pct = $&worst
else
  echo pair bench: the gate search missed the bias, so no figure
end
.endc
.end
