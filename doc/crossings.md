# Crossings

The specification's ranges allow corners beyond the five locked ones. This table holds every
row of the sign-off configuration at those crossings, on the cells as committed. It was
written by `crossings/table.py` from the run of `make crossings`, which calls `signoff sim crossings/lpf3.toml ac thd wakeup power powerdown noise bodybias function offset startup cmfb auxloop --corner ss_1v98_cold,ss_1v98_hot,ff_1v62_cold,ff_1v62_hot,ff_rc_high_cold,ff_rc_high_hot,ss_rc_low_cold,ss_rc_low_27c --samples 0 -j 7 --out build/crossings`.
Stretch rows gate nothing and are marked so. A row missed here stands in `signoff/pending`
with its figure and reason.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v98_cold | ss | 1.98 V | -40 C | high |
| ss_1v98_hot | ss | 1.98 V | 85 C | high |
| ff_1v62_cold | ff | 1.62 V | -40 C | low |
| ff_1v62_hot | ff | 1.62 V | 85 C | low |
| ff_rc_high_cold | ff | 1.98 V | -40 C | high |
| ff_rc_high_hot | ff | 1.98 V | 85 C | high |
| ss_rc_low_cold | ss | 1.62 V | -40 C | low |
| ss_rc_low_27c | ss | 1.62 V | 27 C | low |

## Rows

| Row | Limit | ss_1v98_cold | ss_1v98_hot | ff_1v62_cold | ff_1v62_hot | ff_rc_high_cold | ff_rc_high_hot | ss_rc_low_cold | ss_rc_low_27c |
|---|---|---|---|---|---|---|---|---|---|
| f3db (MHz) | at least 3 and at most 5 | 3.086 met | 3.052 met | 4.926 met | 4.728 met | 2.947 missed | 2.893 missed | 5.127 missed | 5.099 missed |
| dc_gain (dB) | at least -1 and at most 1 | 0.001719 met | -0.0971 met | 0.05725 met | -0.1108 met | 0.1379 met | 0.008049 met | -0.08853 met | -0.2075 met |
| rejection (dB) | at least 22 | 37.15 met | 37.41 met | 24.95 met | 25.45 met | 38.62 met | 38.77 met | 23.64 met | 23.6 met |
| thd (dB) | at most -40 | -50.06 met | -60.85 met | -56.34 met | -67.9 met | -47.34 met | -57.33 met | -59.64 met | -67.08 met |
| wakeup (us) | at most 3 | 1.278 met | 1.12 met | 0.7648 met | 0.7574 met | 1.287 met | 1.22 met | 0.6967 met | 0.726 met |
| supply_power (mW) | at most 1.2 | 0.861 (not judged here) | 1.335 (not judged here) | 0.9231 (not judged here) | 1.474 (not judged here) | 0.7663 (not judged here) | 1.155 (not judged here) | 1.059 (not judged here) | 1.443 (not judged here) |
| powerdown_current (uA) | at most 2 | 0.000391 (not judged here) | 0.00416 (not judged here) | 0.0002884 (not judged here) | 0.06995 (not judged here) | 0.0005123 (not judged here) | 0.1029 (not judged here) | 0.000242 (not judged here) | 0.0003177 (not judged here) |
| body_bias (mV) | at most 300 | 119.4 met | 117.5 met | 118.2 met | 52.12 met | 96.38 met | 157.6 met | 147.2 met | 150.2 met |
| f3db_mismatch (MHz) | at least 3 and at most 5 | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here |
| dc_gain_mismatch (dB) | at least -1 and at most 1 | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here |
| rejection_mismatch (dB) | at least 22 | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here |
| noise (uVrms) | at most 250 | 211.4 met (stretch) | 278.7 missed (stretch) | 155.5 met (stretch) | 215 met (stretch) | 213.7 met (stretch) | 284.8 missed (stretch) | 156 met (stretch) | 192.9 met (stretch) |
| wakeup_fast (us) | at most 1 | 1.278 missed (stretch) | 1.12 missed (stretch) | 0.7648 met (stretch) | 0.7574 met (stretch) | 1.287 missed (stretch) | 1.22 missed (stretch) | 0.6967 met (stretch) | 0.726 met (stretch) |
| offset (mV) | reported | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here |
| function_gain_tt (dB) | at least -1 and at most 1 | 0.01847 (not judged here) | -0.07066 (not judged here) | 0.05764 (not judged here) | -0.09871 (not judged here) | 0.1446 (not judged here) | 0.03048 (not judged here) | -0.08753 (not judged here) | -0.1983 (not judged here) |
| function_rejection_tt (dB) | at least 22 | 37.32 (not judged here) | 37.49 (not judged here) | 25.1 (not judged here) | 25.52 (not judged here) | 38.82 (not judged here) | 38.87 (not judged here) | 23.78 (not judged here) | 23.68 (not judged here) |
| function_gain (dB) | at least -1 and at most 1 | 0.01847 met | -0.07066 met | 0.05764 met | -0.09871 met | 0.1446 met | 0.03048 met | -0.08753 met | -0.1983 met |
| function_rejection (dB) | at least 22 | 37.32 met | 37.49 met | 25.1 met | 25.52 met | 38.82 met | 38.87 met | 23.78 met | 23.68 met |
| cmfb_stability (deg) | at least 45 | 88.48 met | 87.79 met | 86.88 met | 85.97 met | 88.6 met | 87.94 met | 86.53 met | 86.19 met |
| aux_stability (deg) | at least 45 | 84.54 met | 75.96 met | 77.96 met | 69.62 met | 75.46 met | 69.73 met | 112.1 met | 90.67 met |
| startup (us) | at most 3 | 0.2465 met | 0.2344 met | 0.2215 met | 0.2534 met | 0.2394 met | 0.2714 met | 0.2265 met | 0.306 met |
| model_agreement (%) | at most 5 | no testbench yet | no testbench yet | no testbench yet | no testbench yet | no testbench yet | no testbench yet | no testbench yet | no testbench yet |

