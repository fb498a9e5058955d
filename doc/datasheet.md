# lpf3 datasheet

lpf3 is a fully differential third-order Butterworth Gm-C low-pass filter with a 4 MHz cutoff, a hard IP block in SKY130 at 1.8 V. It sits in the monitor channel of an optical-link transceiver, between the photodiode monitor front end and the housekeeping ADC, and removes everything above the monitor signal and its pilot tone before sampling. Firmware powers the channel down between readings, so the block draws under 0.1 uA asleep and settles within 0.8 us of waking.

The filter is a doubly terminated C1, L2, C3 ladder whose inductor is a gyrator. Each of the three capacitor nodes has one transconductor whose input pairs share a single folded-cascode output stage, and the cascodes of that stage are regulated through their bodies by auxiliary amplifiers. A constant-gm bias on res_high_po sets every transconductance, so the cutoff follows 1/(RC) of on-chip parts. A source-follower buffer drives the ADC's sampling load of 1 pF per side.

## Block diagram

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

With V2 standing for the inductor current, the half circuit obeys

    C1 dV1/dt = Gi Vin - G V1 - G V2
    C2 dV2/dt = G V1 - G V3
    C3 dV3/dt = G V2 - G V3

where Gi = 2 G / Abuf cancels the ladder's 6 dB loss and the buffer's gain. Each MIM unit sits behind its own res_high_po strip of about 300 ohm, whose zero leads by about 1.3 degrees at the cutoff against the lag of the fold and buffer poles.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode 0.9 V, 100 mVpp differential nominal |
| outp, outn | output | buffered output into 1 pF per side, common mode 0.28 V (ss) to 0.50 V (ff), see the electrical characteristics |
| en | input | 1.8 V CMOS, high enables the filter |
| pd | input | 1.8 V CMOS, high powers the block down and overrides en |

The filter runs when en is high and pd is low. Hold pd high (or en low) while the supply ramps, and release it only once vdd has settled within 1.62 to 1.98 V. A slow supply ramp with the filter enabled releases the wells below the supply range and fails the body-bias row. In power-down every current-source gate is clamped off, the follower drains are opened and the node and output nets are pulled to vss. After pd falls (or en rises), the bias core starts, the bias lines are released when the core reports ready, and a release timer holds the cascode wells at their rails for a further 0.23 (ff) to 0.51 us (ss). During that hold a transmission gate joins each ladder node to inp or inn, so the filter starts within a few mV of its settled state, and the inputs see the ladder capacitors, about 12 to 13 pF a side. A pd pulse during the wake restarts the sequence.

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

Unless a row says otherwise, the figures below come from `signoff run signoff/lpf3.toml --release` on the present design, whose rows are those of the `.ci/run` sign-off. In that run node1 is its Magic extraction and every other block is a schematic with junction areas and estimated wire loads. Min and max are over the five corners. The mismatch rows are the mean plus and minus 3 sigma of 30 fixed-seed samples at each corner.

