# Tone on a DC level, attempt 2: deeper degeneration

## Change

The pair was made eight times as wide (16/1, nearer weak inversion) with a 12 um degeneration strip, long enough to hold its transconductance at the same tail current.

## Result

| Variant | Gm at ss | Second harmonic at ss | at ff_cold | at tt |
|---|---|---|---|---|
| unit pair, 8/1 tails, 3.55 um strip | 68.3 uS | -27.3 dB | -29.9 dB | -35.6 dB |
| pair 16/1, 12 um strip | 68.8 uS | -28.9 dB | -31.1 dB | -36.2 dB |

Only 1.6 dB is gained at ss. At ss and -40 C the signal takes 82% of a class A pair's tail current, and no degeneration extends the pair beyond its tail.

## Run

`signoff sim crossings/lpf3.toml pair_transfer --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic`
