# Loop stability

The filter holds fifteen local loops. Each node has one common-mode loop, from its CMFB amplifier through the fold-stage sinks to the node outputs, and four body-drive loops, one for each cascode, from its aux_p or aux_n driver through the cascode body back to the cascode source that the driver senses. Every loop leaves the node cell at a drive port and returns at the port it drives, and lpf3 joins the two, so a testbench can break any loop at the cell boundary with the real loads on both sides.

| Loop (node N) | Leaves at | Returns at | Load on the returning side |
|---|---|---|---|
| vsinkN | vsink_drive, the CMFB output diode | vsink, the sink gates | both sinks' gates |
| wellpN, wellnN | wellp_drive, welln_drive, the aux_p followers | wellp, welln | cascode n-well, 0.1 pF MIM to vdd |
| pwellpN, pwellnN | pwellp_drive, pwelln_drive, the aux_n followers | pwellp, pwelln | cascode p-well, 0.1 pF MIM to vss, deep n-well junction |

## Testbenches

The cmfb and auxloop testbenches build the whole filter from its cells, with lpf3's top wiring, ladder MIM and wire-load estimates repeated, the input through 1 kohm a side at 0.9 V and 1 pF on each output. Each break is a 0 V source from the drive port to the returning net and a current source into the drive port. One loop at a time gets two AC runs, the first with 1 V on the series source and the second with 1 A from the current source, while every other break stays closed. The loop gain follows Middlebrook's double injection,

    T = (Tv Ti - 1) / (Tv + Ti + 2),   Tv = -v_drive / v_load,   Ti = -(i_load - 1) / i_load,

which is exact for any finite impedance on either side of the break. The sweep runs from 1 Hz to 10 GHz at 30 points a decade. The operating point is written before the AC runs, and the figures are refused unless ready and release sit above 0.9 of vdd there.

The node1_cmfb testbench measures node 1's common-mode loop on node 1 alone, so that the extracted node can replace the schematic. Its body-drive loops are closed in the testbench, and it carries its own ladder MIM and wire load, the next stage's input (a pair cell whose fold nodes are held by a branch source and a PMOS cascode as in node 2), the input through 1 kohm at 0.9 V, the v2 inputs on the common-mode reference through 1 kohm each, and the real control, bias_core and bias_cascode cells.

Each loop is judged by the phase followed up from 1 Hz, where the loop gain must be real. A loop gain that is positive there starts at 0 degrees. One that is negative there is taken to hold one unstable open-loop pole, which the loop makes stable only by circling -1 once anticlockwise, so its phase starts at -180 degrees and must rise. The phase margin is 180 degrees less the magnitude of that phase at the worst unity crossing, and it turns negative for an unstable loop. The gain margin is the smallest change of loop gain, up or down, that puts the loop gain on -1. A loop whose gain stays below 1 at every frequency cannot circle -1, so it has no phase margin, is left out of the worst and is named in the post log.

| Figure | Meaning |
|---|---|
| phase_margin_deg | worst phase margin of the loops measured (the row) |
| gain_margin_db | worst gain margin |
| unity_mhz | unity-gain frequency of the loop with the worst phase margin |
| LOOP_phase_margin_deg, LOOP_gain_margin_db, LOOP_unity_mhz | each loop's own figures |

## Results

Schematic at the five locked corners, from `signoff sim signoff/lpf3.toml cmfb auxloop --corner tt,ss,ff,ss_hot,ff_cold --samples 0` and `signoff sim signoff/node1.toml cmfb --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic`, whose post line was run by hand on each corner's raw file. Every operating point converged directly. The body-drive columns are from the two-stage aux_n, by `signoff sim signoff/lpf3.toml auxloop --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic -j 3`; the common-mode columns are from before it, and the same command with `cmfb` instead of `auxloop` now gives 87.0 to 88.0 degrees.

