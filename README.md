# lpf3

lpf3 is a fully differential third-order Butterworth Gm-C low-pass filter with a 4 MHz cutoff, built as a hard IP block in SKY130 at 1.8 V. It sits in the monitor channel of an optical-link transceiver and cleans the photodiode monitor signal and the pilot tone ahead of the housekeeping ADC. The filter is a doubly terminated C1, L2, C3 ladder whose inductor is a gyrator. Each of the three capacitor nodes has one transconductor whose input pairs share a single folded-cascode output stage, so the pairs add their currents but not their output conductance. The cascodes of that stage are regulated through their bodies by auxiliary amplifiers. A constant-gm bias on res_high_po sets every transconductance, so the cutoff follows 1/(RC) of on-chip parts.

```
            +------------------ V2 (-G) ------------------+
            v                                              |
 inp ---> node1 ---- V1 ----> node2 ---- V2 ----> node3 ---+--- V3 ---> buffer ---> outp
 inn      Gi, -G V1, -G V2    +G V1, -G V3        +G V2, -G V3            (1 pF per side)   outn
          C1 = 2 x 1.94 pF    C2 = 4 x 1.94 pF    C3 = 2 x 1.94 pF
            ^                                       |
            +---------------- V3 (-G) --------------+  (to node2)

 en, pd ---> control ---> bias_core ---> bias_cascode ---> every node and the buffer
```

## Results at the typical corner

Figures are from the schematic (every block as transistors, estimated wire loads), at tt, 1.8 V, 27 C. Each was printed by `signoff sim signoff/lpf3.toml BENCH --corner tt` on the cells as committed. Only `SIGNOFF PASS` from `signoff run` is a sign-off; these are design runs.

| Row | Limit | tt | Bench |
|---|---|---|---|
| -3 dB frequency | 3.0 to 5.0 MHz | 3.79 MHz | ac |
| DC gain | -1 to 1 dB | -0.05 dB | ac |
| Rejection at 12 MHz | at least 22 dB | 30.4 dB | ac |
| THD, 100 mVpp at 500 kHz | at most -40 dB | -53.9 dB | thd |
| Wake-up | at most 3 us (stretch 1 us) | 0.90 us | wakeup |
| Supply power | at most 1.2 mW | 0.96 mW | power |
| Power-down current | at most 2 uA at ff | 0.001 uA (0.10 uA at ff) | powerdown |
| Largest forward body bias | at most 300 mV | 86 mV | bodybias |
| Input-referred noise, 1 kHz to 4 MHz | at most 250 uVrms (stretch) | 176 uVrms | noise |
| Bias core start-up | at most 3 us | 0.09 us | startup |
| 1 MHz gain after wake-up | -1 to 1 dB | -0.06 dB | function |
| 12 MHz below 1 MHz, same run | at least 22 dB | 30.5 dB | function |
| Output offset, 30 fixed-seed samples | reported | 3 sigma 28 mV | offset |

At ss (1.62 V, -40 C, res and cap high) the same runs gave 3.02 MHz, 36.4 dB rejection, -43.9 dB THD and a 1.87 us wake-up, and at ff (1.98 V, 85 C, res and cap low) 4.73 MHz, 24.6 dB and -62.7 dB. The ss cutoff sits 0.7% above its limit.

## Set-up and use

The project needs the tools of the machine image: ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11 and `signoff`, the project's sign-off command. Only the last line of `signoff run`, `SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make tt` | installs the Python package and prints every bench's figures at tt |
| `make test` | installs the Python package and runs the measurement tests |
| `make signoff` | runs the whole sign-off (all corners, mismatch and planted faults) |
| `make core` | runs the bias-core design testbench at the corners, crossings and supply ends |
| `make buffer` | runs the buffer design testbench at the corners and crossings |

`.ci/run` runs `make test` and then `signoff run` on every configuration in `signoff/`.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode 0.9 V, 100 mVpp differential nominal |
| outp, outn | output | buffered output into 1 pF per side, common mode about 0.35 V |
| en | input | 1.8 V CMOS, high enables the filter |
| pd | input | 1.8 V CMOS, high powers the block down and overrides en |

The filter runs when en is high and pd is low. In power-down every current-source gate is clamped off, the follower drains are opened and the node and output nets are pulled to vss. The bias lines stay clamped until the core reports ready, and the cascode wells stay at their rails until a release timer has run 0.4 to 0.75 us after that.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a file |
| `benches/` | ngspice testbenches, one figure group each, and `post.py`, which hands their raw files to the measurements |
| `python/lpf3/` | raw-file reader and measurements |
| `tests/` | pytest tests of the measurements; `tests/cases/` holds the decks and inputs they use, `tests/faults/` the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and the notes on each design failure |

The raw-file reader is the package's own. spicelib 1.6.4 reads ngspice's binary files correctly, but it returns nothing for an empty file or a cut header and crashes on truncated data, so it could not give the clear errors the measurements need.
