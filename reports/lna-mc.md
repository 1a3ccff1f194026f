# LNA over mismatch

Written by `make mc-table` (sugiweave/analysis/tables.py) from the run of commit 9e86d7e.

| Row | Limit | Unit | Where | Samples | Mean | Sigma | Worst | Worst sample |
|---|---|---|---|---|---|---|---|---|
| gain_mc_db | >= 16 | dB | tt | 40 | 17.6 | 0.09519 | 17.44 | 14 |
| nf_mc_db | <= 4.5 | dB | tt | 40 | 3.447 | 0.008421 | 3.466 | 32 |
| cmrr_db | >= 50 | dB | tt | 40 | 54.23 | 7.692 | 43.95 | 6 |
| idd_mc_ma | <= 8 | mA | ff_hot_lo vdd=1.2 | 40 | 10.31 | 0.3343 | 11.01 | 17 |
| idd_mc_ma | <= 8 | mA | ss_bcs_lo vdd=1.2 | 40 | 7.604 | 0.2089 | 7.996 | 17 |
| s11_mc_db | <= -10 | dB | ss_hot | 40 | -11.18 | 0.05186 | -11.08 | 37 |
