# lpf3

lpf3 is a fully differential third-order Butterworth Gm-C low-pass filter with a 4 MHz cutoff, built as a hard IP block in SKY130 at 1.8 V. It sits in the monitor channel of an optical-link transceiver and cleans the photodiode monitor signal and the pilot tone ahead of the housekeeping ADC. The filter is a doubly terminated C1, L2, C3 ladder whose inductor is a gyrator. Each of the three capacitor nodes has one transconductor whose input pairs share a single folded-cascode output stage, so the pairs add their currents but not their output conductance. The cascodes of that stage are regulated through their bodies by auxiliary amplifiers. A constant-gm bias on res_high_po sets every transconductance, so the cutoff follows 1/(RC) of on-chip parts.

```
            +------------------ V2 (-G) ------------------+
            v                                              |
 inp ---> node1 ---- V1 ----> node2 ---- V2 ----> node3 ---+--- V3 ---> buffer ---> outp
 inn      Gi, -G V1, -G V2    +G V1, -G V3        +G V2, -G V3            (1 pF per side)   outn
          C1 = 1 unit         C2 = 2 units        C3 = 1 unit      (38.75 um MIM units)
            ^                                       |
            +---------------- V3 (-G) --------------+  (to node2)

 en, pd ---> control ---> bias_core ---> bias_cascode ---> every node and the buffer
```

Every input pair has a tail of 1.25 units for each side, and a res_high_po strip of the bias resistor's width joins the two tails. The strip degenerates the pair without a DC drop and follows the bias resistor over the corners, so the transconductance still tracks 1/R.

## Results

The datasheet (doc/datasheet.md) holds every figure with its conditions, the model's parameters per corner, the area and the plots. The table below is its summary.

The figures below come from `signoff run signoff/lpf3.toml --release` on the present design. node1 is its Magic extraction and every other block is a schematic with estimated wire loads. Only `SIGNOFF PASS` is a sign-off. That run ended `SIGNOFF OPEN`: every row that failed is on `signoff/pending`, and each of the five is recorded as out of reach after three attempts, which a release allows to stand (f3db_mismatch, thd_dc_level, cmfb_share_mismatch_low, shape_peaking and shape_delay_excess).

| Row | Limit | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| -3 dB frequency (MHz) | 3.0 to 5.0 | 3.835 | 3.191 | 4.690 | 3.028 | 4.964 |
| DC gain (dB) | -1 to 1 | 0.00 | -0.12 | 0.16 | 0.07 | -0.05 |
| Rejection at 12 MHz (dB) | at least 22 | 30.7 | 37.3 | 24.8 | 37.4 | 23.8 |
| THD, 100 mVpp at 500 kHz (dB) | at most -40 | -65.0 | -55.4 | -73.3 | -66.3 | -61.6 |
| Wake-up, worst of three pin orders (us) | at most 3 (stretch 1) | 0.57 | 0.80 | 0.46 | 0.68 | 0.51 |
| Largest forward body bias, wake-up, supply ramp and pd cycles (mV) | at most 300 | 94 | 118 | 127 | 75 | 121 |
| Bias core start-up (us) | at most 3 | 0.19 | 0.29 | 0.17 | 0.32 | 0.17 |
| 1 MHz gain after wake-up (dB) | -1 to 1 | 0.00 | -0.10 | 0.15 | 0.06 | -0.05 |
| 12 MHz below 1 MHz, same run (dB) | at least 22 | 30.8 | 37.4 | 24.8 | 37.4 | 23.9 |
| Common-mode loops, worst phase margin (deg) | at least 45 | 79.2 | 83.2 | 75.6 | 81.0 | 77.7 |
| Body-drive loops, worst phase margin (deg) | at least 45 | 61.6 | 63.6 | 55.9 | 65.2 | 58.7 |
| Input-referred noise, 1 kHz to 4 MHz (uVrms) | at most 250 (stretch) | 181 | 178 | 186 | 240 | 138 |
| THD, same tone on a 100 mV differential level (dB), project row | at most -40 | -45.3 | -34.1 | -54.4 | -47.2 | -40.6 |
| Lowest DC loop gain of the NMOS body-drive loops (dB), project row | at least 10 | 45.9 | 45.6 | 37.8 | 45.3 | 46.3 |
| Lowest DC loop gain of the PMOS body-drive loops (dB), project row | at least 10 | 17.7 | 14.9 | 18.0 | 16.9 | 17.8 |
| Largest CMFB sum-side share at rest, project row | 0.25 to 0.75 | 0.519 | 0.510 | 0.528 | 0.520 | 0.511 |
| Smallest CMFB sum-side share at rest, project row | 0.25 to 0.75 | 0.486 | 0.443 | 0.522 | 0.504 | 0.451 |
| Passband peaking against the ideal Butterworth (dB), project row | at most 0.02 | 0.003 | 0.038 | 0 | 0.001 | 0.009 |
| Group delay peak above the ideal's (%), project row | within 5 | 4.5 | 9.8 | 3.2 | 3.7 | 6.2 |
| Output common mode (V), settled after wake-up | none | 0.382 | 0.275 | 0.497 | 0.437 | 0.308 |

