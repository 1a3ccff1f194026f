#!/bin/sh
# ngspice stand-in: every figure of the deck as 1.0 but the NF at 708 MHz, which is missing
sed -n 's/^echo \([a-z_0-9]*\) = .*/\1 = 1.0/p' nf_proof.sp | grep -v '^nf_sim_708mhz_db '
