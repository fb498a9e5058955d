# lpf3 datasheet

lpf3 is a fully differential third-order Butterworth Gm-C low-pass filter with a 4 MHz cutoff, a hard IP block in SKY130 at 1.8 V. It sits in the monitor channel of an optical-link transceiver, between the photodiode monitor front end and the housekeeping ADC, and removes everything above the monitor signal and its pilot tone before sampling. Firmware powers the channel down between readings, so the block draws about 0.1 uA asleep and settles within 1.2 us of waking.

The filter is a doubly terminated C1, L2, C3 ladder whose inductor is a gyrator. Each of the three capacitor nodes has one transconductor whose input pairs share a single folded-cascode output stage, and the cascodes of that stage are regulated through their bodies by auxiliary amplifiers. A constant-gm bias on res_high_po sets every transconductance, so the cutoff follows 1/(RC) of on-chip parts. A source-follower buffer drives the ADC's sampling load of 1 pF per side.

## Block diagram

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

With V2 standing for the inductor current, the half circuit obeys

    C1 dV1/dt = Gi Vin - G V1 - G V2
    C2 dV2/dt = G V1 - G V3
    C3 dV3/dt = G V2 - G V3

where Gi = 2 G / Abuf cancels the ladder's 6 dB loss and the buffer's gain.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode 0.9 V, 100 mVpp differential nominal |
| outp, outn | output | buffered output into 1 pF per side, common mode about 0.39 V |
| en | input | 1.8 V CMOS, high enables the filter |
| pd | input | 1.8 V CMOS, high powers the block down and overrides en |

The filter runs when en is high and pd is low. In power-down every current-source gate is clamped off, the follower drains are opened and the node and output nets are pulled to vss. After pd falls, the bias core starts, the bias lines are released when the core reports ready, and a release timer holds the cascode wells at their rails and each node differential at zero for a further 0.4 to 0.75 us.

## Operating conditions

| Condition | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Input common mode | | 0.9 | | V |
| Input source resistance, per side | | 1 | | kohm |
| Load, per side | | 1 | | pF |

The five corners of the sign-off are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high), ff (1.98 V, 85 C, resistors and capacitors low), ss_hot (1.62 V, 85 C, high) and ff_cold (1.98 V, -40 C, low).

## Electrical characteristics

Unless a row says otherwise, the figures below come from `signoff run signoff/lpf3.toml --release` at the commit that widened the pairs' linear range and cut the supply power, whose rows are those of the `.ci/run` sign-off. In that run node1 is its Magic extraction and every other block is a schematic with junction areas and estimated wire loads. Min and max are over the five corners. The mismatch rows are the mean plus and minus 3 sigma of 30 fixed-seed samples at each corner.

