# Crossings

The specification's ranges allow corners beyond the five locked ones. This table holds every
row of the sign-off configuration at those crossings, on the cells as committed. It was
written by `crossings/table.py` from the run of `make crossings`, which calls `signoff sim crossings/lpf3.toml ac thd wakeup power powerdown noise bodybias function offset startup cmfb auxloop model --corner ss_1v98_cold,ss_1v98_hot,ff_1v62_cold,ff_1v62_hot,ff_rc_high_cold,ff_rc_high_hot,ss_rc_low_cold,ss_rc_low_27c,ss_rc_low_hot --samples 0 -j 7 --out build/crossings`.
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
| ss_rc_low_hot | ss | 1.62 V | 85 C | low |

## Rows

| Row | Limit | ss_1v98_cold | ss_1v98_hot | ff_1v62_cold | ff_1v62_hot | ff_rc_high_cold | ff_rc_high_hot | ss_rc_low_cold | ss_rc_low_27c | ss_rc_low_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| f3db (MHz) | at least 3 and at most 5 | 3.181 met | 3.032 met | 4.979 met | 4.682 met | 2.98 missed | 2.871 missed | 5.295 missed | 5.141 missed | 4.777 met |
| dc_gain (dB) | at least -1 and at most 1 | -0.1276 met | 0.06296 met | -0.04278 met | 0.1566 met | -0.1726 met | -0.07116 met | 0.03273 met | 0.1772 met | 0.2174 met |
| rejection (dB) | at least 22 | 36.69 met | 37.05 met | 24 met | 25.02 met | 38.07 met | 38.36 met | 22.74 met | 22.94 met | 24.73 met |
| thd (dB) | at most -40 | -55.38 met | -66.27 met | -61.63 met | -73.02 met | -52.66 met | -62.91 met | -64.91 met | -72.08 met | -60.96 met |
| wakeup (us) | at most 3 | 0.8585 met | 0.809 met | 0.4829 met | 0.4723 met | 0.8483 met | 0.7848 met | 0.4861 met | 0.4796 met | 0.5584 met |
| supply_power (mW) | at most 1.2 | 0.7747 (not judged here) | 1.222 (not judged here) | 0.8665 (not judged here) | 1.395 (not judged here) | 0.6818 (not judged here) | 1.048 (not judged here) | 1.005 (not judged here) | 1.37 (not judged here) | 1.644 (not judged here) |
| powerdown_current (uA) | at most 2 | 0.0005317 (not judged here) | 0.003928 (not judged here) | 0.0003592 (not judged here) | 0.06435 (not judged here) | 0.0006451 (not judged here) | 0.097 (not judged here) | 0.0003192 (not judged here) | 0.0003797 (not judged here) | 0.002961 (not judged here) |
| body_bias (mV) | at most 300 | 119.3 met | 77.76 met | 118.8 met | 54.93 met | 96.71 met | 127.5 met | 147.1 met | 119.1 met | 93.77 met |
| f3db_mismatch (MHz) | at least 3 and at most 5 | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here |
| dc_gain_mismatch (dB) | at least -1 and at most 1 | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here |
| rejection_mismatch (dB) | at least 22 | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here |
| noise (uVrms) | at most 250 | 176.5 met (stretch) | 238.7 met (stretch) | 138.4 met (stretch) | 186.7 met (stretch) | 185.8 met (stretch) | 252.1 missed (stretch) | 138.6 met (stretch) | 163.3 met (stretch) | 186.3 met (stretch) |
| wakeup_fast (us) | at most 1 | 0.8585 met (stretch) | 0.809 met (stretch) | 0.4829 met (stretch) | 0.4723 met (stretch) | 0.8483 met (stretch) | 0.7848 met (stretch) | 0.4861 met (stretch) | 0.4796 met (stretch) | 0.5584 met (stretch) |
| offset (mV) | reported | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here | not judged here |
| function_gain_tt (dB) | at least -1 and at most 1 | -0.1242 (not judged here) | 0.05275 (not judged here) | -0.04438 (not judged here) | 0.155 (not judged here) | -0.18 (not judged here) | -0.08772 (not judged here) | 0.03639 (not judged here) | 0.1787 (not judged here) | 0.2039 (not judged here) |
| function_rejection_tt (dB) | at least 22 | 36.83 (not judged here) | 37.09 (not judged here) | 24.1 (not judged here) | 25.05 (not judged here) | 38.21 (not judged here) | 38.4 (not judged here) | 22.84 (not judged here) | 22.99 (not judged here) | 24.76 (not judged here) |
| function_gain (dB) | at least -1 and at most 1 | -0.1242 met | 0.05275 met | -0.04438 met | 0.155 met | -0.18 met | -0.08772 met | 0.03639 met | 0.1787 met | 0.2039 met |
| function_rejection (dB) | at least 22 | 36.83 met | 37.09 met | 24.1 met | 25.05 met | 38.21 met | 38.4 met | 22.84 met | 22.99 met | 24.76 met |
| cmfb_stability (deg) | at least 45 | 82.98 met | 80.77 met | 77.94 met | 75.81 met | 82.98 met | 80.6 met | 78.5 met | 77.09 met | 77.47 met |
| aux_stability (deg) | at least 45 | 61.67 met | 63.29 met | 61.14 met | 57.24 met | 63.03 met | 60.55 met | 63.96 met | 66.52 met | 67.29 met |
| startup (us) | at most 3 | 0.2306 met | 0.2266 met | 0.1593 met | 0.2431 met | 0.2269 met | 0.1904 met | 0.2153 met | 0.2931 met | 0.3338 met |
| model_agreement (%) | at most 5 | 0.6178 met | 0.1226 met | 0.1038 met | 0.1428 met | 0.6029 met | 0.1832 met | 0.2689 met | 0.0306 met | 0.3278 met |