The block testbenches below ran on the schematic with `signoff sim crossings/lpf3.toml core buffer --corner ss_1v98_cold,ss_1v98_hot,ff_1v62_cold,ff_1v62_hot,ff_rc_high_cold,ff_rc_high_hot,ss_rc_low_cold,ss_rc_low_27c --samples 0 --schematic -j 8 --out build/crossings_design`.

## Design testbench core

| Figure | ss_1v98_cold | ss_1v98_hot | ff_1v62_cold | ff_1v62_hot | ff_rc_high_cold | ff_rc_high_hot | ss_rc_low_cold | ss_rc_low_27c |
|---|---|---|---|---|---|---|---|---|
| beta_loop_dc | 0.6042 | 0.6322 | 0.6179 | 0.6484 | 0.5914 | 0.6137 | 0.6322 | 0.6469 |
| core_supply_ua | 153.8 | 233.8 | 205.9 | 319.3 | 134 | 198.5 | 240.1 | 319.7 |
| crossing_phase | -125.5 | -117.2 | -125.5 | -116.2 | -128.2 | -119.6 | -121.5 | -114.8 |
| crossover_hz | 3.416e+06 | 3.08e+06 | 4.269e+06 | 3.813e+06 | 3.297e+06 | 3.026e+06 | 4.089e+06 | 3.712e+06 |
| crossover_mhz | 3.416 | 3.08 | 4.269 | 3.813 | 3.297 | 3.026 | 4.089 | 3.712 |
| current_at_ready | 5.194e-05 | 3.545e-05 | 3.597e-05 | 2.791e-05 | 6.478e-05 | 4.672e-05 | 2.881e-05 | 2.5e-05 |
| gm_m1_us | 450.4 | 427.3 | 555.5 | 523 | 425.4 | 406.1 | 587.9 | 571.5 |
| gm_pair_r | 0.8705 | 0.8698 | 0.8625 | 0.8553 | 0.8766 | 0.8815 | 0.8566 | 0.8529 |
| gm_pair_us | 90.09 | 85.46 | 111.2 | 104.6 | 85.1 | 81.22 | 117.7 | 114.4 |
| gm_r | 0.8703 | 0.8698 | 0.8621 | 0.8549 | 0.8763 | 0.8814 | 0.856 | 0.8524 |
| impedance_dc | 5541 | 6283 | 4652 | 5364 | 5683 | 6295 | 4568 | 4892 |
| impedance_peaking | 1.022 | 1 | 1.016 | 1 | 1.044 | 1.002 | 1.001 | 1 |
| loop_gain_db | 67.1 | 59.78 | 62.67 | 54.89 | 66.47 | 63.97 | 59.01 | 52.4 |
| phase_margin_deg | 54.54 | 62.78 | 54.54 | 63.82 | 51.77 | 60.38 | 58.47 | 65.18 |
| powerdown_control_na | 0.1109 | 1.243 | 0.4259 | 24.86 | 0.5953 | 29.87 | 0.04474 | 0.05739 |
| powerdown_core_na | 0.05462 | 0.2751 | 0.4773 | 1.355 | 0.4844 | 1.515 | 0.03788 | 0.04254 |
| powerdown_output_na | 0.004652 | 0.02417 | 0.03268 | 0.02106 | 0.004784 | 0.02403 | 0.003029 | 0.00337 |
| r_kohm | 1.932 | 2.036 | 1.552 | 1.635 | 2.06 | 2.171 | 1.456 | 1.491 |
| ramp20_settled_vdd | 1.98 | 1.426 | 1.47 | 1.348 | 1.98 | 1.458 | 1.515 | 1.488 |
| ready_delay_ns | 0.394 | 0.119 | 0.534 | 0.1 | 0.186 | 0.072 | 0.842 | 0.513 |
| ready_fall | 2.502e-06 | 2.502e-06 | 2.502e-06 | 2.502e-06 | 2.502e-06 | 2.502e-06 | 2.503e-06 | 2.503e-06 |
| ready_share | 1.848 | 0.8297 | 0.9411 | 0.4682 | 2.656 | 1.293 | 0.6401 | 0.4146 |
| release_peak | 5.583 | 5.273 | 2.259 | 2.064 | 6.231 | 6.056 | 1.797 | 1.857 |
| run_fall | 2.502e-06 | 2.502e-06 | 2.502e-06 | 2.502e-06 | 2.501e-06 | 2.502e-06 | 2.502e-06 | 2.502e-06 |
| run_rise | 1.002e-06 | 1.002e-06 | 1.002e-06 | 1.002e-06 | 1.002e-06 | 1.001e-06 | 1.002e-06 | 1.002e-06 |
| settled_ramp1 | 1.139e-06 | 1.078e-06 | 1.151e-06 | 1.109e-06 | 1.16e-06 | 1.081e-06 | 1.163e-06 | 1.192e-06 |
| settled_ramp20 | 2.002e-05 | 1.441e-05 | 1.814e-05 | 1.664e-05 | 2.003e-05 | 1.473e-05 | 1.871e-05 | 1.837e-05 |
| settled_release | 1.248e-06 | 1.236e-06 | 1.242e-06 | 1.256e-06 | 1.241e-06 | 1.274e-06 | 1.229e-06 | 1.31e-06 |
| startup_ramp1_us | 0.1386 | 0.07758 | 0.1509 | 0.1085 | 0.1603 | 0.08082 | 0.1633 | 0.192 |
| startup_release_us | 0.2467 | 0.2339 | 0.2401 | 0.2545 | 0.2391 | 0.2724 | 0.2269 | 0.3076 |
| unit_current_ua | 7.025 | 10.68 | 9.555 | 14.9 | 6.098 | 9.035 | 11.25 | 15.07 |
| vsd_mirror | 0.2561 | 0.4083 | 0.2445 | 0.3416 | 0.2328 | 0.3663 | 0.2349 | 0.2835 |