| Parameter | Condition | Min | Typical (tt) | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| -3 dB frequency | | 3.028 (ss_hot) | 3.835 | 4.964 (ff_cold) | MHz | 3.0 to 5.0 |
| -3 dB frequency over mismatch | mean and 3 sigma | 2.908 (ss_hot) | 3.66 to 3.99 | 5.226 (ff_cold) | MHz | 3.0 to 5.0, missed |
| DC gain | | -0.12 (ss) | 0.00 | 0.16 (ff) | dB | -1 to 1 |
| DC gain over mismatch | mean and 3 sigma | -0.58 (ss) | -0.39 to 0.41 | 0.53 (ff) | dB | -1 to 1 |
| Rejection at 12 MHz | below DC gain | 23.8 (ff_cold) | 30.7 | 37.4 (ss_hot) | dB | at least 22 |
| Rejection at 12 MHz over mismatch | mean and 3 sigma | 22.34 (ff_cold) | 29.6 to 32.3 | 39.6 (ss) | dB | at least 22 |
| THD | 100 mVpp differential at 500 kHz | -73.3 (ff) | -65.0 | -55.4 (ss) | dB | at most -40 |
| Wake-up | worst of three pin orders (table below), 100 mV differential DC input, to 1% and 10 mV common mode | 0.46 (ff) | 0.57 | 0.80 (ss) | us | at most 3 (stretch 1) |
| Output common mode | settled after the wake-up, 100 mV differential input, figure output_cm_v of the wake-up testbench | 0.275 (ss) | 0.382 | 0.497 (ff) | V | none; 0.437 at ss_hot, 0.308 at ff_cold |
| Supply power | tt only | | 1.073 | | mW | at most 1.2 |
| Power-down current | ff only | | | 0.097 | uA | at most 2 |
| Largest forward body bias | at rest, during wake-up, in a 1 us supply ramp, and through pd cycles from the running filter (50 ns and 5 us high, and 50 ns mid-wake); steps of at most 0.25 ns around the pd edges | 75 (ss_hot) | 94 | 127 (ff) | mV | at most 300; the pd cycles at most 63 (ff) |
| Bias core start-up | worse of a supply ramp and a pd release | 0.17 (ff) | 0.19 | 0.32 (ss_hot) | us | at most 3 |
| 1 MHz gain after wake-up | time domain | -0.10 (ss) | 0.00 | 0.15 (ff) | dB | -1 to 1 |
| 12 MHz below 1 MHz | same time-domain run | 23.9 (ff_cold) | 30.8 | 37.4 (ss_hot) | dB | at least 22 |
| Input-referred noise | 1 kHz to 4 MHz, from .noise | 138 (ff_cold) | 181 | 240 (ss_hot) | uVrms | at most 250 (stretch) |
| Output offset | untrimmed, tt, mean and 3 sigma of 30 samples | -40 | | 45 | mV | none |
| Common-mode loops, phase margin | worst of the three nodes | 75.6 (ff) | 79.2 | 83.2 (ss) | deg | at least 45 |
| Body-drive loops, phase margin | worst of the twelve cascodes | 55.9 (ff) | 61.6 | 65.2 (ss_hot) | deg | at least 45 |
| NMOS body-drive DC loop gain, project row bodydrive_dc_gain | lowest of the six NMOS loops | 37.8 (ff) | 45.9 | 46.3 (ff_cold) | dB | at least 10 |
| PMOS body-drive DC loop gain, project row pmos_dc_gain | lowest of the six PMOS loops | 14.9 (ss) | 17.7 | 18.0 (ff) | dB | at least 10 |
| CMFB sum-side share at rest, project rows cmfb_share and cmfb_share_low | largest and smallest of the three amplifiers | 0.443 (ss) | 0.486 to 0.519 | 0.528 (ff) | | 0.25 to 0.75 |
| CMFB share over mismatch, project rows cmfb_share_mismatch and cmfb_share_mismatch_low | mean and 3 sigma, ff and ff_cold | 0.198 (ff_cold) | | 0.696 (ff_cold) | | 0.25 to 0.75, missed at ff_cold |
| THD on a DC level, project row thd_dc_level | the THD row's tone on a 100 mV differential level | -54.4 (ff) | -45.3 | -34.1 (ss) | dB | at most -40, missed at ss |
| Passband peaking, project row shape_peaking | against the ideal Butterworth at the same -3 dB frequency | 0 (ff) | 0.003 | 0.038 (ss) | dB | at most 0.02, missed at ss |
| Group delay peak above the ideal's, project row shape_delay_excess | same | 3.2 (ff) | 4.5 | 9.8 (ss) | % | within 5, missed at ss and ff_cold |
| node1 common-mode loop alone | node1 extracted, next stage's input pair as kit devices, `signoff run signoff/node1.toml` | 75.7 (ff) | 79.3 | 83.3 (ss) | deg | at least 45 |

Wake-up in each pin order, from the last pin edge that enables the filter (wakeup testbench of the same run). The figure lasts at least until ready and release are high for good, because the preset can put the output in its band before the filter runs.

| Case | tt | ss | ff | ss_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|
| pd falls at 0.2 us, en high | 0.57 | 0.73 | 0.37 | 0.67 | 0.42 | us |
| pd high again for 50 ns at 0.5 us, mid-wake | 0.54 | 0.80 | 0.46 | 0.68 | 0.51 | us |
| en rises at 0.4 us, 0.2 us after pd falls | 0.57 | 0.73 | 0.37 | 0.67 | 0.42 | us |

The cutoff over mismatch is the one binding row that is missed, locked as out of reach. Its sigma in the same run is 1.46% at tt, 2.20% at ss, 1.09% at ff, 1.22% at ss_hot and 1.91% at ff_cold, where the window leaves room for 1.63% at ss, 0.20% at ss_hot and 0.38% at ff_cold. The remaining share sits in the bias core's M1 against M2, the tail diode and the pair tails (the notes Mismatch of the cutoff). The project rows thd_dc_level, cmfb_share_mismatch_low, shape_peaking and shape_delay_excess are missed as well, each out of reach after three recorded attempts. The shape rows trade against the 12 MHz rejection over mismatch at ff_cold, which the excess Q carries (22.34 dB against 22 dB).

