# Common-mode amplifiers and fold currents

Each node's CMFB is a differential-difference amplifier. Its two sum-side inputs sit on the node outputs and its two reference inputs on the common-mode reference vcm, each pair on its own tail. The sum side's current, mirrored 1:1 into the sink diode, sets the gates of both fold-stage sinks. At rest the sinks must carry the node's branch current plus whatever the input pairs' fold sources deliver beyond their tails. The sum-side share of the two tails is therefore fixed by that demand and not by the amplifier's offset, and it runs from 0 to 1 over the amplifier's whole range. A share near either end leaves little range for mismatch before the amplifier saturates and the node's common mode goes to its cascodes.

| Device | Size | Reason |
|---|---|---|
| xa1, xb1, xa2, xb2 | lvt 1/1 | inputs; their offset moves the common mode, not the share |
| xta, xtb | lvt 2.9/2 | tails of a sixth of a source unit, sized so that the share is near 0.5 |
| xls1, xls2, xlr1, xlr2 | lvt pfet 2/2 each | diode loads; a standard pfet, which matches better, took 1.19 V of vsg at 1.62 V and 85 C with ss devices and resistors low and left the inputs without drain voltage |
| xm1, xm2 | lvt pfet 2/2 each | 1:1 mirror of the sum side into the sink diode |
| xd | nfet 1/2 | sink diode, one unit of the sinks (each sink is four 1/2 units) |

The share is measured by the share testbench (`benches/share.py`). It finds each amplifier by its connections (the pfets that drive vsink_drive, the inputs on their gate, the tails under the inputs), so it reads an extracted node as well as a schematic, runs a 3 us transient of the running filter with a quiet input at 0.9 V, checks that ready and release stay high over the last microsecond, and prints each amplifier's sum-side current over its tails' current at the end of the run (share1 to share3, largest_share and smallest_share). With `--shift S` it repeats the run with each input device's threshold moved by S of its own sigmas, up and down.

## Centring

The amplifier of the landed filter carried 0.61 of its tails on the sum side at tt, 0.51 at ss and 0.73 at ff_cold (node 1, operating point of the schematic filter). Two causes added up. The 0.67/2 sink diode sat in a narrow-width bin of the kit, so the sinks carried 5.9 to 7.75 times its current instead of 6. The fold sources delivered up to 5.5% more than their tails at ff_cold and 1.2% less at ss, because the source line's unit sat at a drain voltage near vbp while the tails and fold sources sit near the edge of saturation (tails at 0.13 to 0.25 V, fold sources at 0.19 to 0.39 V of drain voltage).

Both are now removed by putting each ratio inside one width and length bin. The sink diode is one 1/2 unit of the sinks. The source line is a replica of one pair side (bias cascode cell): two 8/1 units on vbn under two 2/1.25 devices at the pairs' current density whose gates are on vcm, so the replica tail rests where the pair tails do, and two 8/1 pfet units under the pmos replica cascode, whose source is vrefp, where the body drivers hold the fold nodes. The pmos replica that set vrefp before is this branch now, so the line costs no more current than before. The fold sources are 10.2/1 (10.35/1 in pair_in, whose inputs are 4.08/1 a finger), because a 10/1 pfet copied only 0.982 to 0.989 of 1.25 times the 8/1 unit inside their common bin.

Operating points of the schematic filter (`signoff sim build/explore/explore.toml opx --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic`, an op deck outside the project that prints device currents) gave these fold-source excesses over the tails, in percent of the tails, before node 1's input pair was widened; node 1's row below is from the present cells (`signoff sim build/x24/explore.toml op --corner tt,ss,ff,ss_hot,ff_cold,ss_rc_low_hot --samples 0 --schematic`, the same kind of deck), where it reads +0.09% at ss devices, resistors low, 1.62 V and 85 C.

| Node | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 1 | -1.16 | -2.74 | -0.01 | -0.57 | -2.30 |
| 2 | -0.13 | -0.68 | +0.09 | -0.18 | -0.33 |
| 3 | -0.14 | -0.90 | +0.24 | -0.06 | -0.51 |

