* LNA ac gain
.param vdd=1.2

* source, fixture and LNA
Vdd vdd 0 {vdd}
Vrf src 0 dc 0 ac 1
Rsrc src rfin 50
.include balun.inc
Xdut vdd 0 inp inn outp outn lna

.control
set num_threads=1
* The sweep runs in 10 MHz steps, so that both band edges are points of it.
ac lin 154 170e6 1700e6
let gain = db(v(outp, outn) / v(rfin))
let gain_min_db = vecmin(gain)
let gain_max_db = vecmax(gain)
* point 53 is 700 MHz
let gain_700mhz_db = gain[53]

* output balance, v(outp) against -v(outn)
let balance = v(outp) / (-v(outn))
let balance_amp_db = vecmax(abs(db(balance)))
let balance_phase_deg = vecmax(abs(ph(balance))) * 180 / pi

* no figure unless finite
let sane = (gain_min_db gt -200) * (gain_max_db lt 200)
if sane > 0.5
  echo gain_min_db = $&gain_min_db
  echo gain_max_db = $&gain_max_db
  echo gain_700mhz_db = $&gain_700mhz_db
  echo balance_amp_db = $&balance_amp_db
  echo balance_phase_deg = $&balance_phase_deg
else
  echo ac bench: the gain is not finite and gets no figure
end
.endc
.end