## Design testbench buffer

| Figure | ss_1v98_cold | ss_1v98_hot | ff_1v62_cold | ff_1v62_hot | ff_rc_high_cold | ff_rc_high_hot | ss_rc_low_cold | ss_rc_low_27c |
|---|---|---|---|---|---|---|---|---|
| dc_gain_db | -0.1778 | -0.2023 | -0.1828 | -0.2142 | -0.1657 | -0.1773 | -0.2098 | -0.2471 |
| f3db_mhz | 87.84 | 96.65 | 116.1 | 128.8 | 79.87 | 86.16 | 128.9 | 141.2 |
| follower_gds | 6.59e-06 | 7.262e-06 | 9.712e-06 | 1.081e-05 | 6.184e-06 | 6.759e-06 | 1.038e-05 | 1.127e-05 |
| follower_gm | 0.0005873 | 0.0006447 | 0.0007736 | 0.0008554 | 0.0005332 | 0.0005747 | 0.0008587 | 0.0009365 |
| output_cm | 0.2898 | 0.3329 | 0.3232 | 0.3597 | 0.3478 | 0.3957 | 0.2635 | 0.2817 |
| rejection_12mhz_db | 0.08027 | 0.06638 | 0.04607 | 0.03743 | 0.09693 | 0.08339 | 0.03738 | 0.03115 |
| sink_current | 6.617e-06 | 1.022e-05 | 9.086e-06 | 1.433e-05 | 5.819e-06 | 8.771e-06 | 1.054e-05 | 1.42e-05 |
| sink_margin | 0.1731 | 0.1495 | 0.1963 | 0.1571 | 0.2374 | 0.2254 | 0.1277 | 0.1005 |
| sink_vdsat | 0.09228 | 0.159 | 0.1024 | 0.1782 | 0.0859 | 0.1458 | 0.1114 | 0.157 |
| thd_db | -98.69 | -93.78 | -101.8 | -94.66 | -107.3 | -104.1 | -90.57 | -85.15 |
