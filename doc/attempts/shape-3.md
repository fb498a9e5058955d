# Butterworth shape, attempt 3: 355 ohm in series with each ladder unit

## Change

A 5 um strip (about 355 ohm at tt) with a 38.54 um unit.

## Result

| Corner | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Peaking (dB) | 0 | 0.024 | 0 | 0 | 0.002 |
| Group delay peak above the ideal (%) | +3.19 | +8.22 | +2.01 | +2.27 | +5.09 |

The rejection over mismatch comes back to 22.07 dB at ff_cold (mean 23.82 dB, sigma 0.58 dB), and both shape goals miss at ss and the group delay also at ff_cold.

## Why the goal is out of reach

At ff_cold the cutoff sits at 4.96 MHz, where an ideal third-order Butterworth rejects 12 MHz by 23.0 dB. Over mismatch the cutoff's sigma is 2.0% (the f3db_mismatch row, itself out of reach), so its 3 sigma end lies near 5.26 MHz, where the ideal gives 21.5 dB. The rejection_mismatch row therefore needs a response about 0.5 dB steeper than the ideal at ff_cold, which only the excess Q gives, and the same excess Q shows as group delay above the ideal. The group delay goal within 5% and the row meet near this resistor at ff_cold and nowhere else. ss then keeps the most lag, because node 1's extracted fold pole is lowest there (50 MHz, 16 times the cutoff), and a lead that follows the cutoff cannot give ss more than ff_cold. The design keeps a 4 um strip (about 300 ohm), with 22.3 dB of rejection over mismatch at ff_cold, peaking of at most 0.035 dB and a group delay peak at most 9.4% above the ideal.

## Run

`signoff sim characterise/output.toml shape --corner tt,ss,ff,ss_hot,ff_cold --samples 0` and `signoff sim signoff/lpf3.toml ac --corner ff_cold --samples 30`, node1 extracted.