| Corner | Common mode, worst (loop) | Its gain margin | Its unity gain | Body drive, worst (loop) | Its gain margin | Its unity gain | Node 1 alone |
|---|---|---|---|---|---|---|---|
| tt | 88.3 deg (vsink2) | 36.7 dB | 1.38 MHz | 70.6 deg (pwelln3) | 17.8 dB | 4.2 MHz | 89.1 deg |
| ss | 88.5 deg (vsink2) | 39.6 dB | 0.95 MHz | 70.4 deg (pwelln3) | 20.4 dB | 2.7 MHz | 89.9 deg |
| ff | 88.0 deg (vsink2) | 34.3 dB | 1.96 MHz | 67.1 deg (wellp3) | 28.1 dB | 15.0 MHz | 88.3 deg |
| ss_hot | 88.4 deg (vsink2) | 37.9 dB | 1.15 MHz | 80.6 deg (welln3) | 32.9 dB | 6.9 MHz | 89.2 deg |
| ff_cold | 88.4 deg (vsink2) | 36.9 dB | 1.55 MHz | 67.6 deg (pwelln3) | 17.4 dB | 6.2 MHz | 89.7 deg |

The loop gain at 1 Hz and the unity-gain frequency of each kind of loop in node 1, from the same runs (the NMOS columns from the auxloop run named above). Nodes 2 and 3 differ by up to 1.6 dB, except in the NMOS body drive at ss_hot, where their p-wells rest within 7 mV of vss, so the follower's current source is a resistor, and their loops have 25.1 and 26.1 dB (0.32 and 0.37 MHz); elsewhere they lie within 4.3 dB of node 1, above it at ff. nmos_dc_gain_db, the bodydrive_dc_gain row, is therefore 45.9 dB at tt, 43.9 at ss, 38.5 at ff, 25.1 at ss_hot and 45.9 at ff_cold. Every NMOS body-drive loop keeps at least 67.6 degrees of phase margin (pwelln3 at ff_cold) and 17.4 dB of gain margin.

| Corner | Common mode, nodes 1 and 3 | Common mode, node 2 | PMOS body drive | PMOS unity gain | NMOS body drive | NMOS unity gain |
|---|---|---|---|---|---|---|
| tt | 29.2 dB | 52.2 dB, negative | 15.0 dB | 9.6 MHz | 45.9 dB | 4.2 MHz |
| ss | 27.3 dB | 49.1 dB, negative | 6.0 dB | 4.1 MHz | 43.9 dB | 2.7 MHz |
| ff | 30.4 dB | 54.6 dB, negative | 17.4 dB | 15.8 MHz | 38.5 dB | 5.5 MHz |
| ss_hot | 29.0 dB | 52.1 dB, negative | 12.9 dB | 7.0 MHz | 36.4 dB | 1.1 MHz |
| ff_cold | 28.4 dB | 51.1 dB, negative | 16.1 dB | 12.9 MHz | 45.9 dB | 6.3 MHz |

The tables above predate the CMFB at a sixth of a tail unit (the notes on the bias core, Supply power). The release run of `signoff run signoff/lpf3.toml --release` on the present cells, node1 extracted, gives the common-mode loops 79.4 (tt), 82.1 (ss), 77.3 (ff), 82.4 (ss_hot) and 78.1 (ff_cold) degrees and the body-drive loops 61.7, 63.4, 56.0, 65.2 and 58.9 degrees (the pmos loops the worst at tt, ff, ss_hot and ff_cold since they run two to four times faster than the cutoff, below), with the lowest NMOS DC loop gain at 45.9, 45.7, 34.7, 45.1 and 46.4 dB and the lowest PMOS DC loop gain at 18.1, 15.0, 18.1, 16.9 and 18.2 dB.

Mismatch samples, the crossings and supply steps were not run on the loops.

## Design failures

### PMOS body-drive loops at 23 degrees

