#!/bin/sh
# ngspice stand-in: every figure of the deck as 1.0 but the worst, which is nan
sed -n 's/^echo \([a-z_]*\) = .*/\1 = 1.0/p' pair_cap.sp | sed 's/^cap_balance_pct = .*/cap_balance_pct = nan/'
