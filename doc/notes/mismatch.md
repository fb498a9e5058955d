# Mismatch of the cutoff

The f3db_mismatch row holds the mean and 3 sigma of 30 fixed-seed samples of the ac testbench inside the specification's 3.0 to 5.0 MHz at every corner. With the cutoff centred on the window, the two extreme corners (ss_hot and ff_cold) keep about 1.4% each side, so the sigma of the -3 dB frequency may reach about 0.47% there. The first whole circuit had 3.4% at ss_hot and 5.0% at ff_cold. The present circuit has 1.32% and 2.08% there and 2.46% at ss (Present circuit, below, the one run from which every cutoff sigma of the datasheet, the README and the pending list is taken), which meets the rejection_mismatch and dc_gain_mismatch rows but leaves the f3db_mismatch row open. The tables that follow it are the history of the attempts, each with its own run.

## Where the sigma comes from

`benches/bias_sensitivity.sp` moves every matched device of the filter in turn by two of its own matching sigmas (threshold from the kit's constants over sqrt(W L), or resistance for the body and head of each res_high_po strip) and reads the cutoff of the whole filter. Half the relative shift is the share of that device. Shares add as squares inside each group, and the total is their root sum. It runs as `signoff sim crossings/lpf3.toml bias_sensitivity --corner C --samples 0`. For the first circuit the linear total came out 15 to 20% above the 30-sample sigma at every corner, which is within the scatter of 30 samples drawn with the same seeds at each corner. For the present circuit the two agree within 2%.

Shares of the first circuit in percent of the cutoff (bench with the device lists of that circuit, before the changes below). These runs predate the longer transient operating point described under Design failures, so shares under 0.2% carry up to 0.1% of noise.

| Group | tt | ss_hot | ff_cold |
|---|---|---|---|
| M1 against M2 (one and four units) | 3.70 | 3.11 | 4.76 |
| core mirror xp1, xp2 | 1.77 | 1.39 | 2.24 |
| bias resistor (body and heads) | 1.49 | 1.39 | 1.59 |
| tail line diode (two units) | 1.11 | 0.93 | 1.44 |
| pair tails | 0.78 | 0.66 | 0.99 |
| core output copies | 0.36 | 0.28 | 0.46 |
| bias lines (source line, cascode and common-mode references) | 0.21 | 0.14 | 0.33 |
| common-mode amplifiers | 0.19 | 0.15 | 0.34 |
| core cascodes, follower and references | 0.17 | 0.24 | 0.23 |
| pair inputs, fold sources and cascodes, body drivers | under 0.1 each | under 0.1 each | under 0.15 each |
| linear total | 4.60 | 3.88 | 5.82 |
| 30 samples of the ac testbench | 4.0 | 3.4 | 5.0 |

The core sets the whole chain. An error between M1 and M2 moves I R, which is only 94 mV at tt, and the pairs follow the unit current. A tail current error moves each pair's gm by about 0.6 of it, and the diode of the tail line is shared by every pair.

## Limits on the means

The plan's means were tried on copies of the cells first, with the f3db figure of the ac testbench at the five locked corners (design runs, not kept). They fail the window before any mismatch.

| Core (K, M1, bias resistor) | ss_hot | ff_cold | spread |
|---|---|---|---|
| first circuit (4, one 2/1 unit, two 3.55 um strips) | 3.057 | 4.957 | 1.622 |
| plan (16, one 18/9 device, six 90 um strips) | 2.982 | 5.134 | 1.722 |

The window allows a spread of 1.667. Three effects add up, each measured on the core alone by the gm of a pair unit at one unit of tail current:

- K of 16 moves the pair gm at one unit of tail current by +2.1% at ff_cold and -0.8% at ss_hot against the first circuit (and +4.1% at ss, -2.8% at ff). gm R of the beta multiplier in moderate inversion depends on the inversion level, and only near K = 4 do the temperature and process terms cancel.
- M1 longer than the pair, or stacked from segments of the pair's length, tracks the pair's gm by 1 to 3% differently at ss and ff, because the long device and the wide segments fall in other model bins than the 2/1 pair device.
- Long strips cut the share of the heads, which have no temperature coefficient in the kit's model, from a sixth of R to about 1%. The temperature coefficient of R rises from about 430 to 510 ppm/K and the spread grows by 1.3%.

The core therefore keeps the structure of the first circuit (2/1 pair units, K = 4, strips of 3.55 um) and gains its matching by averaging. Five unit cores run in parallel, so M1 is five pair units and M2 twenty. Every unit has its own mismatch draw and the group sigma falls as the square root of the unit count. The price is 10.4 uA a unit in each branch at tt.

The pair tails and the diode of the tail line stay 8/1 units. The common-mode amplifiers and body drivers of every node mirror 1 um long devices from the same line (vbn), so a tail unit of 240 um2 at the same W/L (L of 5.5 um) would lower vbn by about 47 mV at tt (operating points of single devices, design run, not kept) and cut every one of those currents by half or more. The diode instead carries four units, fed by two units on each of ibias1 and ibias5.

## Attempts

Each attempt was confirmed with `signoff sim signoff/lpf3.toml ac --corner ss_hot,ff_cold --samples 30 -j 3 --out build/bias` on the schematic. The band is the mean plus and minus 3 sigma.

| Attempt | Change | Sigma at ss_hot | Sigma at ff_cold | Band at ss_hot (MHz) | Band at ff_cold (MHz) |
|---|---|---|---|---|---|
| first circuit | | 0.103 MHz (3.4%) | 0.244 MHz (5.0%) | not recorded | not recorded |
| 1 | four unit cores, 32 resistor strips, 16/4 pmos units, four-unit tail diode | 0.0653 MHz (2.14%) | 0.149 MHz (3.00%) | 2.854 to 3.246 | 4.525 to 5.419 |
| 2 | five unit cores, 40 resistor strips, half-unit ncasc and ready copies | 0.0533 MHz (1.75%) | 0.131 MHz (2.65%) | 2.886 to 3.206 | 4.544 to 5.330 |
| 3 | final circuit: pcasc diode and cascodes for saturation margin of the mirror at ss (no matching change), ladder MIM centred at 31.1 um units | 0.0541 MHz (1.79%) | 0.132 MHz (2.70%) | 2.860 to 3.184 | 4.499 to 5.294 |

The first circuit's band over all five corners was 2.46 to 5.59 MHz. Attempts 1 and 2 ran before the ladder MIM was centred. Attempt 3 is the final circuit and ran at all five corners with `signoff sim signoff/lpf3.toml ac --corner tt,ss,ff,ss_hot,ff_cold --samples 30 -j 3 --out build/bias`. It meets rejection_mismatch (22.51 dB at ff_cold against 22 dB) and dc_gain_mismatch (0.70 dB at ss against 1 dB) and misses f3db_mismatch at three of ten band ends.

| Corner | Mean (MHz) | Sigma | Band (MHz) |
|---|---|---|---|
| tt | 3.816 | 2.11% | 3.575 to 4.057 |
| ss | 2.994 | 2.97% | 2.727 to 3.262 |
| ff | 4.738 | 1.56% | 4.517 to 4.959 |
| ss_hot | 3.022 | 1.79% | 2.860 to 3.184 |
| ff_cold | 4.896 | 2.70% | 4.499 to 5.294 |

The plain runs of the same circuit read 3.848, 3.053, 4.756, 3.043 and 4.927 MHz. The sample means sit 0.4 to 1.9% below them, most at ss. 124 of the 150 samples and four of the five plain runs reached their operating point only through ngspice's transient fallback, whose default 10 us can leave slow nodes unsettled (see Design failures below), so part of that offset may be the fallback and not the mismatch.

The pairs were then degenerated for distortion (see the notes on the filter core), the ladder MIM was centred again at 39.32 um units, one a side on nodes 1 and 3 and two on node 2, and node1 was replaced by its Magic extraction. The ac testbench now gives the transient fallback 50 us. That circuit, with no further change for matching, was run with `signoff sim signoff/lpf3.toml ac --corner tt,ss,ff,ss_hot,ff_cold --samples 30 -j 6 --out build/mc`.

| Corner | Sigma | Band (MHz) |
|---|---|---|
| tt | 2.0% | 3.58 to 4.04 |
| ss | 3.1% | 2.73 to 3.29 |
| ff | 1.5% | 4.51 to 4.93 |
| ss_hot | 1.69% | 2.87 to 3.17 |
| ff_cold | 2.60% | 4.51 to 5.27 |

The f3db_mismatch row is missed at ss, ss_hot and ff_cold after three recorded attempts and stays in the pending list with this band (2.73 MHz at ss, 5.27 MHz at ff_cold). The rejection_mismatch row is met (22.81 dB at ff_cold) and the dc_gain_mismatch row too (0.54 dB at ss).

## Present circuit

The release run of the present design, `signoff run signoff/lpf3.toml --release` with node1 extracted (the same samples as `.ci/run`), gives these figures over its 30 fixed-seed samples of the ac testbench at each corner. The allowed sigma is the largest that keeps the mean less or plus 3 sigma inside 3.0 to 5.0 MHz.

| Corner | Nominal (MHz) | Mean (MHz) | Sigma | Band (MHz) | Allowed sigma |
|---|---|---|---|---|---|
| tt | 3.847 | 3.841 | 1.60% | 3.657 to 4.026 | 7.3% |
| ss | 3.199 | 3.170 | 2.46% | 2.935 to 3.404 | 1.79% |
| ff | 4.698 | 4.691 | 1.19% | 4.524 to 4.859 | 2.2% |
| ss_hot | 3.040 | 3.036 | 1.32% | 2.915 to 3.156 | 0.39% |
| ff_cold | 4.973 | 4.962 | 2.08% | 4.652 to 5.273 | 0.25% |

The row misses at ss, ss_hot and ff_cold. The two -40 C corners, ss and ff_cold, have the largest sigma, where the bias devices run nearest weak inversion and a threshold error moves a current most. ss's nominal cutoff stands 6.6% above 3.0 MHz, so it needs a sigma cut by 1.4 times; ss_hot needs 3.4 times and ff_cold 8.3 times. The same samples give the 12 MHz rejection at 22.69 dB or more (ff_cold, mean less 3 sigma) and the DC gain within -0.28 to 0.47 dB.

## Present shares and what remains

Shares of the final circuit in percent of the cutoff, from `signoff sim crossings/lpf3.toml bias_sensitivity --corner C --samples 0`:

| Group | ss_hot | ff_cold |
|---|---|---|
| M1 against M2 (five and twenty units) | 1.38 | 2.18 |
| tail line diode (four units) | 0.64 | 1.01 |
| pair tails | 0.68 | 0.96 |
| core mirror | 0.35 | 0.52 |
| bias resistor | 0.30 | 0.35 |
| common-mode amplifiers | 0.15 | 0.29 |
| bias lines | 0.22 | 0.29 |
| core output copies | 0.11 | 0.23 |
| core cascodes, follower and references | 0.05 | 0.12 |
| fold cascodes and sinks | 0.04 | 0.10 |
| fold sources | 0.05 | 0.08 |
| pair inputs | 0.07 | 0.06 |
| body drivers (input pairs of aux_p) | 0.26 | 0.18 |
| linear total | 1.77 | 2.71 |

The body drivers rose from under 0.05% in the first circuit with the present aux_p, whose input pair offset now moves its well bias enough to reach the cutoff. A 0.47% sigma needs the first three groups to fall by four to ten times. That is out of reach inside the bias cells. Each unit core costs 10.4 uA in each branch at tt, and the supply power at tt is 1.060 mW with 1.166 mW at nominal plus 3 sigma of 30 samples (Supply power over mismatch), against the specification's 1.2 mW. The tail line needs long tail units and long copies in the common-mode amplifiers and body drivers of every node, or a separate line for those copies between the cells. Neither those cells nor the ports are part of this change.

## Supply power over mismatch

The supply power at tt over the 30 fixed seeds of `signoff sim characterise/supply.toml power --corner tt -j 3` read 1.1619 mW nominal with a sigma of 0.0387 mW (3.33 %) on the former cells, and reads 1.0601 mW with 0.0352 mW (3.32 %) after the cuts in the notes on the bias core (Supply power), so nominal plus 3 sigma falls from 1.278 to 1.166 mW. The cuts took current that copies the core, so the relative sigma stays where it was and the absolute sigma falls with the nominal.

Shares of the supply current at tt, one threshold sigma a device from the kit's constants. Each group was moved together by plus and minus one sigma a device at the filter's operating point, and half the difference over the square root of the group's size is its share, which assumes equal sensitivity within a group (design runs on the former and the present cells with a copy of the power testbench's circuit at its operating point, not kept). The linear total runs 9 to 13 % above the 30-sample sigma, within the scatter of 30 samples.

