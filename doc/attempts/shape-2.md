# Butterworth shape, attempt 2: 470 ohm in series with each ladder unit

## Change

The series strip was shortened to 7 um (about 470 ohm at tt) and the unit set to 38.29 um to keep the cutoff centred, so that part of the excess Q stays to carry the 12 MHz rejection over mismatch.

## Result

| Corner | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Peaking (dB) | 0 | 0.006 | 0 | 0 | 0 |
| Group delay peak above the ideal (%) | +0.88 | +5.76 | -0.17 | -0.12 | +2.89 |

The group delay at ss left the 5% goal, and the rejection over mismatch still missed: 21.86 dB at ff_cold (mean 23.60 dB, sigma 0.58 dB over 30 fixed seeds) against 22 dB.

## Run

`signoff sim characterise/output.toml shape --corner tt,ss,ff,ss_hot,ff_cold --samples 0` and `signoff sim signoff/lpf3.toml ac --corner ff_cold --samples 30`, node1 extracted.