The block testbenches below ran on the schematic with `signoff sim crossings/lpf3.toml core buffer pair_transfer --corner ss_1v98_cold,ss_1v98_hot,ff_1v62_cold,ff_1v62_hot,ff_rc_high_cold,ff_rc_high_hot,ss_rc_low_cold,ss_rc_low_27c,ss_rc_low_hot --samples 0 --schematic -j 8 --out build/crossings_design`.

## Design testbench core

| Figure | ss_1v98_cold | ss_1v98_hot | ff_1v62_cold | ff_1v62_hot | ff_rc_high_cold | ff_rc_high_hot | ss_rc_low_cold | ss_rc_low_27c | ss_rc_low_hot |
|---|---|---|---|---|---|---|---|---|---|
| beta_loop_dc | 0.6042 | 0.6322 | 0.6179 | 0.6484 | 0.5914 | 0.6137 | 0.6322 | 0.6469 | 0.6594 |
| core_supply_ua | 143.6 | 218.1 | 192 | 297.4 | 125.2 | 185.3 | 223.6 | 297.4 | 351.9 |
| crossing_phase | -123.7 | -115.8 | -123.8 | -114.8 | -126.5 | -118.1 | -120 | -113.5 | -109.6 |
| crossover_hz | 3.467e+06 | 3.11e+06 | 4.333e+06 | 3.849e+06 | 3.356e+06 | 3.062e+06 | 4.143e+06 | 3.744e+06 | 3.377e+06 |
| crossover_mhz | 3.467 | 3.11 | 4.333 | 3.849 | 3.356 | 3.062 | 4.143 | 3.744 | 3.377 |
| current_at_ready | 5.492e-05 | 3.821e-05 | 3.725e-05 | 2.999e-05 | 6.843e-05 | 4.905e-05 | 3.025e-05 | 2.649e-05 | 2.299e-05 |
| gm_m1_us | 450.4 | 427.3 | 555.5 | 523 | 425.4 | 406.1 | 587.9 | 571.5 | 548 |
| gm_pair_r | 0.8705 | 0.8698 | 0.8625 | 0.8553 | 0.8766 | 0.8815 | 0.8566 | 0.8529 | 0.8407 |
| gm_pair_us | 90.09 | 85.46 | 111.2 | 104.6 | 85.1 | 81.22 | 117.7 | 114.4 | 109.7 |
| gm_r | 0.8703 | 0.8698 | 0.8621 | 0.8549 | 0.8763 | 0.8814 | 0.856 | 0.8524 | 0.8401 |
| impedance_dc | 5541 | 6283 | 4652 | 5364 | 5683 | 6295 | 4568 | 4892 | 5285 |
| impedance_peaking | 1.013 | 1 | 1.009 | 1 | 1.032 | 1 | 1 | 1 | 1 |
| loop_gain_db | 67.1 | 59.78 | 62.67 | 54.89 | 66.47 | 63.97 | 59.01 | 52.4 | 45.79 |
| phase_margin_deg | 56.26 | 64.21 | 56.17 | 65.23 | 53.5 | 61.9 | 59.99 | 66.55 | 70.39 |
| powerdown_control_na | 0.5659 | 1.243 | 0.4259 | 24.86 | 0.5953 | 29.87 | 0.04474 | 0.05739 | 1.089 |
| powerdown_core_na | 0.4814 | 0.2677 | 0.4546 | 1.348 | 0.484 | 1.508 | 0.03783 | 0.04244 | 0.2383 |
| powerdown_output_na | 0.004399 | 0.02417 | 0.03268 | 0.02106 | 0.004784 | 0.02403 | 0.003029 | 0.00337 | 0.02106 |
| r_kohm | 1.932 | 2.036 | 1.552 | 1.635 | 2.06 | 2.171 | 1.456 | 1.491 | 1.533 |
| ramp20_settled_vdd | 1.98 | 1.427 | 1.47 | 1.348 | 1.98 | 1.458 | 1.516 | 1.488 | 1.416 |
| ready_delay_ns | 0.394 | 0.118 | 0.534 | 0.1 | 0.186 | 0.072 | 0.841 | 0.513 | 0.285 |
| ready_fall | 2.502e-06 | 2.502e-06 | 2.502e-06 | 2.502e-06 | 2.502e-06 | 2.502e-06 | 2.503e-06 | 2.503e-06 | 2.503e-06 |
| ready_share | 1.954 | 0.8942 | 0.9746 | 0.5031 | 2.805 | 1.357 | 0.6719 | 0.4394 | 0.3198 |
| release_peak | 5.82 | 5.422 | 2.318 | 2.089 | 6.563 | 6.27 | 1.809 | 1.87 | 1.772 |
| run_fall | 2.502e-06 | 2.502e-06 | 2.502e-06 | 2.502e-06 | 2.501e-06 | 2.502e-06 | 2.502e-06 | 2.502e-06 | 2.502e-06 |
| run_rise | 1.002e-06 | 1.002e-06 | 1.002e-06 | 1.002e-06 | 1.002e-06 | 1.001e-06 | 1.002e-06 | 1.002e-06 | 1.002e-06 |
| settled_ramp1 | 1.07e-06 | 1.079e-06 | 1.134e-06 | 1.099e-06 | 1.15e-06 | 1.081e-06 | 1.152e-06 | 1.176e-06 | 1.182e-06 |
| settled_ramp20 | 2.002e-05 | 1.441e-05 | 1.815e-05 | 1.664e-05 | 2.003e-05 | 1.473e-05 | 1.871e-05 | 1.837e-05 | 1.748e-05 |
| settled_release | 1.233e-06 | 1.227e-06 | 1.225e-06 | 1.246e-06 | 1.228e-06 | 1.191e-06 | 1.218e-06 | 1.296e-06 | 1.338e-06 |
| startup_ramp1_us | 0.07004 | 0.07925 | 0.134 | 0.0988 | 0.1497 | 0.08056 | 0.1519 | 0.1761 | 0.1821 |
| startup_release_us | 0.2309 | 0.2258 | 0.223 | 0.2441 | 0.2264 | 0.1895 | 0.2153 | 0.2942 | 0.3355 |
| unit_current_ua | 7.025 | 10.68 | 9.555 | 14.9 | 6.098 | 9.035 | 11.25 | 15.07 | 17.97 |
| vsd_mirror | 0.2561 | 0.4083 | 0.2445 | 0.3416 | 0.2328 | 0.3663 | 0.2349 | 0.2835 | 0.3231 |