| Parameter | Condition | Min | Typical (tt) | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| -3 dB frequency | | 3.022 (ss_hot) | 3.829 | 4.959 (ff_cold) | MHz | 3.0 to 5.0 |
| -3 dB frequency over mismatch | mean and 3 sigma | 2.844 (ss) | 3.63 to 4.01 | 5.267 (ff_cold) | MHz | 3.0 to 5.0, missed |
| DC gain | | -0.04 (ff) | 0.01 | 0.09 (ss) | dB | -1 to 1 |
| DC gain over mismatch | mean and 3 sigma | -0.36 (ss) | | 0.62 (ss) | dB | -1 to 1 |
| Rejection at 12 MHz | below DC gain | 24.4 (ff_cold) | 31.6 | 38.3 (ss_hot) | dB | at least 22 |
| Rejection at 12 MHz over mismatch | mean and 3 sigma | 23.0 (ff_cold) | | 40.6 | dB | at least 22 |
| THD | 100 mVpp differential at 500 kHz | -73.8 (ff) | -65.2 | -55.0 (ss) | dB | at most -40 |
| Wake-up | from pd release, 100 mV differential DC input, to 1% and 10 mV common mode | 0.73 (ff) | 0.85 | 1.17 (ss) | us | at most 3 (stretch 1) |
| Supply power | tt only | | 1.079 | | mW | at most 1.2 |
| Power-down current | ff only | | | 0.10 | uA | at most 2 |
| Largest forward body bias | at rest and during wake-up | 77 (ss_hot) | 95 | 218 (ff_cold) | mV | at most 300 |
| Bias core start-up | worse of a supply ramp and a pd release | 0.17 | 0.19 | 0.32 (ss_hot) | us | at most 3 |
| 1 MHz gain after wake-up | time domain | -0.03 (ff) | 0.03 | 0.16 (ss) | dB | -1 to 1 |
| 12 MHz below 1 MHz | same time-domain run | 24.5 (ff_cold) | 31.7 | 38.4 (ss) | dB | at least 22 |
| Input-referred noise | 1 kHz to 4 MHz, from .noise | 143 (ff_cold) | 185 | 247 (ss_hot) | uVrms | at most 250 (stretch) |
| Output offset | untrimmed, tt, mean and 3 sigma of 30 samples | -28 | | 31 | mV | none |
| Common-mode loops, phase margin | worst of the three nodes | 75.6 (ff) | 77.2 | 80.5 (ff_cold) | deg | at least 45 |
| Body-drive loops, phase margin | worst of the twelve cascodes | 63.1 (ff_cold) | 66.6 | 67.5 (ss_hot) | deg | at least 45 |
| NMOS body-drive DC loop gain, project row bodydrive_dc_gain | lowest of the six NMOS loops | 24.5 (ff) | 44.4 | 45.8 (ss) | dB | at least 10 |
| THD on a DC level, project row thd_dc_level | the THD row's tone on a 100 mV differential level | -54.9 (ff) | -45.9 | -33.8 (ss) | dB | at most -40, missed at ss |
| node1 common-mode loop alone | node1 extracted, next stage's input pair as kit devices, `signoff run signoff/node1.toml` | 75.8 (ff) | 77.4 | 80.9 (ff_cold) | deg | at least 45 |

The cutoff over mismatch is the one binding row that is missed, locked as out of reach. Its sigma was 1.7% at ss_hot and 2.6% at ff_cold in the third recorded attempt, and 1.4% and 2.1% with the present pairs, where the window needs about 0.4%. The remaining share sits in the bias core's M1 against M2, the tail diode and the pair tails (doc/notes/mismatch.md).

## Characteristics in use

The figures below are quoted from doc/characteristics.md, which `characterise/table.py` generates from the runs of `make characterise` and which names the `signoff sim` command behind every table. node1 is its Magic extraction in those runs. None of these figures is a row of the specification except where a limit is given.

| Characteristic | Condition | Worst figure (corner) | Typical (tt) | Limit |
|---|---|---|---|---|
| THD with the tone on a DC level | 100 mVpp at 500 kHz on a 100 mV differential level | -33.8 dB (ss) | -45.9 dB | at most -40 dB, project row thd_dc_level, missed at ss |
| Second harmonic on that level | same | -34.1 dB (ss) | -46.0 dB | none |
| Third harmonic on that level | same | -47.2 dB (ss) | -61.7 dB | none |
| Output level shift with the tone on | 100 mV level, tone on against off | +0.103 mV (ss) | -0.005 mV | none |
| Largest tone at -40 dB THD | zero level, interpolated between 100 mVpp steps | 224 mVpp (ss) | 386 mVpp | none |
| Input common-mode range | DC gain, -3 dB frequency and THD rows all held at tt, ss and ff_cold | 0.75 to at least 1.20 V | | none |
| Supply rejection at 10 kHz | differential output, 30 mismatch samples, lowest | 55.9 dB (ss_hot) | mean 68.2 dB | none |
| Supply rejection at 1 MHz | same | 36.7 dB (ss_hot) | mean 47.0 dB | none |
| Supply rejection at 4 MHz | same | 24.0 dB (tt) | mean 30.5 dB | none |
| Supply power over mismatch | tt, nominal plus 3 sigma of 30 samples | | 1.190 mW (nominal 1.079 mW, sigma 0.0368 mW) | 1.2 mW on the nominal part |
| Passband peaking | against the ideal Butterworth at the same -3 dB frequency | 0.147 dB (ss) | 0.066 dB | none |
| Gain above the ideal at 0.8 fc | same | 0.344 dB (ss) | 0.188 dB | none |
| Group delay peak above the ideal's | same | 17.8% (ss) | 11.6% | none |
| Acquisition time of a switched 1 pF load | differential to 0.1%, capacitor precharged to either rail | 202 ns (ss, from vdd) | 146 ns | none |
| Same, common mode in the same band | | 299 ns (ss, from vdd) | 197 ns | none |

