#!/bin/sh
# ngspice stand-in: every figure of the deck as 1.0 but the n pair's gate capacitances
sed -n 's/^echo \([a-z_]*\) = .*/\1 = 1.0/p' pair_cap.sp | grep -v '^cap_n_g'
