* tran: transient sine gain at 708 MHz against the ac gain of the same deck
.param vdd=1.2

Vdd vdd 0 {vdd}
* -40 dBm available from 50 ohm: an EMF of sqrt(8 * 50 ohm * 0.1 uW) peak
Vrf src 0 dc 0 ac 1 sin(0 6.3245553m 708e6)
Rsrc src rfin 50
.include balun.inc
Xdut vdd 0 inp inn outp outn lna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 708e6 708e6
wrdata tran_ac.txt v(outp,outn) v(rfin)

* 20 ns to settle, then one 83.33 ns period of the 12 MHz grid (59 periods of the tone) at a
* fixed step of 1/8000 of it; python3 -m sugiweave.measure.tran_gain reads both files
tran 10.416666667p 103.3333333n 20n 10.416666667p
linearize v(outp) v(outn) v(rfin)
wrdata tran.txt v(outp,outn) v(rfin)
.endc
.end
