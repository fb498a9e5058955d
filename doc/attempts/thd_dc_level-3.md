# Tone on a DC level, attempt 3: tail current

## Change

The tail current per unit of transconductance was raised. The pairs now run 1.25 tail units a side (10/1 tails and fold sources, 10.2/1 in pair_in) with a 5.5 um strip, which holds the transconductance within 2% at every corner. 1.5 tail units (12/1, a 7 um strip) were tried in the whole filter as well.

## Result

| Pairs | Filter at ss | Supply power at tt | Noise at ss_hot | ff_cold over ss_hot cutoff |
|---|---|---|---|---|
| 1.25 tail units (kept) | -33.5 dB | 1.229 mW | not recorded in that run | not recorded in that run |
| 1.5 tail units | -38.4 dB | 1.297 mW | 256 uVrms | 1.654 |

With 1.25 units the filter reads -33.5 dB at ss, -41.8 dB at ff_cold, -45.6 dB at tt, -47.1 dB at ss_hot and -54.8 dB at ff, against the row's -40 dB. The supply power row (1.2 mW at tt) was met again only after the power cut of the bias lines and sinks.

## Why the row is out of reach

For class A pairs on a constant-gm bias, the signal current over the tail current grows as mobility times the bias resistor and is largest at ss and -40 C. Reaching -40 dB at ss needs about 1.6 tail units, which exceeds the supply power row, the noise row and the cutoff window together.

## Run

`signoff sim signoff/lpf3.toml thd_level ac noise power --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic`