The input common-mode range ends below 0.75 V because the DC gain falls under -1 dB there (-1.10 dB at 0.70 V at tt). The supply rejection of a balanced circuit comes from its mismatch alone, and near the cutoff the output common mode moves more than the supply, so the lowest sample at 4 MHz reads only 24.0 dB. A sampling capacitor precharged to vdd turns the buffer's follower off, and only the buffer's sink current, halved for the supply power, pulls it back down, so that case sets the acquisition time.

## Supply current budget

The supply current at tt by block, from the block_currents testbench of `make characterise` (doc/characteristics.md, Supply current by block). The bias core sources the bias lines that bias_cascode and the buffer sink, so the first column counts those 68.1 uA in the bias core and the second in the block that sinks them.

| Block | From vdd (uA) | Share (%) | Lines counted where sunk (uA) | Share (%) |
|---|---|---|---|---|
| control | 0.003 | 0.0 | 0.003 | 0.0 |
| bias_core | 211.9 | 35.3 | 143.8 | 24.0 |
| bias_cascode | 35.3 | 5.9 | 98.1 | 16.4 |
| node1 | 138.4 | 23.1 | 138.4 | 23.1 |
| node2 | 87.6 | 14.6 | 87.6 | 14.6 |
| node3 | 87.6 | 14.6 | 87.6 | 14.6 |
| buffer | 38.9 | 6.5 | 44.2 | 7.4 |
| total | 599.6 | 100.0 | 599.6 | 100.0 |

The total is 1.0793 mW at 1.8 V. Every current copies the bias core's unit, so over mismatch the supply power spreads by 3.4% (1 sigma), and nominal plus 3 sigma of 30 samples is 1.190 mW.

## Response plots

The plots are drawn by `doc/plots.py` from the raw files of `make plots`, which runs the ac, wakeup, thd and noise testbenches at the five corners with `signoff sim` (node1 extracted, the other blocks as schematics).

![Differential response at the five corners](response.png)

![Wake-up at tt and ss](wakeup.png)

![Output spectrum at the worst THD corner](thd.png)

![Input-referred noise density](noise.png)

## Model

`model/lpf3.va` is a Verilog-A description of the three node equations, compiled by OpenVAF. Each pair's current passes through one pole, which stands for the fold stage and the body-drive loop. The model testbench of the sign-off (`model`, `benches/model.py`) simulates a testbench of each node with its real loads, fits the parameters at 10 kHz and 4 MHz, simulates the model, and compares its -3 dB frequency with the transistor filter's at the same corner. The figures below come from `make records`, whose model runs are the same testbench as the sign-off's. The release run named above gives the same errors.

| Corner | Model -3 dB (MHz) | Transistors -3 dB (MHz) | Error (%) | Model DC gain (dB) |
|---|---|---|---|---|
| tt | 3.830 | 3.829 | 0.04 | 0.04 |
| ss | 3.177 | 3.138 | 1.23 | 0.32 |
| ff | 4.665 | 4.676 | 0.24 | -0.05 |
| ss_hot | 3.038 | 3.022 | 0.53 | 0.05 |
| ff_cold | 4.923 | 4.959 | 0.74 | 0.08 |

The limit of the error is 5%. Parameters per side of the half circuit, as the node testbenches gave them (node1 extracted):

| Parameter | Unit | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| gin1 | uS | 153.2 | 138.9 | 167.0 | 134.3 | 177.7 |
| g12 | uS | -75.17 | -67.42 | -82.51 | -66.25 | -86.17 |
| go1 (with the termination) | uS | 75.02 | 65.01 | 82.80 | 65.62 | 86.76 |
| c1 | pF | 3.194 | 3.493 | 2.873 | 3.562 | 2.842 |
| g21 | uS | 75.56 | 68.36 | 82.78 | 66.72 | 86.61 |
| g23 | uS | -75.56 | -68.36 | -82.78 | -66.72 | -86.61 |
| go2 | uS | 0.0201 | 0.0387 | 0.0182 | 0.0376 | 0.0130 |
| c2 | pF | 6.507 | 7.263 | 5.789 | 7.264 | 5.788 |
| g32 | uS | 75.56 | 68.19 | 82.78 | 66.75 | 86.61 |
| go3 (with the termination) | uS | 75.43 | 67.38 | 82.83 | 66.24 | 86.98 |
| c3 | pF | 3.211 | 3.556 | 2.872 | 3.582 | 2.857 |
| pin1, p12 | MHz | 106.4, 105.5 | 52.3, 52.1 | 180.2, 177.2 | 83.5, 82.7 | 133.3, 132.3 |
| p21, p23 | MHz | 168.2 | 102.1 | 256.2 | 130.6 | 211.0 |
| p32 | MHz | 167.3 | 100.8 | 255.1 | 131.1 | 208.6 |
| abuf |  | 0.985 | 0.984 | 0.985 | 0.984 | 0.985 |
| pbuf | MHz | 58.3 | 45.7 | 72.6 | 52.4 | 62.7 |

