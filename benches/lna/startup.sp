* startup: the supply ramps from 0 to vdd in 1 us; the bias must start and settle
.param vdd=1.2

Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vrf src 0 0
Rsrc src rfin 50
.include balun.inc
Xdut vdd 0 inp inn outp outn lna

.control
set num_threads=1
* the operating point the ramp must reach (op takes the source's dc value); op's vectors
* are gone once tran makes its plot, so the value is kept in a shell variable
op
let i1_op = i(va)
let op_on = i1_op gt 1e-6
set i1_op = $&i1_op
set op_on = $&op_on

* tran starts from the ramp's 0 V, with every node at 0
* An operating point with no current in M1 (op fell back to the ramp's start) gets no figure.
if $op_on gt 0.5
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