The supply power is 1.073 mW at tt (limit 1.2 mW) and the power-down current 0.097 uA at ff (limit 2 uA). The noise and wake-up stretch rows hold at every corner (240 uVrms at ss_hot, 0.80 us at ss). The wake-up testbench runs three pin orders: pd released, pd pulsed high for 50 ns mid-wake, and en raised after pd, and the row takes the worst. The ladder nodes are preset from the input until the release, so the filter starts close to its settled state. The project row thd_dc_level puts the THD row's tone on the wake-up row's 100 mV level, as the pilot tone rides on the monitor level in use. It holds at four corners and misses at ss (-34.1 dB), where the signal takes most of the pairs' tail current, and it is out of reach after three recorded attempts. The project rows bodydrive_dc_gain and pmos_dc_gain ask at least 10 dB of DC loop gain of every body-drive loop. The cmfb_share rows hold each common-mode amplifier's share of its tail current on the sum side between 0.25 and 0.75, so that mismatch cannot saturate it. The shape rows ask for at most 0.02 dB of passband peaking and a group delay peak within 5% of the ideal Butterworth's at the same -3 dB frequency. A resistor of about 300 ohm in series with each ladder unit takes out most of the fold poles' excess Q, and the rest carries the 12 MHz rejection over mismatch at ff_cold, so both rows miss at ss and are out of reach after three recorded attempts. `make tt` leaves the model testbench out, because `signoff sim` exits with an error on a missed row.

Over 30 fixed-seed mismatch samples of the same run the mean plus and minus 3 sigma of the cutoff runs from 3.66 to 3.99 MHz at tt (sigma 1.46%), 2.95 to 3.36 MHz at ss (2.20%), 4.52 to 4.83 MHz at ff (1.09%), 2.91 to 3.13 MHz at ss_hot (1.22%) and 4.66 to 5.23 MHz at ff_cold (1.91%). That row is locked as out of reach after three recorded attempts and stands in the pending list; the notes Mismatch of the cutoff give the shares of each device group. The same samples keep the 12 MHz rejection at 22.34 dB or more and the DC gain within -0.58 to 0.53 dB. The output offset over 30 samples at tt runs from -40 to 45 mV (mean and 3 sigma); node 1's input pair carries twice its former degeneration per unit of gm, so more of its tails' mismatch reaches the output. The largest CMFB share reaches 0.696 at ff_cold at its mean plus 3 sigma, inside 0.75, but the smallest falls to 0.198 at ff_cold at its mean less 3 sigma, against 0.25: node 1's fold sources against its tails, in weak inversion at -40 C, set that spread, and the row is out of reach after three recorded attempts (the notes Common-mode amplifiers and fold currents).

The Verilog-A model (`model/lpf3.va`) takes each node's pair transconductances, output conductance, capacitance, the lag of its capacitor plate behind the series resistor and the fold poles from node testbenches at the same corner. In the release run above its -3 dB frequency lies within 0.05% (tt), 0.86% (ss), 0.19% (ff), 0.17% (ss_hot) and 0.03% (ff_cold) of the transistor filter's, against a limit of 5%. The planted halved termination at node 3 moves the model's DC gain to 2.56 to 2.74 dB over the five corners, outside its 1 dB bounds, and the planted gyrator sign error moves the time-domain gain at tt to 11.0 dB. Step response, group delay and a pilot tone on a monitor ramp come from the model in doc/records.md.

The filter as a user meets it (THD on a DC level and against amplitude, input common-mode range, supply rejection and power over mismatch, supply current by block, shape against the ideal Butterworth, a switched sampling load and the noise by device group) is in the Characteristics, generated by `make characterise`. The worst figures are -34.1 dB THD on a 100 mV level at ss, 229 mVpp as the largest tone at -40 dB THD (ss), an input common-mode range of 0.70 to at least 1.20 V at all five corners, 19.6 dB of supply rejection at 4 MHz in the lowest of 30 samples at tt, 1.183 mW of supply power at nominal plus 3 sigma at tt, 0.038 dB of passband peaking and a group delay peak 9.8% above the ideal Butterworth's at ss, 197 ns of acquisition time for a switched 1 pF load at ss, and 252.1 uVrms of noise with ff devices and resistors and capacitors high at 85 C, where node 3's fold sources give the largest share (16.9%).