The node-1 and node-3 terminations are pairs driven by their own node, so they appear in go1 and go3. The records that are too long for the sign-off (step response, group delay and a 200 us pilot tone on a monitor ramp) are in doc/records.md. At tt the model gives 9.4% step overshoot, 0.42 us settling to 1% and 90 ns of group delay at 100 kHz.

## Crossings

Beyond the five locked corners, `make crossings` runs every testbench at ss with 1.98 V and ff with 1.62 V at both temperature ends, and at passives against transistors (doc/crossings.md). Every binding row holds there except the cutoff at passives against transistors: 2.88 to 3.00 MHz with ff devices and resistors and capacitors high, and 5.06 to 5.19 MHz with ss devices and resistors and capacitors low. The noise stretch row reads 251 and 261 uVrms at the two 85 C crossings with resistors high. The cutoff tracks G/C, and G tracks 1/R, so it moves with 1/(RC). The kit's resistor and MIM spreads alone span about 1.7 to 1 in RC, and the 3 to 5 MHz window is 1.67 to 1, so no cutoff that tracks 1/(RC) can hold the window there.

## Area

| Part | Area (um2) | Source |
|---|---|---|
| node1 with its CMFB | 4,952 | drawn, figure node1.area_um2 of `signoff run signoff/node1.toml` |
| MIM array, 8 units of 39.455 um with 1.5 um spacing | 13,400 | estimate |
| node2 and node3 | 6,600 | estimate |
| bias core, bias cascodes, control and buffer | 27,200 | estimate |
| Whole block | about 52,200 | estimate |

The estimates scale each block's device area (W times L plus 0.6 um, resistors at their strip area) by node1's ratio of drawn area to device area (11.2). That ratio comes from a cell of small devices in guard rings, so it probably overstates the bias core, whose long matched devices fill most of its device area. Only node1 is drawn.

## Using the IP

| View | Where |
|---|---|
| SPICE netlist | `cells/`, one hand-written subcircuit a file; the top level is `lpf3` in `cells/lpf3.spice`, which needs every other cell and the kit's models |
| node1 extracted | `signoff extract signoff/node1.toml node1` writes build/extracted/node1.spice from the GDS that `make layout` draws |
| Model | `model/lpf3.va`, compiled with `openvaf model/lpf3.va`; load the .osdi with `pre_osdi` and give the parameters of the table above for the corner |

`make test` installs the Python package and runs the measurement tests. `make signoff` runs the whole sign-off of both configurations. Only `SIGNOFF PASS` is a sign-off. The last `.ci/run` ended `SIGNOFF OPEN` for lpf3, with the open items below, and `SIGNOFF PASS` for node1. The release run ended `SIGNOFF FAIL` on f3db_mismatch and thd_dc_level.

## Open items

These are the rows of `signoff/pending` as this datasheet was written.

| Item | Status |
|---|---|
| Cutoff over mismatch | 3 sigma band 2.84 to 5.27 MHz, locked as out of reach after three recorded attempts, limit 3.0 to 5.0 MHz. signoff reads each locked record as a file name, so a release reports this row as an error |
| ac operating point | reaches ngspice's transient fallback in most ac runs; ready and release are checked at that point before any ac figure is read |
| Crossings at passives against transistors | the cutoff leaves the window, out of reach for a cutoff that tracks 1/(RC) |
| THD on a DC level (project row) | -33.8 dB at ss against -40 dB, met at the other four corners; the 1.6 tail units that ss needs exceed the supply budget, the noise row and the cutoff window |

The wake-up stretch row is missed at ss (1.17 us) and ss_hot (1.15 us). The noise stretch row holds at every corner.
