# Butterworth shape, attempt 1: 600 ohm in series with each ladder unit

## Change

Each ladder MIM unit got its own res_high_po_5p73 strip of 9.3 um (about 600 ohm at tt) between the node and its top plate, and the unit shrank from 39.375 to 38.09 um to bring the cutoff back to the centre of the window. The zero leads by about 2.4 degrees at the cutoff, which is the lag that the fold-stage poles and the buffers add to each integrator. The strip is the bias core's resistor kind, so the lead follows the cutoff over the corners.

## Result

| Corner | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Peaking (dB), before | 0.059 | 0.124 | 0.043 | 0.056 | 0.069 |
| Peaking (dB) | 0 | 0 | 0 | 0 | 0 |
| Group delay peak above the ideal (%), before | 11.0 | 16.5 | 9.4 | 10.3 | 12.5 |
| Group delay peak above the ideal (%) | -1.73 | +2.97 | -2.65 | -2.81 | +0.35 |
| 12 MHz rejection (dB), before | 31.18 | 37.78 | 25.24 | 37.88 | 24.19 |
| 12 MHz rejection (dB) | 30.07 | 36.50 | 24.23 | 36.61 | 23.17 |

Both shape goals were met at all five corners, but the specification's rejection_mismatch row failed: 21.73 dB at ff_cold, as the mean less 3 sigma of 30 fixed seeds, against at least 22 dB. The excess Q had made the response fall faster than the ideal's above the cutoff, and that margin carried the row. With it gone, ff_cold's nominal 23.2 dB sits within 0.2 dB of an ideal Butterworth at the same cutoff, and the cutoff's 2.0% sigma over mismatch costs about 1.5 dB at 3 sigma.

## Run

`signoff sim characterise/output.toml shape --corner tt,ss,ff,ss_hot,ff_cold --samples 0` for the shape and `signoff run signoff/lpf3.toml` for the rows, both with node1 extracted.
