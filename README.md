# lpf3

lpf3 is a fully differential third-order Butterworth Gm-C low-pass filter with a 4 MHz cutoff, built as a hard IP block in SKY130 at 1.8 V. It sits in the monitor channel of an optical-link transceiver and cleans the photodiode monitor signal and the pilot tone ahead of the housekeeping ADC. The filter is a doubly terminated C1, L2, C3 ladder whose inductor is a gyrator. Each of the three capacitor nodes has one transconductor whose input pairs share a single folded-cascode output stage, so the pairs add their currents but not their output conductance. The cascodes of that stage are regulated through their bodies by auxiliary amplifiers. A constant-gm bias on res_high_po sets every transconductance, so the cutoff follows 1/(RC) of on-chip parts.

```
            +------------------ V2 (-G) ------------------+
            v                                              |
 inp ---> node1 ---- V1 ----> node2 ---- V2 ----> node3 ---+--- V3 ---> buffer ---> outp
 inn      Gi, -G V1, -G V2    +G V1, -G V3        +G V2, -G V3            (1 pF per side)   outn
          C1 = 1 unit         C2 = 2 units        C3 = 1 unit      (39.455 um MIM units)
            ^                                       |
            +---------------- V3 (-G) --------------+  (to node2)

 en, pd ---> control ---> bias_core ---> bias_cascode ---> every node and the buffer
```

Every input pair has a tail of 1.25 units for each side, and a res_high_po strip of the bias resistor's width joins the two tails. The strip degenerates the pair without a DC drop and follows the bias resistor over the corners, so the transconductance still tracks 1/R.

## Results

The datasheet (doc/datasheet.md) holds every figure with its conditions, the model's parameters per corner, the area and the plots. The table below is its summary.

The figures below come from `signoff run signoff/lpf3.toml --release` at the commit that widened the pairs' linear range and cut the supply power (9.7 minutes on 8 cores). node1 is its Magic extraction and every other block is a schematic with estimated wire loads. Only `SIGNOFF PASS` is a sign-off. That run ended `SIGNOFF FAIL`, because a release allows no open row, on the two rows f3db_mismatch and thd_dc_level. The `.ci/run` of the same commit ended `SIGNOFF OPEN` for lpf3, with only the rows of `signoff/pending` open, and `SIGNOFF PASS` for node1.

| Row | Limit | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| -3 dB frequency (MHz) | 3.0 to 5.0 | 3.829 | 3.138 | 4.676 | 3.022 | 4.959 |
| DC gain (dB) | -1 to 1 | 0.01 | 0.09 | -0.04 | -0.03 | 0.07 |
| Rejection at 12 MHz (dB) | at least 22 | 31.6 | 38.2 | 25.5 | 38.3 | 24.4 |
| THD, 100 mVpp at 500 kHz (dB) | at most -40 | -65.2 | -55.0 | -73.8 | -66.0 | -62.5 |
| Wake-up (us) | at most 3 (stretch 1) | 0.85 | 1.17 | 0.73 | 1.15 | 0.75 |
| Largest forward body bias (mV) | at most 300 | 95 | 119 | 116 | 77 | 218 |
| Bias core start-up (us) | at most 3 | 0.19 | 0.29 | 0.17 | 0.32 | 0.17 |
| 1 MHz gain after wake-up (dB) | -1 to 1 | 0.03 | 0.16 | -0.03 | 0.01 | 0.08 |
| 12 MHz below 1 MHz, same run (dB) | at least 22 | 31.7 | 38.4 | 25.5 | 38.4 | 24.5 |
| Common-mode loops, worst phase margin (deg) | at least 45 | 77.2 | 78.4 | 75.6 | 76.3 | 80.5 |
| Body-drive loops, worst phase margin (deg) | at least 45 | 66.6 | 64.5 | 65.1 | 67.5 | 63.1 |
| Input-referred noise, 1 kHz to 4 MHz (uVrms) | at most 250 (stretch) | 185 | 177 | 195 | 247 | 143 |
| THD, same tone on a 100 mV differential level (dB), project row | at most -40 | -45.9 | -33.8 | -54.9 | -47.1 | -42.4 |
| Lowest DC loop gain of the NMOS body-drive loops (dB), project row | at least 10 | 44.4 | 45.8 | 24.5 | 44.8 | 43.6 |

The supply power is 1.079 mW at tt (limit 1.2 mW) and the power-down current 0.10 uA at ff (limit 2 uA). The noise stretch row holds at every corner (247 uVrms at ss_hot), and the wake-up stretch row is missed at ss and ss_hot (1.17 us at ss). The project row thd_dc_level puts the THD row's tone on the wake-up row's 100 mV level, as the pilot tone rides on the monitor level in use. It holds at four corners and misses at ss (-33.8 dB), where the signal takes most of the pairs' tail current, and stands in the pending list (doc/notes/filter.md gives the three attempts). The project row bodydrive_dc_gain asks at least 10 dB of DC loop gain of every NMOS body-drive loop. `make tt` leaves its testbench out, because `signoff sim` exits with an error on a missed row.

