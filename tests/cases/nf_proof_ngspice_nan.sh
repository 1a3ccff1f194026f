#!/bin/sh
# ngspice stand-in: every figure of the deck as 1.0 but the NF at 170 MHz, which is nan
sed -n 's/^echo \([a-z_0-9]*\) = .*/\1 = 1.0/p' nf_proof.sp | sed 's/^nf_sim_170mhz_db = .*/nf_sim_170mhz_db = nan/'