| Group | Former cells (%) | Present cells (%) |
|---|---|---|
| M1 against M2 (five and twenty units) | 3.00 | 2.97 |
| source line (xmbp, xdp, one unit each) | 1.71 | 1.89 |
| core mirror xp1, xp2 | 0.75 | 0.88 |
| tail line diode (four units) | 0.76 | 0.87 |
| buffer reference and its copy | 0.31 | 0.04 |
| fold sources | 0.18 | 0.11 |
| core follower loads | 0.15 | 0.06 |
| core copies into the tail line | 0.09 | 0.11 |
| buffer sinks | 0.09 | 0.08 |
| linear total | 3.64 | 3.74 |
| 30 samples | 3.33 | 3.32 |

The core's I R of 94 mV at tt carries the error between M1 and M2 into every current, so it holds 63 % of the variance. More I R at the same gm needs M1 in stronger inversion than the pair unit, and more M1 and M2 area needs more unit cores, each 20.8 uA at tt; both were left (Limits on the means). The source line holds a quarter of the variance, because every fold source copies its two single devices. By these shares, halving its current would raise the sigma by about a tenth for 5 uA, so it was kept whole, and four times its area at the same current would halve its share and lower the sigma by about a tenth, but the line's devices would then differ from the tail units and fold sources they mirror in length; that was not tried. The buffer's 8/8 reference took its share from 0.31 % to 0.04 %.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| plan core (K = 16, long M1, long strips) put ff_cold at 5.134 MHz and ss_hot at 2.982 MHz | gm R and the M1 to pair tracking drift with temperature and process away from K = 4 and the 2/1 unit, and long strips raise the temperature coefficient of R | parallel unit cores of the first circuit's structure |
| sensitivity shares up to 0.2% of the cutoff off in single runs | the operating point of the filter falls back to ngspice's transient operating point, which by default stops after 10 us with the slow nodes (release timer, wells) not settled | a longer fallback first (`optran 1 1 1 100n 50u 0`), now a 5 us Gear transient from rest (`optran 0 0 0 100n 5u 0`), which ends on the dc solution |
| core testbench figures about 10% off at ff_cold in a core-alone design deck | the same fallback, here ending in a wrong state | take figures only from points that converge directly, and keep the running core's guess (`.nodeset`) in `benches/core.sp` |
| the bias sensitivity testbench named pair tails (`xt1` to `xt4`) that the cells no longer hold | the pairs were split into a tail a side (`xta`, `xtb`, and `xta1` to `xtb2` in pair_in) after the device list was written | the list names the present tails; the degeneration strips of the pairs are still not in it |