## Characteristics in use

The figures below are quoted from the Characteristics, which `characterise/table.py` generates from the runs of `make characterise` and which names the `signoff sim` command behind every table. node1 is its Magic extraction in those runs. None of these figures is a row of the specification except where a limit is given.

| Characteristic | Condition | Worst figure (corner) | Typical (tt) | Limit |
|---|---|---|---|---|
| THD with the tone on a DC level | 100 mVpp at 500 kHz on a 100 mV differential level | -34.1 dB (ss) | -45.3 dB | at most -40 dB, project row thd_dc_level, missed at ss |
| Second harmonic on that level | same | -34.3 dB (ss) | -45.5 dB | none |
| Third harmonic on that level | same | -47.5 dB (ss) | -61.1 dB | none |
| Output level shift with the tone on | 100 mV level, tone on against off | +0.262 mV (ss) | +0.069 mV | none |
| Largest tone at -40 dB THD | zero level, interpolated between 100 mVpp steps | 229 mVpp (ss) | 379 mVpp | none |
| Input common-mode range | DC gain, -3 dB frequency and THD rows all held at the five locked corners | 0.70 to at least 1.20 V | | none |
| Supply rejection at 10 kHz | differential output, 30 mismatch samples, lowest | 57.5 dB (ss_hot) | mean 71.0 dB | none |
| Supply rejection at 1 MHz | same | 31.7 dB (ss_hot) | mean 44.6 dB | none |
| Supply rejection at 4 MHz | same | 19.6 dB (tt) | mean 30.1 dB | none |
| Supply power over mismatch | tt, nominal plus 3 sigma of 30 samples | | 1.183 mW (nominal 1.073 mW, sigma 0.0365 mW) | 1.2 mW on the nominal part |
| Passband peaking | against the ideal Butterworth at the same -3 dB frequency | 0.038 dB (ss) | 0.003 dB | at most 0.02 dB, project row shape_peaking, missed at ss |
| Gain above the ideal at 0.8 fc | same | 0.143 dB (ss) | 0.033 dB | none |
| Group delay peak above the ideal's | same | 9.8% (ss) | 4.5% | within 5%, project row shape_delay_excess, missed at ss and ff_cold |
| Acquisition time of a switched 1 pF load | differential to 0.1%, capacitor precharged to either rail | 197 ns (ss, from vdd) | 144 ns | none |
| Same, common mode in the same band | | 290 ns (ss, from vdd) | 204 ns | none |
| Largest noise share | input-referred noise power, 1 kHz to 4 MHz, by device group | node 3 fold sources, 16.9% (ff_rc_high_hot) | node 3 fold sources and sinks, 11.6 and 11.7% | none |

The input common-mode range ends below 0.70 V because the cutoff at ss_hot falls under 3.0 MHz there (2.964 MHz at 0.65 V). The supply rejection of a balanced circuit comes from its mismatch alone, and near the cutoff the output common mode moves more than the supply, so the lowest sample at 4 MHz reads only 19.6 dB. A sampling capacitor precharged to vdd turns the buffer's follower off, and only the buffer's sink current, halved for the supply power, pulls it back down, so that case sets the acquisition time.

## Supply current budget

The supply current at tt by block, from the block_currents testbench of `make characterise` (the characteristics, Supply current by block). The bias core sources the bias lines that bias_cascode and the buffer sink, so the first column counts those 68.1 uA in the bias core and the second in the block that sinks them.

| Block | From vdd (uA) | Share (%) | Lines counted where sunk (uA) | Share (%) |
|---|---|---|---|---|
| control | 0.003 | 0.0 | 0.003 | 0.0 |
| bias_core | 211.9 | 35.5 | 143.8 | 24.1 |
| bias_cascode | 33.9 | 5.7 | 96.7 | 16.2 |
| node1 | 136.4 | 22.9 | 136.4 | 22.9 |
| node2 | 87.7 | 14.7 | 87.7 | 14.7 |
| node3 | 87.7 | 14.7 | 87.7 | 14.7 |
| buffer | 38.8 | 6.5 | 44.2 | 7.4 |
| total | 596.3 | 100.0 | 596.3 | 100.0 |

The total is 1.0738 mW at 1.8 V. Every current copies the bias core's unit, so over mismatch the supply power spreads by 3.4% (1 sigma), and nominal plus 3 sigma of 30 samples is 1.183 mW.

## Response plots

The plots are drawn by `doc/plots.py` from the raw files of `make plots`, which runs the ac, wakeup, thd and noise testbenches at the five corners with `signoff sim` (node1 extracted, the other blocks as schematics).

