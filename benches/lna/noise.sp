* noise: noise figure at rfin over 170-1700 MHz, the source resistor noiseless
.param vdd=1.2

Vdd vdd 0 {vdd}
Vrf src 0 dc 0 ac 1
* noisy=0 leaves only the cell's noise in inoise, so the 290 K reference below holds at
* every corner temperature
Rsrc src rfin 50 noisy=0
.include balun.inc
Xdut vdd 0 inp inn outp outn lna

.control
set num_threads=1
* A cell with no gain has no noise figure, though ngspice gives it an inoise of 0.
ac lin 1531 170e6 1700e6
let gain_min = vecmin(db(v(outp, outn) / v(rfin)))
set gain_min = $&gain_min

* inoise is the output noise referred to the source's EMF, so F = 1 + inoise^2 / (4 k T0 R_S).
* 1 MHz steps: points 0, 538 and 1530 are 170, 708 (the two-tone bench's lower tone) and
* 1700 MHz. A noise run leaves its integrated plot current, with the spectra in the one before.
noise v(outp, outn) vrf lin 1531 170e6 1700e6
setplot previous
let nf = 10 * log10(1 + inoise_spectrum ^ 2 / (4 * 1.380649e-23 * 290 * 50))
let nf_max_db = vecmax(nf)
let nf_min_db = vecmin(nf)
let nf_170mhz_db = nf[0]
let nf_708mhz_db = nf[538]
let nf_1700mhz_db = nf[1530]

* A NaN, an output that carries no signal or a noise figure past 200 dB gets no figure.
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
