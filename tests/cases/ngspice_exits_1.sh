#!/bin/sh
# ngspice stand-in: every figure of the deck as 1.0, then a failed exit
sed -n 's/^echo \([a-z_]*\) = .*/\1 = 1.0/p' pair_cap.sp
exit 1
