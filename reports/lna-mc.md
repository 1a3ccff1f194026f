# LNA over mismatch

Written by `make mc-table` (sugiweave/analysis/tables.py) from the run of commit abaa82f.

| Row | Limit | Unit | Where | Samples | Mean | Sigma | Worst | Worst sample |
|---|---|---|---|---|---|---|---|---|
| gain_mc_db | >= 16 | dB | tt | 40 | 17.59 | 0.09844 | 17.35 | 29 |
| nf_mc_db | <= 4.5 | dB | tt | 40 | 3.463 | 0.01119 | 3.486 | 29 |
| cmrr_db | >= 50 | dB | tt | 40 | 54.23 | 8.056 | 43.87 | 8 |
| idd_mc_ma | <= 8 | mA | ff_hot_lo vdd=1.2 | 40 | 10.32 | 0.3833 | 11.27 | 13 |
| idd_mc_ma | <= 8 | mA | ss_bcs_lo vdd=1.2 | 40 | 7.566 | 0.2205 | 8.108 | 13 |
| s11_mc_db | <= -10 | dB | ss_hot | 40 | -11.17 | 0.05571 | -11.01 | 15 |