Nodes 2 and 3 return their tails' current within 1% at every corner. Node 1 keeps up to 2.7%, because pair_in's inputs sit at the input common mode (0.9 V) while the node common mode, and with it the replica tail, runs from 0.857 V at ss to 1.10 V at the hot crossing above; its tails rest 0.19 to 0.25 V over vss, higher than the others, and carry slightly more current. Fold sources of 10.65/1 would centre node 1 (-1.51 to +1.38%) and raise the smallest share over mismatch at ff_cold from 0.198 to 0.224, but the surplus they leave at the hot crossing puts node 1's pmos body-drive loops back below unity gain (-3.1 dB), so they stay 10.35/1.

## Share at rest

The share testbench at the five locked corners on the schematic (`signoff sim signoff/lpf3.toml share --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic`) gives these shares.

| Node | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 1 | 0.525 | 0.469 | 0.585 | 0.552 | 0.487 |
| 2 | 0.528 | 0.512 | 0.541 | 0.524 | 0.525 |
| 3 | 0.528 | 0.509 | 0.544 | 0.526 | 0.523 |

Moving one input device's threshold by 4.5 of its own sigmas (24.6 mV) keeps every share within 0.479 to 0.529 at ff_cold and 0.536 to 0.588 at ff (`--shift 4.5`, schematic), because the offset moves the common mode and the demand, and so the share, changes only through the tails' drain voltage.

## Share over mismatch

Over the 30 fixed-seed samples of the release run (`signoff run signoff/lpf3.toml --release`, node1 extracted) the share spreads as follows.

| Node | sigma at ff | range at ff | sigma at ff_cold | range at ff_cold |
|---|---|---|---|---|
| 1 | 0.059 | 0.452 to 0.688 | 0.084 | 0.302 to 0.634 |
| 2 | 0.047 | 0.424 to 0.622 | 0.068 | 0.362 to 0.647 |
| 3 | 0.046 | 0.449 to 0.624 | 0.067 | 0.390 to 0.644 |

The largest share of the three, the cmfb_share_mismatch row, reaches 0.733 at ff and 0.740 at ff_cold at its mean plus 3 sigma, inside 0.75. The smallest, the cmfb_share_mismatch_low row, falls to 0.642 at ff but 0.219 at ff_cold (mean 0.445, sigma 0.075), below 0.25. The same samples on the schematic (`signoff sim signoff/lpf3.toml share --corner ff,ff_cold --samples 30 --schematic -j 4`) gave node 1 a sigma of 0.067 at ff and 0.096 at ff_cold.

The amplifier's own devices no longer set the spread. At ff_cold the logarithm of node 1's share has a sigma of 0.23 before the changes below, of which the mirror gives 0.031, the sink ratio 0.034 and the tails 0.039, while the logarithm of the sink current that the node asks for has 0.225 and follows the share with a correlation of 0.96. That demand is the small difference of large currents: node 1's fold sources carry 5.05 source units a side against a branch of one unit, and at -40 C the tails and fold sources run in weak inversion (gm/I near 35 per volt), so a 1.7 mV threshold error of one 10/1 tail moves its current by about 6%. Nodes 2 and 3 carry 2.5 units a side, and their spread is smaller by about the square root of that ratio.

The cmfb_share_mismatch_low row (mean less 3 sigma of the smallest share at least 0.25 at ff and ff_cold) is missed at ff_cold after the three attempts below, one attempt record each in its out_of_reach entry, and stands in the pending list with its best figure.

| Attempt | Change | Node 1 share sigma at ff_cold |
|---|---|---|
| before | landed filter (12 seeds of the review) | 0.11 |
| 1 | the centring above with one-unit source line, CMFB tails 2.9/2, standard pfet loads | 0.111 |
| 2 | source line in three ranks of three unit devices, nine times the area at the unit's w/l | not measured; it delivered 1 to 6% more than the tails over the corners |
| 3 | source line of two whole units, the pmos replica merged into it | 0.096 |

A sigma of 0.075 needs node 1's tails and fold sources at about twice their area, which doubles the fold sources' drain capacitance on the fold nodes whose pole already sits lowest in node 1, or twice node 1's branch current, which the supply power over mismatch does not hold.

## Design failures

### Narrow-width bins in the current ratios

