* LNA common-mode rejection
.param vdd=1.2

* source, fixture and LNA
Vdd vdd 0 {vdd}
Vrf src 0 dc 0 ac 1
Rsrc src rfin 50
.include balun.inc
Xdut vdd 0 inp inn outp outn lna

.control
set num_threads=1

* DIFFERENTIAL DRIVE, AS IN AC.SP
ac lin 154 170e6 1700e6
let a_dm = abs(v(outp, outn) / v(rfin))
set dm_plot = $curplot

* COMMON-MODE DRIVE ON THE CENTRE TAP
alter vrf acmag=0
alter vct acmag=1
ac lin 154 170e6 1700e6
let a_cm_to_dm = abs(v(outp, outn) / v(ct, vdd))

* A balanced circuit has no common-mode-to-differential gain at all. The floor of 1e-9
* (-180 dB) keeps its figure finite, far above any row.
let a_cm_floor = 1e-9
let a_cm_held = a_cm_to_dm * (a_cm_to_dm ge a_cm_floor) + a_cm_floor * (a_cm_to_dm lt a_cm_floor)
let cmrr = db({$dm_plot}.a_dm / a_cm_held)
let cmrr_min_db = vecmin(cmrr)
let a_cm_to_dm_max_db = db(vecmax(a_cm_held))

let sane = (cmrr_min_db gt -200) * (cmrr_min_db lt 400)
if sane gt 0.5
  echo cmrr_min_db = $&cmrr_min_db
  echo a_cm_to_dm_max_db = $&a_cm_to_dm_max_db
else
  echo cmrr bench: the rejection is not finite and gets no figure
end
.endc
.end