The first auxloop runs gave the twelve loops 23 degrees of phase margin at tt and 20 degrees at ff_cold, with unity gain at 50 to 62 MHz. The aux_p output node x (about 2 Mohm and a few fF) and the well (the follower's 1/gm on 0.1 pF of MIM and the junctions) put two poles near 20 and 30 MHz (estimated from the operating point), below a crossover set by 16 dB of loop gain. A 4.5 x 4.5 um MIM (about 40 fF) from x to vdd now makes x the dominant pole, and the well current source is 1.2 um wide instead of 0.8 um (about 2.4 uA at tt instead of 1.8 uA), which moves the well pole up. Raising the follower current further lowers the loop gain at ss, because the follower's own vgs takes the headroom of the amplifier's input device, so with a 2.4 um current source the loop gain at ss fell below unity.

The slower body drive moves the cutoff up by 1.3 to 1.8%, measured with the ac testbench at the five corners against copies of the same netlists with the first aux_p (tt 3.792 to 3.855 MHz, ss_hot 3.008 to 3.057 MHz, ff_cold 4.871 to 4.957 MHz). The spread between ss_hot and ff_cold grows from 1.620 to 1.622, so the ladder MIM needs re-centring on the typical. A faster variant (follower current source 4.8 um wide with a 6 um follower and a 3 x 3 um MIM) kept 62 degrees at ff with unity gain at 21 MHz at tt and moved the tt cutoff by 0.8% only, at 28 uA more supply current than the first aux_p, and was not adopted.

### Node 2's common mode is unstable without its CMFB

The loop gain of node 2's common-mode loop is negative at DC, about -400, while nodes 1 and 3 are positive. With the sinks held, node 2's common mode sees only the cascodes' output conductance of its own and the path through the gyrator pairs of nodes 1 and 3, whose common-mode transconductance inverts twice and so feeds back positively. Nodes 1 and 3 have their termination pairs, which give them a positive common-mode conductance, and node 2 has none. A transient of the tt testbench netlist with node 2's sink gates held by a source at their operating-point value (run by hand, not kept as a testbench) moved node 2's common mode from 0.922 V to 0.974 V in 300 us and to 1.45 V by 600 us, a growth time of about 50 us. The CMFB holds this pole with 88 degrees of margin and at least 49 dB of loop gain at DC, so no change was made. The figure depends on that DC gain, and any state in which node 2's CMFB loses its gain, such as a saturated amplifier during wake-up, lets the common mode run until the cascodes leave saturation.

### PMOS body drive at 6 dB at ss

The single-stage aux_p left the pmos body-drive loops 5.6 dB of DC loop gain at ss, 13.2 dB at ss_hot and 16.0 to 17.9 dB elsewhere (`signoff sim signoff/lpf3.toml ac auxloop --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic`, on the cells before the change). Its output x sits one follower vgs under the well, which rests near the fold node, and its tail one input vgs under the fold node, so the input device's drain voltage is the difference of two vgs. With lvt inputs of 1/0.5 against the lvt follower that left 0.10 V at ss (tail 0.713 V, x 0.809 V), 0.21 to 0.37 V elsewhere, and an amplifier gain near 10 at ss.

The input devices are now standard-threshold nfets of 1/2. Their larger vgs moves the tail down, to 0.20 V of drain voltage at ss (tail 0.589 V, x 0.800 V), and their length raises their output resistance. The lowest pmos DC loop gain is 18.1 dB at tt, 15.0 at ss, 18.1 at ff, 16.9 at ss_hot and 18.2 at ff_cold, which the pmos_dc_gain row holds at 10 dB. A longer mirror as well (1/2) gave 17.7 dB at ss but widened node1's widest row by 4 um, so it was not kept.

### Body-drive loops that lag the integrators

A body-drive loop boosts its cascode's transconductance, and near the loop's unity gain the boost turns reactive, so each pair's current into its node lags. The model testbench's fold poles, the single poles that match each pair's lag at its fit frequency, carry that lag. With the new inputs on the first aux_p's 40 fF, and then on 30 fF (unity gain 3.4 and 4.5 MHz at ss, near the cutoff, with 15 dB below it), the fold poles of nodes 2 and 3 fell on the schematic from 108.2 MHz (the single-stage inputs' 5.6 dB) to 85.9 MHz at ss, and the passband peaking at ss rose from 0.114 to 0.168 dB (`signoff sim signoff/lpf3.toml model --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic`, and the ac testbench at the same corners with the shape post of the characteristics run on its raw files). A slower loop is worse: 130 fF (unity near 1 MHz) gave 0.38 dB at ss, and the model's cutoff missed the transistors' by 6.3%.

x now has a 2.8 um MIM, about 17 fF, which puts the pmos loops' unity gain at 13.3 (tt), 8.1 (ss), 19.4 (ff), 10.2 (ss_hot) and 17.6 MHz (ff_cold), two to four times the cutoff. The fold poles of nodes 2 and 3 are then 190, 107, 273, 152 and 231 MHz and node 1's 138, 66, 224, 114 and 159 MHz, above those of the single-stage aux_p (161, 108, 238, 132, 190 and 111, 61, 186, 96, 123 MHz), and the peaking is 0.048, 0.099, 0.036, 0.047 and 0.054 dB, against 0.067, 0.114, 0.045, 0.063 and 0.078 dB with the single-stage aux_p (schematic, the same runs). The pmos loops keep 55.6 degrees at ff (welln3) and at least 19.8 dB of gain margin, and 58.5 to 74.4 degrees elsewhere.

The faster loops moved the cutoff down, to 3.008 MHz at ss_hot. The ladder MIM units were set again, from 39.455 to 39.375 um, which gives 3.033 MHz at ss_hot, 3.835 MHz at tt and 4.951 MHz at ff_cold, 1.1% and 1.0% inside the window. The supply power at tt stays 1.074 mW, the wake-up falls to at most 1.10 us (ss_hot), and every locked row holds on the schematic (`signoff sim signoff/lpf3.toml ac thd thd_level wakeup power powerdown noise bodybias function offset startup cmfb share auxloop model --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic -j 8`).

### Operating point with the break sources

With the fifteen 0 V break sources in place, the Sparse solver found the tt operating point only through the transient fallback. KLU converged directly at the five corners at first, but after the bias core grew to five unit cores its transient fallback hung for more than 25 minutes at tt. The loop testbenches therefore keep the Sparse solver. Newton, gmin and source stepping are skipped (`optran 0 0 0 100n 5u 0` with `option method=gear`), so every operating point is a 5 us transient from rest with the supplies on, about four wake-ups. Gear integration ends that transient on the dc solution (a Newton solve started from it does not move it, at the five corners), where the trapezoidal rule left the logic nodes up to 46 mV off. Nodesets did not make the operating point converge directly: even the converged values of every net outside the node cells worked at tt only, and at ss Newton ran off inside the node cells. The operating point is never reached directly, and the flags check that it is the running one, so a window too short to finish the wake-up is refused (0.3 and 0.6 us were tried).

### NMOS body drive below unity loop gain

The single-stage aux_n gave the NMOS body-drive loops 1.8 dB of DC loop gain at tt, 4.0 dB at ss, -3.9 dB at ff, 0.3 dB at ss_hot and 1.4 dB at ff_cold (node 1; nodes 2 and 3 fell below unity at ss_hot as well), from `signoff sim signoff/lpf3.toml auxloop --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic -j 3`. They were stable but raised the NMOS cascodes' output resistance by a factor of 1.6 to 2.6 only. The loop gain is the amplifier's gain times the cascode's gmb/(gm + gmb), about 0.13 with the lvt cascode, times the follower's gain. The amplifier's output also set the follower's gate, one follower vgs over the p-well, while its input device sat one input vgs over the sink drain at 0.3 to 0.5 V. That left the input device 0.27 to 0.47 V of drain voltage (0.29 V against a saturation voltage of 0.26 V at ff) and an amplifier gain of 5 (ff) to 10 (tt).

Longer devices in the single stage, tried by hand on the auxloop testbench netlist (not kept as a testbench), reached 12 to 14 dB at tt but only 5 to 9 dB at ff, where the output still sat 0.2 to 0.3 V under the tail, and 5 to 10 dB at ss_hot. At ss_hot the p-well rests about 0.04 V over vss in node 1 and lower in nodes 2 and 3, so the follower's current source is in triode and the follower passes only about half of the drive.

aux_n is now two stages with Miller compensation. The first stage's output rests one mirror vgs over vss, independent of the p-well, so its input devices keep about 0.55 V of drain voltage at every corner. An nmos common-source second stage on a pmos source drives the follower, and a 4.5 x 4.5 um MIM from the first stage's output to the second's sets the dominant pole. The single stage had clamped the p-well by itself, since its output could not rise above its tail, one input vgs over the sink drain. The second stage's source could pull its output to vdd, so a narrow lvt pmos from that output to vss, with its gate on the sink drain, takes the stage's current once the output stands one vgs over the sink drain and keeps the same limit. The amplifier draws 2.0 uA in the first stage and 0.64 uA in the second at tt, against 3.0 uA in the single stage, whose 1.6 um tail carried half as much again as its nominal 2 uA; the follower's 0.75 uA is unchanged, so the supply power at tt falls from 1.1619 to 1.1582 mW (`signoff sim signoff/lpf3.toml power --corner tt --samples 0 --schematic -j 3` on both versions). The loop gains and margins are in the tables above.

`signoff sim signoff/lpf3.toml bodybias startup wakeup powerdown ac thd noise cmfb power --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic -j 3` keeps every locked row met, and against the same benches on the single-stage aux_n it moves the -3 dB frequency by at most 0.02% (3.0415 to 3.0410 MHz at ss_hot, 4.9270 to 4.9277 MHz at ff_cold), the largest forward body bias by at most 0.6 mV (116.2 mV at ff_cold), the wake-up time by at most 0.001 us, the noise by at most 0.7 uVrms and the THD by at most 0.01 dB. The rows that missed before (the stretch rows wakeup_fast at ss and ss_hot and noise at ss_hot, and the supply power at ff, where its row is not judged) miss by the same figures.

With node1 extracted (`signoff sim signoff/lpf3.toml auxloop ac --corner tt,ss,ff,ss_hot,ff_cold --samples 0 -j 3`), node 1's second-stage output carries 23.1 fF of wiring, since it reaches the follower in the deep n-well row, the second stage, the clamp and the Miller capacitor. Its loop keeps 63.3 degrees at ff_cold (67.0 at tt, 69.0 at ff) with the same DC loop gain, and the -3 dB frequency is 3.0417 MHz at ss_hot and 4.9306 MHz at ff_cold.

### NMOS body drive on the floor at ss_hot

With the fold sinks at 4/2, the two-stage aux_n kept only 11.0 dB of DC loop gain at ss_hot (`signoff sim signoff/lpf3.toml thd wakeup powerdown bodybias function offset startup cmfb auxloop --corner tt,ss,ff,ss_hot,ff_cold --samples 0 -j 3`). The p-wells of nodes 2 and 3 rested on vss there, because the replica cascode at 3/4 of the real cascode's width asked for more reverse body bias than the 0.4 V between the sink drain and vss. The follower's current source was then in triode. At 7/8 of the width the p-wells rest at 0.09 to 0.11 V at ss_hot and ss and at most 7 mV above their sources at ff (operating point with a 100 mV differential input). The loops then hold 26.6 dB at ff, 43.0 dB at ss_hot and more elsewhere, with at least 66.9 degrees of phase margin, and the largest forward body bias stays 117.6 mV (`signoff sim signoff/lpf3.toml auxloop bodybias --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic`). The release run of `signoff run signoff/lpf3.toml --release`, with node1 extracted, read 176 mV at ff_cold, at node 1's NMOS cascode source during the supply ramp, against 116 mV on the schematic, still within the row's 300 mV.

### Replica cascode in triode at ss and -40 C

`make crossings` then found no figure for the NMOS body-drive loops at ss_rc_low_cold (ss devices, 1.62 V, -40 C, resistors and capacitors low). The auxloop post refused them, because their loop gain had a phase of -80 to +12 degrees at 1 Hz. The p-wells rested on vss there, with the sink drains 44 mV above vrefn. The replica's standard pfet diode load (4/1) needed 1.29 V at -40 C and 1.62 V, so the replica cascode's drain sat only 39 mV above its source and vrefn fell with it. The same diode left 70 mV at ss, which is why the p-wells of nodes 2 and 3 had sat on vss at ss_hot with the 3/4 replica. The diode is now an lvt pfet of the same size. Its drain rests 0.77 V (ss_rc_low_cold) to 1.43 V (ff) above vss, the p-wells rest 0.13 to 0.53 V above vss and at most 27 mV above their sources (ff), and the loops hold at least 24.5 dB (ff) with at least 66.1 degrees on the schematic at the five locked corners and three of the crossings (`signoff sim crossings/lpf3.toml auxloop bodybias --corner tt,ss,ff,ss_hot,ff_cold,ss_rc_low_cold,ss_rc_low_27c,ff_rc_high_hot --samples 0 --schematic -j 8`). The largest forward body bias there is 142 mV (ss_rc_low_cold). The release run of `signoff run signoff/lpf3.toml --release` with this load, node1 extracted, reads 218 mV at ff_cold and 116 mV at ff, against 176 and 70 mV before it, because the p-wells now rest nearer their sources. That is still within the row's 300 mV.
