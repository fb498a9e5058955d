# Output buffer

The buffer copies the last capacitor node of the filter (v3p, v3n) to the housekeeping ADC. Each side is an NMOS source follower (nfet_01v8_lvt) in its own p-well inside a deep n-well on vdd, with the p-well tied to the follower's source. The follower therefore sees no body effect, and its gain is set only by gm against the output conductances, about 0.98. A PMOS switch in series with each follower's drain opens in power-down. Each follower is loaded by a sink of four mirror units fed from one unit of core current (ibias), and every unit is a separate instance.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | vdd is also the deep n-well |
| inp, inn | input | filter node, 0.9 V common mode, high impedance |
| outp, outn | output | to the ADC sampling load, 1 pF per side |
| ibias | input | one unit of core current flowing into the cell |
| run | input | high in operation, gates the ibias pass switch |
| run_b | input | high in power-down, opens the drain switches and closes the pulls |

## Devices

| Instance | Device | W/L (um) | Reason |
| --- | --- | --- | --- |
| xfollow_p, xfollow_n | nfet_01v8_lvt | 16 / 0.35 | gm 0.71 mS against gds 8.4 uS at tt |
| xsupply_p, xsupply_n | pfet_01v8 | 8 / 0.5 | low drop in operation; at L = 0.15 the switch leaked 147 nA per side at ff and 85 C |
| xpass | nfet_01v8_lvt | 4 / 0.35 | small drop at ss and low leakage when ibias floats high |
| xreference | nfet_01v8 | 4 / 1 | one unit, diode |
| xsink_p1..4, xsink_n1..4 | nfet_01v8 | 4 / 1 | four units per side |
| xclamp_bias | nfet_01v8 | 0.42 / 0.15 | holds the mirror gate at vss in power-down |
| xclamp_p, xclamp_n | nfet_01v8 | 1 / 0.15 | hold the outputs at vss in power-down |

The p-well to deep n-well junction of each follower (p-well of 20 x 6 um) is a 44 fF capacitor estimate from the kit's junction parameters. The kit's pw2dn diode model is not used, for the reason given in the notes on the filter core. The output and ibias nets carry wire-load estimates of 10 fF and 20 fF.

## Power-down

With run low and run_b high the drain switches open, the outputs and the mirror gate are pulled to vss, and the pass switch isolates the ibias pin. No path from vdd remains except junction and off-state leakage, and every body junction is at zero or reverse bias. The power-down current of the whole filter is measured by the powerdown testbench.

## Results

The figures below come from `make buffer`, which runs the testbench `benches/buffer.sp` through `signoff sim` with the bench `buffer` of `crossings/lpf3.toml`, whose post reads the raw file with `benches/post.py ac` and `benches/post.py thd`. The buffer is fed by the bias core and driven from a 0.9 V common mode through 1 kohm per side with 1 pF on each output. Gain and -3 dB frequency come from the AC run (differential in to differential out), THD from a 100 mVpp differential tone at 500 kHz over eight periods, and the sink margin is the lowest output voltage of that tone less the sink's saturation voltage.

| Corner | Gain (dB) | -3 dB (MHz) | Output common mode (V) | THD (dB) | Sink margin (V) |
| --- | --- | --- | --- | --- | --- |
| tt, 1.8 V, 27 C | -0.19 | 107 | 0.332 | -98.0 | 0.174 |
| ss, 1.62 V, -40 C | -0.19 | 87 | 0.286 | -98.3 | 0.169 |
| ff, 1.98 V, 85 C | -0.20 | 130 | 0.364 | -95.2 | 0.161 |
| ss, 1.62 V, 85 C | -0.21 | 96 | 0.329 | -93.3 | 0.146 |
| ff, 1.98 V, -40 C | -0.17 | 116 | 0.328 | -102.2 | 0.201 |
| ff, 1.62 V, 85 C | -0.21 | 129 | 0.360 | -94.7 | 0.157 |

The distortion is third order only, because the bench has no mismatch.
