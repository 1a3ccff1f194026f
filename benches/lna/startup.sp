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
set i1_op = $&i1_op

* tran starts from the ramp's 0 V, with every node at 0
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
.endc
.end
