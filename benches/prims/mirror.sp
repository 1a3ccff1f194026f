* mirror: ratio error of each current mirror, output held at the input's drain voltage
* Row mirror_error_pct = ratio_error_pct = |Iout/Iin - N| / N, the worse of the two, in %.
.param vdd=1.2

Vdd vdd 0 {vdd}

* pmos bias mirror (M1/M2 gate bias), 1:2, reference 425 uA out of iin; source and body at vdd
Irp ipin 0 425u
Ep ep 0 ipin 0 1
Vmp ipout ep 0
X1 ipin ipout vdd vdd mirror_p_w3p75_l0p13_f2_r2x2

* nmos bias mirror (M3/M4 gate bias), 1:4, reference 133 uA into iin; source and body at 0
Irn vdd inin 133u
En en 0 inin 0 1
Vmn en inout 0
X2 inin inout 0 0 mirror_n_w5_l0p13_f2_r1x4

.control
set num_threads=1
op
* output currents: out of the pmos output into Ep; from En into the nmos output
let iop = i(vmp)
let ion = i(vmn)
let ep_pct = 100 * abs(iop / 425u - 2) / 2
let en_pct = 100 * abs(ion / 133u - 4) / 4
let iop_ua = iop * 1e6
let ion_ua = ion * 1e6
let vinp = v(ipin)
let vinn = v(inin)
echo iout_p_ua = $&iop_ua
echo vin_p_v = $&vinp
echo ratio_error_p_pct = $&ep_pct
echo iout_n_ua = $&ion_ua
echo vin_n_v = $&vinn
echo ratio_error_n_pct = $&en_pct
* a mirror whose output runs the wrong way (iout at or under 0) gets no figure
let sane = (iop gt 0) * (ion gt 0)
let worst = en_pct
if ep_pct > en_pct
  let worst = ep_pct
end
if sane > 0.5
  echo ratio_error_pct = $&worst
else
  echo mirror bench: an output current is not positive, so no figure
end
.endc
.end