![Differential response at the five corners](response.png)

![Wake-up at tt and ss in the three pin orders](wakeup.png)

![Output spectrum at the worst THD corner](thd.png)

![Input-referred noise density](noise.png)

## Model

`model/lpf3.va` is a Verilog-A description of the three node equations, compiled by OpenVAF. Each pair's current passes through one pole, which stands for the fold stage and the body-drive loop, and each node's capacitor sits behind its series resistor, so its plate lags the node by tau = Rs C. The model testbench of the sign-off (`model`, `benches/model.py`) simulates a testbench of each node with its real loads, fits the transconductances at 10 kHz and the poles, the plate lag and the node admittance at 4 MHz, simulates the model, and compares its -3 dB frequency with the transistor filter's at the same corner. The figures below come from the release run named above (node1 extracted); `make records` runs the same testbench for the long records.

| Corner | Model -3 dB (MHz) | Transistors -3 dB (MHz) | Error (%) | Model DC gain (dB) |
|---|---|---|---|---|
| tt | 3.837 | 3.835 | 0.05 | 0.05 |
| ss | 3.218 | 3.191 | 0.86 | 0.07 |
| ff | 4.681 | 4.690 | 0.19 | 0.17 |
| ss_hot | 3.034 | 3.028 | 0.17 | 0.13 |
| ff_cold | 4.966 | 4.964 | 0.03 | -0.01 |

The limit of the error is 5%. Parameters per side of the half circuit, as the node testbenches gave them (node1 extracted):

| Parameter | Unit | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| gin1 | uS | 153.2 | 137.4 | 170.8 | 136.5 | 174.4 |
| g12 | uS | -75.34 | -68.47 | -82.51 | -66.55 | -86.28 |
| go1 (with the termination) | uS | 74.88 | 66.20 | 82.45 | 65.98 | 85.73 |
| c1 | pF | 3.062 | 3.341 | 2.753 | 3.423 | 2.711 |
| g21 | uS | 75.67 | 69.11 | 82.78 | 66.86 | 86.72 |
| g23 | uS | -75.67 | -69.11 | -82.78 | -66.86 | -86.72 |
| go2 | uS | -0.117 | -0.142 | -0.088 | -0.147 | -0.088 |
| c2 | pF | 6.292 | 7.024 | 5.598 | 7.024 | 5.598 |
| g32 | uS | 75.67 | 69.11 | 82.78 | 66.86 | 86.72 |
| go3 (with the termination) | uS | 75.55 | 68.64 | 82.75 | 66.65 | 86.63 |
| c3 | pF | 3.112 | 3.440 | 2.780 | 3.472 | 2.768 |
| tau1, tau2, tau3 | ns | 0.907 | 1.125 | 0.708 | 1.183 | 0.674 |
| pin1, p12 | MHz | 95.9, 92.1 | 48.5, 47.5 | 153.5, 144.9 | 80.9, 77.2 | 106.0, 102.9 |
| p21, p23 | MHz | 190.2 | 107.1 | 273.5 | 151.6 | 230.8 |
| p32 | MHz | 189.9 | 107.0 | 273.0 | 151.3 | 230.7 |
| abuf |  | 0.984 | 0.983 | 0.985 | 0.984 | 0.985 |
| pbuf | MHz | 58.3 | 45.6 | 72.5 | 52.4 | 62.4 |

The poles stand for the fold stage and the body-drive loops together. Node 1's, from its extraction, sit 15 (ss) to 33 times (ff) the cutoff, and those of nodes 2 and 3, schematics, 33 to 58 times, against the plan's 40. The schematic node 1 gives 66 MHz at ss, so its drawn wiring takes about a quarter off its fold pole (the notes Loop stability give the schematic figures). go2 fits slightly negative because about 0.2 pF of node 2's capacitance sits at the node itself, ahead of the resistors, and the fit puts it all behind them; node 2's conductance at 10 kHz is about 0.006 uS.

The node-1 and node-3 terminations are pairs driven by their own node, so they appear in go1 and go3. The records that are too long for the sign-off (step response, group delay and a 200 us pilot tone on a monitor ramp) are in doc/records.md. At tt the model gives 8.41% step overshoot, 0.40 us settling to 1% and 86 ns of group delay at 100 kHz.

## Crossings

