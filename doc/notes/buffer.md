# Output buffer

The buffer copies the last capacitor node of the filter (v3p, v3n) to the housekeeping ADC. Each side is an NMOS source follower (nfet_01v8_lvt) in its own p-well inside a deep n-well on vdd, with the p-well tied to the follower's source. The follower therefore sees no body effect, and its gain is set only by gm against the output conductances, about 0.98. A PMOS switch in series with each follower's drain opens in power-down. Each follower is loaded by a sink of two mirror devices of 8/4 on a reference of 8/8 that takes half a unit of core current (ibias), so each sink device carries about one unit, and every device is a separate instance.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | vdd is also the deep n-well |
| inp, inn | input | filter node, 0.9 V common mode, high impedance |
| outp, outn | output | to the ADC sampling load, 1 pF per side |
| ibias | input | half a unit of core current flowing into the cell |
| run | input | high in operation, gates the ibias pass switch |
| run_b | input | high in power-down, opens the drain switches and closes the pulls |

## Devices

| Instance | Device | W/L (um) | Reason |
| --- | --- | --- | --- |
| xfollow_p, xfollow_n | nfet_01v8_lvt | 16 / 0.35 | gm 0.39 mS against gds 4.7 uS at tt |
| xsupply_p, xsupply_n | pfet_01v8 | 8 / 0.5 | low drop in operation; at L = 0.15 the switch leaked 147 nA per side at ff and 85 C |
| xpass | nfet_01v8_lvt | 4 / 0.35 | small drop at ss and low leakage when ibias floats high |
| xreference | nfet_01v8 | 8 / 8 | diode on half a unit, twice the sinks' length |
| xsink_p1..2, xsink_n1..2 | nfet_01v8 | 8 / 4 | two per side, about one unit each; long for low flicker noise |
| xclamp_bias | nfet_01v8 | 0.42 / 0.15 | holds the mirror gate at vss in power-down |
| xclamp_p, xclamp_n | nfet_01v8 | 1 / 0.15 | hold the outputs at vss in power-down |

The p-well to deep n-well junction of each follower (p-well of 20 x 6 um) is a 44 fF capacitor estimate from the kit's junction parameters. The kit's pw2dn diode model is not used, for the reason given in the notes on the filter core. The output and ibias nets carry wire-load estimates of 10 fF and 20 fF.

## Power-down

With run low and run_b high the drain switches open, the outputs and the mirror gate are pulled to vss, and the pass switch isolates the ibias pin. No path from vdd remains except junction and off-state leakage, and every body junction is at zero or reverse bias. The power-down current of the whole filter is measured by the powerdown testbench.

## Results

The figures below come from `signoff sim crossings/lpf3.toml buffer --corner tt,ss,ff,ss_hot,ff_cold,ff_1v62_hot --samples 0 --schematic -j 3 --out build/pw_buf`, which runs the testbench `benches/buffer.sp` with the bench `buffer` of `crossings/lpf3.toml`, whose post reads the raw file with `benches/post.py ac` and `benches/post.py thd`. `make buffer` runs the same bench at every corner and crossing; it was not run for these figures. The buffer is fed by the bias core and driven from a 0.9 V common mode through 1 kohm per side with 1 pF on each output. Gain and -3 dB frequency come from the AC run (differential in to differential out), THD from a 100 mVpp differential tone at 500 kHz over eight periods, and the sink margin is the lowest output voltage of that tone less the sink's saturation voltage.

| Corner | Gain (dB) | -3 dB (MHz) | Output common mode (V) | THD (dB) | Sink margin (V) |
| --- | --- | --- | --- | --- | --- |
| tt, 1.8 V, 27 C | -0.14 | 58 | 0.369 | -101.7 | 0.163 |
| ss, 1.62 V, -40 C | -0.14 | 46 | 0.317 | -104.4 | 0.174 |
| ff, 1.98 V, 85 C | -0.15 | 71 | 0.408 | -95.7 | 0.131 |
| ss, 1.62 V, 85 C | -0.16 | 52 | 0.372 | -95.3 | 0.130 |
| ff, 1.98 V, -40 C | -0.13 | 62 | 0.360 | -107.7 | 0.198 |
| ff, 1.62 V, 85 C | -0.16 | 72 | 0.404 | -95.1 | 0.127 |

The distortion is third order only, because the bench has no mismatch.

## Sink current

The sinks were cut from four units a side (80 uA from vdd at tt) to two (38.9 uA), because the buffer was the largest overhead in the supply current, and the reference from one unit to half a unit (the notes on the bias core, Supply power). Half the current costs three things, each measured:

- Bandwidth. The follower's gm falls from 0.72 to 0.39 mS at tt and its pole from 107 to 58 MHz (46 MHz at ss, table above). In the filter the -3 dB frequency moves by -0.08 % at ss_hot (3.0392 against 3.0415 MHz) and the 12 MHz rejection rises by 0.1 to 0.4 dB (`signoff sim signoff/lpf3.toml ac thd wakeup power powerdown noise bodybias function offset startup cmfb auxloop --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic -j 3 --out build/pw_all3`).
- Noise. With two 4/1 sinks a side the input-referred noise rose at every corner (271.1 against 268.2 uVrms at ss_hot), because the sinks' noise current (mostly flicker) now meets a follower of lower gm, and the lower buffer pole raises the input-referred noise near 4 MHz. Sinks of 8/4, eight times the unit's area at half its W/L, carry less flicker noise and, at a higher saturation voltage, less thermal noise for the same current; the noise is then below the former figures at every corner (267.8 uVrms at ss_hot, 208.2 at tt, same run).
- Sampling. A sampling capacitor precharged to vdd is pulled down by the sink current alone, so its settling takes longer: 210 ns for the differential and 317 ns for the common mode at ss, against 137 and 234 ns with four units (`signoff sim characterise/output.toml sampling --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic -j 3 --out build/pw_samp`). From vss the follower charges it, 20 to 35 ns at every corner.

| Corner | From vss (ns) | from vdd (ns) | Common mode from vss (ns) | from vdd (ns) |
| --- | --- | --- | --- | --- |
| tt | 25 | 148 | 32 | 223 |
| ss | 29 | 210 | 44 | 317 |
| ff | 23 | 112 | 26 | 160 |
| ss_hot | 35 | 147 | 40 | 216 |
| ff_cold | 21 | 154 | 28 | 247 |

The output common mode rises by about 35 mV (0.37 V at tt in the testbench above, 0.39 V in the filter at its operating point, design run not kept) because the followers run at half the current, which leaves the sinks 0.13 V or more of margin at every corner.

## Attempts

| Attempt | Change | Measurement | Cause | Fix |
| --- | --- | --- | --- | --- |
| 1 | two sinks a side of the former 4/1 unit, one-unit reference | noise 271.1 uVrms at ss_hot, 1.0 to 1.7 % above the former figure at every corner (`signoff sim signoff/lpf3.toml ac thd wakeup power powerdown noise bodybias function offset startup cmfb auxloop --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic -j 3 --out build/pw_all1`) | sink flicker noise over half the follower gm, and the lower buffer pole | 8/2 sinks on an 8/2 reference brought the buffer's own output noise back to its former 41 uVrms at ss_hot but left the filter 0.6 uVrms above its former figure (design run with `.noise` device shares, not kept); 8/4 sinks on an 8/4 reference, then an 8/8 reference on half a unit |

