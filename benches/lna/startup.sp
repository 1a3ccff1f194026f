* LNA start-up
.param vdd=1.2

* ramped supply, fixture and LNA
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vrf src 0 0
Rsrc src rfin 50
.include balun.inc
Xdut vdd 0 inp inn outp outn lna

.control
set num_threads=1
* target point at full vdd
op
let i1_op = i(va)
let op_on = i1_op gt 1e-6
* op's vectors are gone once tran makes its plot, so they are kept in shell variables.
set i1_op = $&i1_op
set op_on = $&op_on

* An operating point with no current in M1 (op fell back to the ramp's start) gets no figure.
if $op_on gt 0.5
  * start-up from 0 V
  tran 2n 4u
  let i1 = i(va)
  let i1_end = i1[length(i1) - 1]
  let end_error_pct = 100 * abs(i1_end / $i1_op - 1)
  let i1_90 = 0.9 * $i1_op
  meas tran t90 when i1=$&i1_90 rise=1
  let startup_time_us = t90 * 1e6
  let i1_op_ma = $i1_op * 1e3
  let i1_end_ma = i1_end * 1e3
  echo i1_op_ma = $&i1_op_ma
  echo i1_end_ma = $&i1_end_ma
  echo startup_error_pct = $&end_error_pct
  echo startup_time_us = $&startup_time_us
else
  echo startup bench: M1 carries no current at the operating point and gets no figure
end
.endc
.end
