* LNA start-up
.param vdd=1.2 ramp=1u

* ramped supply, fixture and LNA
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vrf src 0 0
Rsrc src rfin 50
.include balun.inc
Xdut vdd 0 inp inn outp outn lna

* ZERO-CURRENT HOLD
* At 0 V of supply every node at 0 V is already the reference's zero-current state, so the
* transients start there (uic) and an initial condition would add nothing. A loop without its
* start-up is still started by a 1 us or a 100 us ramp. The switches therefore keep the pmos
* gates (nl) at the supply and the nmos gates (nr) at 0 V until the ramp ends, and from then
* on only the start-up can start the loop.
Vhold hold 0 dc 0 pwl(0 1 {ramp} 1 {ramp + 1n} 0)
Shold_p vdd xdut.xbias.nl hold 0 hold_switch
Shold_n xdut.xbias.nr 0 hold 0 hold_switch
.model hold_switch sw vt=0.5 ron=1 roff=1e12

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
  let i1_op_ma = $i1_op * 1e3
  echo i1_op_ma = $&i1_op_ma

  * Each ramp's figures are the time from the ramp's end until M1's current first reaches 90 %
  * of the operating point, and M1's error 3 us after the ramp.
  foreach ramp 1 100
    if $ramp lt 10
      set figure = startup
      set step = 2n
    else
      set figure = startup_slow
      set step = 10n
    end
    alterparam ramp = {$ramp}u
    reset
    let stop = ($ramp + 3) * 1e-6
    tran $step $&stop uic

    let ramp_end = $ramp * 1e-6
    let i1 = i(va)
    let i1_90 = 0.9 * $i1_op
    let i1_end = i1[length(i1) - 1]
    meas tran i1_held find i1 at=$&ramp_end
    let held = i1_held lt 0.01 * $i1_op
    let reached = vecmax(i1) ge i1_90

    * A netlist without the held nodes gets dangling ones, and M1 then starts with the ramp.
    if held
      let end_error_pct = 100 * abs(i1_end / $i1_op - 1)
      echo {$figure}_error_pct = $&end_error_pct
      if reached
        meas tran t90 when i1=$&i1_90 rise=1 td=$&ramp_end
        let time_us = (t90 - ramp_end) * 1e6
        echo {$figure}_time_us = $&time_us
      else
        echo startup bench: M1 stays under 90 % for 3 us after the $ramp us ramp and gets no figure
      end
    else
      echo startup bench: M1 is not held off during the $ramp us ramp and gets no figure
    end
  end
else
  echo startup bench: M1 carries no current at the operating point and gets no figure
end
.endc
.end