## Design testbench buffer

| Figure | ss_1v98_cold | ss_1v98_hot | ff_1v62_cold | ff_1v62_hot | ff_rc_high_cold | ff_rc_high_hot | ss_rc_low_cold | ss_rc_low_27c | ss_rc_low_hot |
|---|---|---|---|---|---|---|---|---|---|
| dc_gain_db | -0.1292 | -0.1472 | -0.1388 | -0.1603 | -0.126 | -0.1362 | -0.1484 | -0.1747 | -0.235 |
| f3db_mhz | 45.73 | 51.52 | 62.35 | 71.55 | 41.33 | 45.33 | 69.77 | 78.49 | 80.91 |
| follower_gds | 3.512e-06 | 4.116e-06 | 5.411e-06 | 6.288e-06 | 3.253e-06 | 3.772e-06 | 5.87e-06 | 6.559e-06 | 6.835e-06 |
| follower_gm | 0.0003102 | 0.0003501 | 0.0004212 | 0.0004841 | 0.0002789 | 0.000306 | 0.0004753 | 0.0005361 | 0.0005531 |
| output_cm | 0.3215 | 0.3759 | 0.3553 | 0.4036 | 0.3788 | 0.4376 | 0.2967 | 0.3214 | 0.3404 |
| rejection_12mhz_db | 0.2893 | 0.2294 | 0.1579 | 0.1204 | 0.3514 | 0.2941 | 0.1265 | 0.1003 | 0.09441 |
| sink_current | 6.259e-06 | 9.956e-06 | 8.796e-06 | 1.425e-05 | 5.485e-06 | 8.494e-06 | 1.026e-05 | 1.407e-05 | 1.689e-05 |
| sink_margin | 0.1779 | 0.1342 | 0.1941 | 0.1267 | 0.2429 | 0.2126 | 0.1241 | 0.0807 | 0.03952 |
| sink_vdsat | 0.1191 | 0.2171 | 0.1366 | 0.2523 | 0.1113 | 0.2003 | 0.148 | 0.2163 | 0.2766 |
| thd_db | -104.7 | -95.97 | -107.4 | -95.06 | -114.2 | -108.1 | -94.82 | -86.18 | -79.53 |

