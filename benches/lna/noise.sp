* LNA noise figure
.param vdd=1.2

* source, fixture and LNA
Vdd vdd 0 {vdd}
Vrf src 0 dc 0 ac 1
* noisy=0 leaves only the cell's noise in inoise, so the 290 K reference below holds at
* every corner temperature.
Rsrc src rfin 50 noisy=0
.include balun.inc
Xdut vdd 0 inp inn outp outn lna

.control
set num_threads=1
* The gain is measured too, because ngspice gives a cell with no gain an inoise of 0.
ac lin 1531 170e6 1700e6
let gain_min = vecmin(db(v(outp, outn) / v(rfin)))
set gain_min = $&gain_min

* A noise run leaves its integrated plot current, so the spectra are read from the one before.
noise v(outp, outn) vrf lin 1531 170e6 1700e6
setplot previous
* inoise is referred to the source's EMF, so F = 1 + inoise^2 / (4 k T0 R_S).
let nf = 10 * log10(1 + inoise_spectrum ^ 2 / (4 * 1.380649e-23 * 290 * 50))
let nf_max_db = vecmax(nf)
let nf_min_db = vecmin(nf)
* 1 MHz steps
let nf_170mhz_db = nf[0]
let nf_708mhz_db = nf[538]
let nf_1700mhz_db = nf[1530]

* no figure unless finite
let gain_min_db = $gain_min
let sane = (gain_min_db gt -200) * (nf_min_db gt -1e-9) * (nf_max_db lt 200)
if sane > 0.5
  echo nf_max_db = $&nf_max_db
  echo nf_170mhz_db = $&nf_170mhz_db
  echo nf_708mhz_db = $&nf_708mhz_db
  echo nf_1700mhz_db = $&nf_1700mhz_db
else
  echo noise bench: the noise figure is not finite and gets no figure
end
.endc
.end