A 0.67/2 sink diode against 4/2 sinks, a 1.33/1 CMFB tail against the 8/1 tail unit and a 1.6/1 replica pair device against the 2/1 pair devices each crossed a bin of the kit's models. The first gave a sink ratio that ran from 5.9 to 7.75 over the corners, and a 1/2 diode against 4/2 sinks still ran from 4.13 (ff) to 5.28 (ss) against 4. Every ratio that sets the share or the fold currents now stays inside one width and one length bin: four 1/2 units a sink against a 1/2 diode, and 2/1.25 replica pair devices beside the 2/1 pairs.

### Stacked replica units

The source line was tried as three ranks of three 8/1 units in series and parallel, for nine times the area of one unit at its w/l and in its own bins. At the tails' low drain voltage a stack does not behave like one unit. Its copies delivered 1% more than the tails at ff and ss_hot and up to 6.3% more at ss and ff_cold, which moved the shares to 0.55 to 0.72. It was replaced by two whole units in parallel.

### Release line dipped after rising

The release flag rose, fell twice to about half the supply within 50 ns, and rose again at every corner (wake-up testbench at tt, release at 0.817 us, dips at 0.841 and 0.859 us). The release timer ramps at about 1.5 V/us through the first inverter, whose output sat near mid-rail for about 60 ns, and the second inverter followed the disturbance of the wells as they were released. A pfet from vdd to the timer, gated by release_b, now pulls the timer to vdd as soon as the first inverter starts to switch, so the pair acts as a Schmitt trigger, and the reset device outdrives it. The release line then stays above 0.9 of the supply from its first rise at all five corners (`signoff sim build/explore/explore.toml wk --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic`, a copy of the wake-up testbench that saves the timer).

### Share testbench found no amplifier in the extraction

The first sign-off with node1 extracted gave the share rows no value: the testbench found one sum-side input, no reference input and no tail in node 1. It looked for each device by its drain, and Magic writes a transistor's two channel terminals in either order (the mirror came out as `vdd xcm_sum vsink_drive`). The search now takes either channel terminal as the one on the net it follows, and a test with swapped terminals covers it. On the extraction the shares read 0.525 at tt and 0.487 at ff_cold for node 1, the same as on the schematic (`signoff sim signoff/lpf3.toml share --corner tt,ff_cold --samples 0`).

### Node 1's loop out of range at 1.62 V and 85 C

With ss devices, resistors and capacitors low, 1.62 V and 85 C (the crossing ss_rc_low_hot), the constant-gm core raises every current to about 2.3 times its ss value, and vcm rises to 1.10 V. The ac testbench read a DC gain of -3.01 dB, node 1's CMFB loop -20.3 dB of DC gain and its pmos body-drive loops -45.2 dB (`signoff sim crossings/lpf3.toml ac auxloop cmfb --corner ss_rc_low_hot,ss_rc_low_27c --samples 0 --schematic`). Node 1's outputs sat 213 mV over vcm. Two causes: pair_in's inputs stay at the input's 0.9 V, so its tails sat at 0.12 V against 0.14 V of vdsat and lost a sixth of their current, and the fold sources' surplus of 4.7 uA a side had to pass through the sinks; and the CMFB's standard pfet loads took 1.19 V of vsg, which left its input devices 35 to 75 mV of drain voltage at vcm in every node, so node 1's amplifier stuck in triode.

pair_in's inputs are now twice as wide (4.08/1 a finger), with one degeneration strip of l=4.6 in place of two of l=5.38, which brings their gm back to 2.04 units (DC gain -0.002, -0.127 and -0.049 dB at tt, ss and ff_cold on the schematic), and the CMFB's loads and mirror are lvt pfets of the same size. At the crossing the DC gain reads +0.22 dB, the CMFB loops 23.7, 53.1 and 25.0 dB and the pmos body-drive loops 4.5, 8.2 and 8.0 dB (nodes 1, 2 and 3; 14.2 dB at 27 C). Either change alone left node 1 out of range: the lvt loads alone gave -0.75 dB and pmos loops of -18.5 dB, the wider inputs alone with two strips +1.68 dB of DC gain and a CMFB loop of 3.0 dB. A pmos cascode gate diode of 4/3 in place of 4/4 lifts the fold nodes and brought every pmos loop to at least 11.8 dB there, but moved the cutoff up by 1.1 to 2.2% at the locked corners (5.000 MHz at ff_cold on the schematic) and was not kept. The pmos_dc_gain project row therefore stays pending at this crossing.
