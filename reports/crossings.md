# Crossings

Written by `make crossings` (sugiweave/analysis/tables.py) from the run of commit d4802a1. A row's worst crossing and margin are given only where the row holds at every corner.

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
| gain_db | >= 16 | dB | 17.07 | 17.36 | 16.57 | 17.44 | 17.8 | 18.66 | ss_bcs_lo | 0.5725 |
| nf_db | <= 4.5 | dB | 2.925 | 4.023 | 3.651 | 3.601 | 3.353 | 3.299 | ff_hot_lo | 0.4774 |
| s11_db | <= -10 | dB | -11.37 | -12.03 | -12.15 | -12.46 | -11.51 | -11.66 | ss_cold_lo | 1.366 |
| idd_ma | <= 8 | mA | 5.741 | 10.34 (miss) | 7.6 | 7.6 | 6.94 | 6.94 | ff_hot_lo | -2.339 |
| nf_stretch_db | <= 3 | dB | 2.925 | 4.023 | 3.651 | 3.601 | 3.353 | 3.299 | stretch, printed | |
| sat_margin_m1_v | >= 0.1 | V | 0.5634 | 0.2844 | 0.451 | 0.5701 | 0.4042 | 0.5268 | ff_hot_lo | 0.1844 |
| sat_margin_m3_v | >= 0.1 | V | 0.1772 | 0.2614 | 0.1927 | 0.2877 | 0.2425 | 0.3406 | ss_cold_lo | 0.07716 |
| dc_offset_mv | <= 20 | mV | 2.141e-06 | 4.29e-10 | 1.189e-08 | 2.192e-06 | 1.135e-10 | 1.809e-08 | ss_bcs_hi | 20 |
| load_density_ma_per_um | <= 0.6 | mA/um | 0.1611 | 0.2883 | 0.2236 | 0.2854 | 0.2113 | 0.263 | ff_hot_lo | 0.3117 |
| balance_amp_db | <= 0.5 | dB | 7.358e-09 | 1.215e-12 | 2.596e-12 | 3.345e-09 | 3.722e-13 | 8.448e-13 | ss_cold_lo | 0.5 |
| balance_phase_deg | <= 3 | deg | 3.276e-08 | 1.695e-10 | 1.572e-10 | 1.798e-08 | 1.371e-10 | 6.718e-11 | ss_cold_lo | 3 |
| startup_time_us | <= 1 | us | 0.3226 | 0.192 | 0.2165 | 0.2052 | 0.2895 | 0.2746 | ss_cold_lo | 0.6774 |
| startup_error_pct | <= 1 | % | 7.695e-06 | 7.009e-05 | 4.04e-05 | 8.322e-05 | 0.0001565 | 4.403e-05 | ff_wcs_lo | 0.9998 |
| startup_slow_time_us | <= 1 | us | 0.348 | 0.2121 | 0.2226 | 0.2132 | 0.3063 | 0.2978 | ss_cold_lo | 0.652 |
| startup_slow_error_pct | <= 1 | % | 5.296e-05 | 0.0001793 | 0.0003204 | 0.0003667 | 0.0005735 | 0.0009034 | ff_wcs_hi | 0.9991 |

### prims

| Row | Limit | Unit | ss_cold_lo | ff_hot_lo | ss_bcs_lo | ss_bcs_hi | ff_wcs_lo | ff_wcs_hi | Worst | Margin |
|---|---|---|---|---|---|---|---|---|---|---|
| pair_mismatch_pct | <= 0.5 | % | 4.082e-05 | 3.869e-05 | 3.756e-05 | 3.776e-05 | 4.077e-05 | 4.089e-05 | ff_wcs_hi | 0.5 |
| mirror_error_pct | <= 1 | % | 0.02375 | 0.02608 | 0.02411 | 0.02411 | 0.02597 | 0.02597 | ff_hot_lo | 0.9739 |
| res_error_pct | <= 2 | % | 9.085 | 8.681 | 11.35 | 11.35 | 14.13 | 14.13 | held at tt, printed | |
| mim_error_pct | <= 5 | % | 13.28 | 9.129 | 9.149 | 9.149 | 13.3 | 13.3 | held at tt, printed | |
