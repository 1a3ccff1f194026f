* Current mirror ratio error
.param vdd=1.2
* Each output is held at its input's drain voltage by a unity VCVS.

Vdd vdd 0 {vdd}

* M1/M2 GATE BIAS, PMOS 1:2
Irp ipin 0 425u
Ep ep 0 ipin 0 1
Vmp ipout ep 0
X1 ipin ipout vdd vdd mirror_p_w3p75_l0p13_f2_r2x2

* M3/M4 GATE BIAS, NMOS 1:4
Irn vdd inin 133u
En en 0 inin 0 1
Vmn en inout 0
X2 inin inout 0 0 mirror_n_w5_l0p13_f2_r1x4

* LONG-CHANNEL NMOS, 1:4
Irln vdd lnin 106.25u
Eln eln 0 lnin 0 1
Vmln eln lnout 0
X3 lnin lnout 0 0 mirror_n_w5_l2_f2_r1x4

* LONG-CHANNEL PMOS, 1:4
Irlp lpin 0 33.25u
Elp elp 0 lpin 0 1
Vmlp lpout elp 0
X4 lpin lpout vdd vdd mirror_p_w5_l1_f2_r1x4

.control
set num_threads=1
op

* Each output current is counted positive in its own direction.
let iop = i(vmp)
let ion = i(vmn)
let ioln = i(vmln)
let iolp = i(vmlp)
* signed deviations for the sigma
let dp = 100 * (iop / 425u / 2 - 1)
let dn = 100 * (ion / 133u / 4 - 1)
let dln = 100 * (ioln / 106.25u / 4 - 1)
let dlp = 100 * (iolp / 33.25u / 4 - 1)
let ep_pct = abs(dp)
let en_pct = abs(dn)
let eln_pct = abs(dln)
let elp_pct = abs(dlp)

* figures per mirror
let iop_ua = iop * 1e6
let ion_ua = ion * 1e6
let ioln_ua = ioln * 1e6
let iolp_ua = iolp * 1e6
let vinp = v(ipin)
let vinn = v(inin)
let vinln = v(lnin)
let vinlp = v(lpin)
echo iout_p_ua = $&iop_ua
echo vin_p_v = $&vinp
echo ratio_error_p_pct = $&ep_pct
echo ratio_dev_p_pct = $&dp
echo iout_n_ua = $&ion_ua
echo vin_n_v = $&vinn
echo ratio_error_n_pct = $&en_pct
echo ratio_dev_n_pct = $&dn
echo iout_ln_ua = $&ioln_ua
echo vin_ln_v = $&vinln
echo ratio_error_ln_pct = $&eln_pct
echo ratio_dev_ln_pct = $&dln
echo iout_lp_ua = $&iolp_ua
echo vin_lp_v = $&vinlp
echo ratio_error_lp_pct = $&elp_pct
echo ratio_dev_lp_pct = $&dlp

* WORST OF THE FOUR
let sane = (iop gt 0) * (ion gt 0) * (ioln gt 0) * (iolp gt 0)
let worst = en_pct
if ep_pct > worst
  let worst = ep_pct
end
if eln_pct > worst
  let worst = eln_pct
end
if elp_pct > worst
  let worst = elp_pct
end
* no figure unless outputs positive
if sane > 0.5
  echo ratio_error_pct = $&worst
else
  echo mirror bench: an output current is not positive, so no figure
end
.endc
.end
