* LNA two-tone IIP3
.param vdd=1.2
* Tone EMF peak for -35 dBm available from 50 ohm, sqrt(8 * 50 ohm * P).
.param tone_v=0.01124683

* two tones, fixture and LNA
Vdd vdd 0 {vdd}
Vtone1 src mid dc 0 sin(0 {tone_v} 708e6)
Vtone2 mid 0 dc 0 sin(0 {tone_v} 720e6)
Rsrc src rfin 50
.include balun.inc
Xdut vdd 0 inp inn outp outn lna

.control
set num_threads=1
* tables for sugiweave.measure.iip3
set wr_singlescale
set wr_vecnames
* Both tones and both IM3 products (696, 732 MHz) lie on the 12 MHz grid. The run settles for
* 300 ns, then keeps one 83.33 ns grid period at a fixed step of 1/16000 of it. The gate
* networks start from their DC point and settle with R3 C1 (120 ns), and what is left of that
* after 100 ns stood within 30 dB of the IM3 products at -35 dBm.
tran 5.2083333333p 383.3333333n 300n 5.2083333333p
linearize v(outp) v(outn) v(src)
wrdata iip3_1.txt v(outp,outn) v(src)

* -30 dBm a tone
alterparam tone_v=0.02
reset
tran 5.2083333333p 383.3333333n 300n 5.2083333333p
linearize v(outp) v(outn) v(src)
wrdata iip3_2.txt v(outp,outn) v(src)
.endc
.end
