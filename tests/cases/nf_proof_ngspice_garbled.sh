#!/bin/sh
# ngspice stand-in: every figure of the deck as 1.0 but M3's g_m, which is not a number
sed -n 's/^echo \([a-z_0-9]*\) = .*/\1 = 1.0/p' nf_proof.sp | sed 's/^g_m3 = .*/g_m3 = 2.0e-2.5/'
