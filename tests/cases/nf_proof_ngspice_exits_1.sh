#!/bin/sh
# ngspice stand-in: every figure of the deck as 1.0, then a failed exit
sed -n 's/^echo \([a-z_0-9]*\) = .*/\1 = 1.0/p' nf_proof.sp
exit 1