The crossings beyond the locked corners are in the Crossings, written by `make crossings` on the present design. Every binding row holds there except the cutoff at passives against transistors (2.87 to 2.98 MHz with ff devices and res and cap high, 5.14 to 5.30 MHz with ss devices and res and cap low at 1.62 V, -40 and 27 C), which no cutoff that tracks 1/(RC) can avoid. With ss devices, res and cap low, 1.62 V and 85 C the DC gain holds (+0.22 dB) and every loop keeps its range, but the project row pmos_dc_gain reads 4.5 dB against 10 dB there, and the noise stretch row reads 252.1 uVrms against 250 with ff devices and res and cap high at 85 C; both stand in the pending list. The wake-up stretch row holds at every crossing (at most 0.86 us).

## node1 layout

![node1](doc/node1_layout.png)

node1 (the first-node transconductor with its CMFB) is drawn by `layout/node1.py` from the device sizes of the cell netlists, with the kit's devices placed directly in klayout.db. It is 51.86 x 119.31 um (6,188 um2, figure node1.area_um2 of `signoff run signoff/node1.toml`) and passes the kit's KLayout DRC, Magic's full DRC and netgen LVS. pair_in's tails are drawn common-centroid with its inputs, and the unit pairs' single tails stand on the axis. Its common-mode loop alone, extracted and loaded by the next stage's input pair as kit devices, holds 75.7 degrees at ff and 77.8 to 83.3 degrees elsewhere, and node1's configuration ends `SIGNOFF PASS`. The notes node1 layout give the floorplan.

## Set-up and use

The project needs the tools of the machine image: ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11 and `signoff`, the project's sign-off command. Only the last line of `signoff run`, `SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | installs the Python package and runs the measurement tests |
| `make layout` | draws node1 into build/layout/node1.gds |
| `make tt` | prints the figures of every testbench of the specification's rows at tt from one `signoff sim` call |
| `make signoff` | runs the whole sign-off of both configurations (corners, mismatch and planted faults) |
| `make crossings` | runs every testbench at the crossings and the block testbenches, and writes doc/crossings.md |
| `make core`, `make buffer` | run the bias-core and buffer testbenches at every corner and crossing |
| `make picture` | draws doc/node1_layout.png from the built GDS |
| `make plots` | runs four testbenches at the five corners and draws the datasheet's plots |
| `make records` | runs the model testbench at the five corners and writes the long model records into doc/records.md |
| `make characterise` | runs the characterisation testbenches (tone on a level, amplitude, input common mode, supply rejection and power over mismatch, block currents, shape, sampling load, noise by device group) and writes doc/characteristics.md |

`.ci/run` runs `make test` and `make layout`, then `signoff run` on every configuration in `signoff/`: `lpf3.toml` (kind models, every row of the filter, the model's agreement and the two planted circuit faults) and `node1.toml` (kind analog, node1's DRC, LVS, extraction and its common-mode loop). The IP has no synthesised logic. en, pd and the ready flag are decoded by transistor gates, so there is no logic testbench or flow.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode 0.9 V, 100 mVpp differential nominal |
| outp, outn | output | buffered output into 1 pF per side, common mode 0.28 V (ss) to 0.50 V (ff) |
| en | input | 1.8 V CMOS, high enables the filter |
| pd | input | 1.8 V CMOS, high powers the block down and overrides en |

The filter runs when en is high and pd is low. Hold pd high (or en low) while the supply ramps, and release it only once vdd has settled within 1.62 to 1.98 V. A slow supply ramp with the filter enabled releases the wells below the supply range and fails the body-bias row. In power-down every current-source gate is clamped off, the follower drains are opened and the node and output nets are pulled to vss. The bias lines stay clamped until the core reports ready, and the cascode wells stay at their rails until a release timer has run 0.23 to 0.51 us after that. During that hold each ladder node is joined to inp or inn, so the inputs see about 12 to 13 pF a side and the filter starts close to its settled state.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a file |
| `benches/` | ngspice testbenches, one figure group each, and `post.py`, which hands their raw files to the measurements |
| `python/lpf3/` | raw-file reader, measurements, and the model's parameter extraction and testbench |
| `model/` | the Verilog-A model and its records script |
| `layout/` | the node1 layout script and its picture script |
| `crossings/` | the crossings configuration and its table generator |
| `characterise/` | the characterisation configurations, one a group of cases, and the generator of doc/characteristics.md |
| `tests/` | pytest tests of the measurements; `tests/cases/` holds the decks and inputs they use, `tests/faults/` the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and the notes on each design failure |

The raw-file reader is the package's own. spicelib 1.6.4 reads ngspice's binary files correctly, but it returns nothing for an empty file or a cut header and crashes on truncated data, so it could not give the clear errors the measurements need.
