# Crossings

Written by `make crossings` (sugiweave/analysis/tables.py) from the run of commit d2a31f8. A row's worst crossing and margin are given only where the row holds at every corner.

| Crossing | MOS | Resistors | Capacitors | VDD (V) | Temperature (C) |
|---|---|---|---|---|---|
| ss_cold_lo | ss | wcs | wcs | 1.08 | -40 |
| ff_hot_lo | ff | bcs | bcs | 1.08 | 85 |
| ss_bcs_lo | ss | bcs | bcs | 1.08 | 27 |
| ss_bcs_hi | ss | bcs | bcs | 1.32 | 27 |
| ff_wcs_lo | ff | wcs | wcs | 1.08 | 27 |
| ff_wcs_hi | ff | wcs | wcs | 1.32 | 27 |

### lna

| Row | Limit | Unit | ss_cold_lo | ff_hot_lo | ss_bcs_lo | ss_bcs_hi | ff_wcs_lo | ff_wcs_hi | Worst | Margin |
|---|---|---|---|---|---|---|---|---|---|---|
| gain_db | >= 16 | dB | 17.06 | 17.35 | 16.57 | 17.43 | 17.8 | 18.65 | ss_bcs_lo | 0.5709 |
| nf_db | <= 4.5 | dB | 2.91 | 4.005 | 3.629 | 3.582 | 3.339 | 3.286 | ff_hot_lo | 0.4953 |
| s11_db | <= -10 | dB | -11.36 | -12.02 | -12.15 | -12.45 | -11.51 | -11.66 | ss_cold_lo | 1.361 |
| idd_ma | <= 8 | mA | 5.741 | 10.34 (miss) | 7.6 | 7.6 | 6.939 | 6.939 | ff_hot_lo | -2.337 |
| nf_stretch_db | <= 3 | dB | 2.91 | 4.005 | 3.629 | 3.582 | 3.339 | 3.286 | stretch, printed | |
| sat_margin_m1_v | >= 0.1 | V | 0.5635 | 0.2845 | 0.451 | 0.5701 | 0.4043 | 0.5269 | ff_hot_lo | 0.1845 |
| sat_margin_m3_v | >= 0.1 | V | 0.1772 | 0.2613 | 0.1926 | 0.2877 | 0.2424 | 0.3405 | ss_cold_lo | 0.07715 |
| dc_offset_mv | <= 20 | mV | 2.114e-06 | 1.82e-06 | 1.356e-09 | 2.191e-06 | 1.579e-08 | 1.342e-06 | ss_bcs_hi | 20 |
| balance_amp_db | <= 0.5 | dB | 6.797e-09 | 4.002e-09 | 6.455e-10 | 3.603e-09 | 1.356e-12 | 3.913e-09 | ss_cold_lo | 0.5 |
| balance_phase_deg | <= 3 | deg | 3.244e-08 | 1.135e-08 | 7.886e-10 | 1.833e-08 | 1.376e-10 | 2.08e-08 | ss_cold_lo | 3 |
| startup_time_us | <= 1 | us | 1.254 (miss) | 0.7016 | 0.812 | 0.7906 | 1.129 (miss) | 1.105 (miss) | ss_cold_lo | -0.2537 |
| startup_error_pct | <= 1 | % | 0.05707 | 0.0006181 | 0.0008511 | 0.0007306 | 0.04258 | 0.04071 | ss_cold_lo | 0.9429 |
| startup_slow_time_us | <= 1 | us | 1.252 (miss) | 0.6734 | 0.7713 | 0.7473 | 1.037 (miss) | 1.018 (miss) | ss_cold_lo | -0.2522 |
| startup_slow_error_pct | <= 1 | % | 0.05668 | 0.0006909 | 0.0007596 | 0.0005946 | 0.03226 | 0.03171 | ss_cold_lo | 0.9433 |

### prims

| Row | Limit | Unit | ss_cold_lo | ff_hot_lo | ss_bcs_lo | ss_bcs_hi | ff_wcs_lo | ff_wcs_hi | Worst | Margin |
|---|---|---|---|---|---|---|---|---|---|---|
| pair_mismatch_pct | <= 0.5 | % | 4.082e-05 | 3.869e-05 | 3.756e-05 | 3.776e-05 | 4.077e-05 | 4.089e-05 | ff_wcs_hi | 0.5 |
| mirror_error_pct | <= 1 | % | 0.02375 | 0.02608 | 0.02411 | 0.02411 | 0.02597 | 0.02597 | ff_hot_lo | 0.9739 |
| res_error_pct | <= 2 | % | 9.085 | 8.681 | 11.35 | 11.35 | 14.13 | 14.13 | held at tt, printed | |
| mim_error_pct | <= 5 | % | 13.28 | 9.129 | 9.149 | 9.149 | 13.3 | 13.3 | held at tt, printed | |
