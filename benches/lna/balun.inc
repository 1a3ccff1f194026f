* LNA BENCH FIXTURE
* Every element here is ideal, so this file belongs in benches only. Each LNA bench includes
* it after its source, which drives rfin.

* IDEAL 1:1 BALUN, CENTRE TAP ON VDD
* Each half-winding carries half the primary voltage, and the primary current is half the
* difference of the half-winding currents. The DC bias through the centre tap therefore puts
* nothing on the source. Va and Vb read the currents into inp and inn (M1's and M2's).
* Vct is the common-mode drive in series with the centre tap. Only cmrr.sp turns its AC on,
* so both inputs move together while the core's own supply stays quiet.
Vct ct vdd dc 0 ac 0
Ebal_a bal_a ct rfin 0 0.5
Va bal_a inp 0
Fbal_a rfin 0 Va 0.5
Ebal_b ct bal_b rfin 0 0.5
Vb bal_b inn 0
Fbal_b rfin 0 Vb -0.5

* PADS AND THE NEXT STAGE
Cpad_p inp 0 300f
Cpad_n inn 0 300f
Cload_p outp 0 100f
Cload_n outn 0 100f
