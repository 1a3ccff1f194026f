* LNA input reflection
.param vdd=1.2

* source, fixture and LNA
Vdd vdd 0 {vdd}
Vrf src 0 dc 0 ac 1
Rsrc src rfin 50
.include balun.inc
Xdut vdd 0 inp inn outp outn lna

.control
set num_threads=1
ac lin 154 170e6 1700e6
* Z_in through the source resistor
let zin = v(rfin) * 50 / (v(src) - v(rfin))
let s11 = db((zin - 50) / (zin + 50))
let s11_max_db = vecmax(s11)
let s11_min_db = vecmin(s11)
* 700 and 1700 MHz points
let s11_700mhz_db = s11[53]
let s11_1700mhz_db = s11[153]

* no figure unless finite
let sane = (s11_max_db lt 200) * (s11_min_db gt -400)
if sane > 0.5
  echo s11_max_db = $&s11_max_db
  echo s11_700mhz_db = $&s11_700mhz_db
  echo s11_1700mhz_db = $&s11_1700mhz_db
else
  echo sp bench: S11 is not finite and gets no figure
end
.endc
.end