Beyond the five locked corners, `make crossings` runs every testbench at ss with 1.98 V and ff with 1.62 V at both temperature ends, and at passives against transistors (the Crossings). The passives against transistors include ss devices with resistors and capacitors low at 1.62 V and 85 C. On the present design every binding row holds at the crossings except the cutoff at passives against transistors: 2.87 to 2.98 MHz with ff devices and resistors and capacitors high, and 5.14 to 5.30 MHz with ss devices and resistors and capacitors low at -40 and 27 C (4.78 MHz at 85 C). The wake-up stretch row holds at every crossing (at most 0.86 us, ss devices at 1.98 V, -40 C). The noise stretch row misses at one crossing, 252.1 uVrms with ff devices and resistors high at 85 C, and the project row pmos_dc_gain at one, 4.5 dB with ss devices, resistors low, 1.62 V and 85 C, where the DC gain holds at +0.22 dB and every common-mode and body-drive loop keeps its range; both stand in the pending list. The cutoff tracks G/C, and G tracks 1/R, so it moves with 1/(RC). The kit's resistor and MIM spreads alone span about 1.7 to 1 in RC, and the 3 to 5 MHz window is 1.67 to 1, so no cutoff that tracks 1/(RC) can hold the window there.

## Area

| Part | Area (um2) | Source |
|---|---|---|
| node1 with its CMFB | 6,188 | drawn, figure node1.area_um2 of `signoff run signoff/node1.toml` (6187.7) |
| MIM array, 8 units of 38.75 um with 1.5 um spacing, and their series strips | 13,300 | estimate |
| node2 and node3 | 6,600 | estimate |
| bias core, bias cascodes, control, preset switches and buffer | 27,500 | estimate |
| Whole block | about 53,600 | estimate |

The estimates scale each block's device area (W times L plus 0.6 um, resistors at their strip area) by node1's ratio of drawn area to device area at its earlier drawing (11.2, at 4,952 um2); they were not redone for the present drawing, whose ratio is larger, so node2, node3 and the bias cells are probably underestimated. That ratio comes from a cell of small devices in guard rings, so it probably overstates the bias core, whose long matched devices fill most of its device area. Only node1 is drawn.

## Using the IP

| View | Where |
|---|---|
| SPICE netlist | `cells/`, one hand-written subcircuit a file; the top level is `lpf3` in `cells/lpf3.spice`, which needs every other cell and the kit's models |
| node1 extracted | `signoff extract signoff/node1.toml node1` writes build/extracted/node1.spice from the GDS that `make layout` draws |
| Model | `model/lpf3.va`, compiled with `openvaf model/lpf3.va`; load the .osdi with `pre_osdi` and give the parameters of the table above for the corner |

`make test` installs the Python package and runs the measurement tests. `make signoff` runs the whole sign-off of both configurations. Only `SIGNOFF PASS` is a sign-off. The release run named above ended `SIGNOFF OPEN` for lpf3, with only the five rows below that are recorded as out of reach open, and `signoff run signoff/node1.toml` ended `SIGNOFF PASS`.

## Open items

These are the rows of `signoff/pending` as this datasheet was written.

| Item | Status |
|---|---|
| Cutoff over mismatch | 3 sigma band 2.91 to 5.23 MHz (sigma 1.22% at ss_hot, 1.91% at ff_cold and 2.20% at ss), locked as out of reach after three recorded attempts, limit 3.0 to 5.0 MHz |
| Crossings at passives against transistors | the cutoff leaves the window, out of reach for a cutoff that tracks 1/(RC) |
| THD on a DC level (project row) | -34.1 dB at ss against -40 dB, met at the other four corners; the 1.6 tail units that ss needs exceed the supply budget, the noise row and the cutoff window; out of reach after three recorded attempts |
| CMFB share over mismatch, low end (project row) | 0.198 at ff_cold against 0.25; node 1's fold sources against its tails in weak inversion set the spread; out of reach after three recorded attempts |
| Passband peaking (project row) | 0.038 dB at ss against 0.02 dB; the excess Q left there also carries the 12 MHz rejection over mismatch at ff_cold; out of reach after three recorded attempts |
| Group delay peak (project row) | 9.8% above the ideal at ss and 6.2% at ff_cold against 5%; the same trade; out of reach after three recorded attempts |
| PMOS body-drive DC loop gain at a crossing (project row) | 4.5 dB with ss devices, resistors and capacitors low, 1.62 V and 85 C against 10 dB, met at the five locked corners and the other crossings; the loops keep their range and the DC gain holds there |
| Noise at a crossing (stretch row) | 252.1 uVrms with ff devices and resistors and capacitors high at 85 C against 250, met at the five locked corners and the other crossings; node 1's widened input pair adds about 4 uVrms there; not yet worked on |

Both stretch rows, wake-up and noise, hold at every locked corner; the wake-up holds at every crossing and the noise misses at one.