## Design testbench pair_transfer

| Figure | ss_1v98_cold | ss_1v98_hot | ff_1v62_cold | ff_1v62_hot | ff_rc_high_cold | ff_rc_high_hot | ss_rc_low_cold | ss_rc_low_27c | ss_rc_low_hot |
|---|---|---|---|---|---|---|---|---|---|
| cell_gm_us | 69.95 | 67.52 | 86.82 | 82.86 | 65.83 | 64.05 | 92.13 | 90.47 | 87.02 |
| cell_hd2_db | -32.69 | -44.79 | -35.37 | -48.11 | -30.48 | -41.72 | -38.21 | -46.21 | -51.51 |
| cell_hd3_db | -52.76 | -65.4 | -55.43 | -68.89 | -50.72 | -62.22 | -58.37 | -66.93 | -72.48 |
| deep_current_ua | 6.452 | 10.38 | 8.97 | 14.72 | 5.652 | 8.843 | 10.5 | 14.56 | 17.67 |
| deep_gm_us | 68.73 | 71.59 | 88.51 | 91.98 | 62.99 | 65.21 | 97.19 | 101 | 101 |
| deep_hd2_db | -29.05 | -39.17 | -31.02 | -41.87 | -27.87 | -37.35 | -32.76 | -39.91 | -44.3 |
| deep_hd3_db | -48.48 | -59.2 | -50.36 | -61.97 | -47.39 | -57.34 | -52.06 | -59.7 | -64.52 |
| former_current_ua | 6.209 | 10.05 | 8.642 | 14.26 | 5.439 | 8.559 | 10.12 | 14.09 | 17.13 |
| former_gm_us | 68.47 | 67.53 | 85.88 | 83.46 | 64.51 | 64.07 | 91.16 | 90.45 | 87.52 |
| former_hd2_db | -27.24 | -38.91 | -29.97 | -42.48 | -25.45 | -36.1 | -32.51 | -40.55 | -45.86 |
| former_hd3_db | -48.08 | -59.36 | -50.25 | -63.02 | -46.93 | -56.57 | -52.62 | -60.99 | -66.56 |
| high_current_ua | 6.411 | 10.25 | 8.908 | 14.52 | 5.63 | 8.749 | 10.4 | 14.37 | 17.4 |
| high_gm_us | 70.02 | 68.29 | 87.68 | 84.29 | 66.13 | 64.92 | 92.82 | 91.51 | 88.24 |
| high_hd2_db | -27.39 | -39.11 | -30.14 | -42.68 | -25.57 | -36.31 | -32.7 | -40.72 | -46.05 |
| high_hd3_db | -48.09 | -59.54 | -50.32 | -63.21 | -46.87 | -56.73 | -52.74 | -61.16 | -66.74 |
| wide_current_ua | 6.145 | 10.06 | 8.585 | 14.31 | 5.398 | 8.583 | 10.03 | 14.05 | 17.15 |
| wide_gm_us | 68.12 | 67.53 | 85.61 | 83.57 | 64.26 | 64.14 | 90.78 | 90.36 | 87.56 |
| wide_hd2_db | -27.12 | -38.92 | -29.88 | -42.55 | -25.37 | -36.15 | -32.38 | -40.52 | -45.89 |
| wide_hd3_db | -48 | -59.37 | -50.17 | -63.08 | -46.9 | -56.61 | -52.49 | -60.97 | -66.59 |
| x15_current_ua | 9.27 | 14.98 | 12.76 | 21.06 | 8.04 | 12.65 | 15.09 | 20.98 | 25.47 |
| x15_gm_us | 70.56 | 67.2 | 87.38 | 82.48 | 66.67 | 63.98 | 92.44 | 90.22 | 86.48 |
| x15_hd2_db | -37.06 | -49.23 | -39.77 | -52.42 | -34.86 | -46.22 | -42.53 | -50.37 | -55.58 |
| x15_hd3_db | -57.19 | -70.05 | -60.04 | -73.4 | -54.97 | -66.9 | -62.96 | -71.32 | -76.73 |
| x20_current_ua | 12.19 | 19.62 | 16.66 | 27.42 | 10.52 | 16.52 | 19.79 | 27.46 | 33.26 |
| x20_gm_us | 69.55 | 65.59 | 86.06 | 80.73 | 65.8 | 62.46 | 90.92 | 88.44 | 84.83 |
| x20_hd2_db | -43.82 | -56.22 | -46.05 | -58.69 | -41.51 | -53.02 | -48.9 | -56.72 | -61.79 |
| x20_hd3_db | -63.98 | -76.7 | -66.36 | -79.34 | -61.63 | -73.39 | -69.31 | -77.37 | -82.54 |
