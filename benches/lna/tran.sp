* LNA transient gain
.param vdd=1.2

* source, fixture and LNA
Vdd vdd 0 {vdd}
* EMF peak for -40 dBm available from 50 ohm, sqrt(8 * 50 ohm * 0.1 uW).
Vrf src 0 dc 0 ac 1 sin(0 6.3245553m 708e6)
Rsrc src rfin 50
.include balun.inc
Xdut vdd 0 inp inn outp outn lna

.control
set num_threads=1
* tables for sugiweave.measure.tran_gain
set wr_singlescale
set wr_vecnames
* ac gain at the tone
ac lin 1 708e6 708e6
wrdata tran_ac.txt v(outp,outn) v(rfin)

* The run settles for 20 ns, then keeps one 83.33 ns period of the 12 MHz grid (59 periods
* of the tone) at a fixed step of 1/8000 of it.
tran 10.416666667p 103.3333333n 20n 10.416666667p
linearize v(outp) v(outn) v(rfin)
wrdata tran.txt v(outp,outn) v(rfin)
.endc
.end