Over 30 fixed-seed mismatch samples the mean plus and minus 3 sigma of the cutoff runs from 3.63 to 4.01 MHz at tt, 2.84 to 3.29 MHz at ss, 4.50 to 4.85 MHz at ff, 2.88 to 3.15 MHz at ss_hot and 4.65 to 5.27 MHz at ff_cold. That row is locked as out of reach after three recorded attempts (sigma 1.7% at ss_hot and 2.6% at ff_cold in the third) and stands in the pending list. The same samples keep the 12 MHz rejection at 23.0 dB or more and the DC gain within -0.36 to 0.62 dB. The output offset over 30 samples at tt runs from -28 to 31 mV (mean and 3 sigma). The notes on mismatch (doc/notes/mismatch.md) give the shares of each device group.

The Verilog-A model (`model/lpf3.va`) takes each node's pair transconductances, output conductance, capacitance and fold poles from node testbenches at the same corner. In the release run above its -3 dB frequency lies within 0.04% (tt), 1.23% (ss), 0.24% (ff), 0.53% (ss_hot) and 0.74% (ff_cold) of the transistor filter's, against a limit of 5%. The planted halved termination at node 3 moves the model's DC gain to 2.63 dB at tt, outside its 1 dB bounds. Step response, group delay and a pilot tone on a monitor ramp come from the model in doc/records.md.

The filter as a user meets it (THD on a DC level and against amplitude, input common-mode range, supply rejection and power over mismatch, supply current by block, shape against the ideal Butterworth and a switched sampling load) is in doc/characteristics.md, generated by `make characterise`. The worst figures are -33.8 dB THD on a 100 mV level at ss, 224 mVpp as the largest tone at -40 dB THD (ss), an input common-mode range of 0.75 to at least 1.20 V, 24.0 dB of supply rejection at 4 MHz in the lowest of 30 samples at tt, 1.190 mW of supply power at nominal plus 3 sigma at tt, 0.147 dB of passband peaking at ss and 202 ns of acquisition time for a switched 1 pF load at ss.

The crossings beyond the locked corners are in doc/crossings.md, written by `make crossings` on the present cells. Every row holds there except the cutoff at passives against transistors (2.88 to 3.00 MHz with ff devices and res and cap high, 5.06 to 5.19 MHz with ss devices and res and cap low), which no cutoff that tracks 1/(RC) can avoid, and two stretch rows: the wake-up at the ss and resistor-high crossings (up to 1.23 us) and the noise at ss with 1.98 V at 85 C (251 uVrms) and at ff with resistors and capacitors high at 85 C (261 uVrms).

## node1 layout

![node1](doc/node1_layout.png)

node1 (the first-node transconductor with its CMFB) is drawn by `layout/node1.py` from the device sizes of the cell netlists, with the kit's devices placed directly in klayout.db. It is 41.84 x 118.34 um (4,952 um2, figure node1.area_um2 of `signoff run signoff/node1.toml`) and passes the kit's KLayout DRC, Magic's full DRC and netgen LVS. pair_in's tails are drawn common-centroid with its inputs, and the unit pairs' single tails stand on the axis. Its common-mode loop alone, extracted and loaded by the next stage's input pair as kit devices, holds 75.8 degrees at ff and more elsewhere, and node1's configuration ends `SIGNOFF PASS`. The notes on the layout (doc/notes/node1_layout.md) give the floorplan.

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
| `make characterise` | runs the characterisation testbenches (tone on a level, amplitude, input common mode, supply rejection and power over mismatch, block currents, shape, sampling load) and writes doc/characteristics.md |

`.ci/run` runs `make test` and `make layout`, then `signoff run` on every configuration in `signoff/`: `lpf3.toml` (kind models, every row of the filter, the model's agreement and the two planted circuit faults) and `node1.toml` (kind analog, node1's DRC, LVS, extraction and its common-mode loop). The IP has no synthesised logic. en, pd and the ready flag are decoded by transistor gates, so there is no logic testbench or flow.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode 0.9 V, 100 mVpp differential nominal |
| outp, outn | output | buffered output into 1 pF per side, common mode about 0.39 V |
| en | input | 1.8 V CMOS, high enables the filter |
| pd | input | 1.8 V CMOS, high powers the block down and overrides en |

The filter runs when en is high and pd is low. In power-down every current-source gate is clamped off, the follower drains are opened and the node and output nets are pulled to vss. The bias lines stay clamped until the core reports ready, and the cascode wells stay at their rails, and each node differential at zero, until a release timer has run 0.4 to 0.75 us after that.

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
