# Tone on a DC level, attempt 1: common-mode headroom

## Change

The pair_transfer testbench ramps one unit pair at the running bias about the node common mode and computes the harmonics of the 100 mVpp tone on the 100 mV level from its transfer curve. A single unit pair gives nearly the whole filter's figure at ss. Two variants tested whether the tails' headroom limits the linear range (the tails sit at 0.154 V at ss): the input common mode 0.1 V higher, and tails of twice the width on their own line, at half the saturation voltage.

## Result

| Variant | Gm at ss | Second harmonic at ss | at ff_cold | at tt |
|---|---|---|---|---|
| unit pair, 8/1 tails, 3.55 um strip | 68.3 uS | -27.3 dB | -29.9 dB | -35.6 dB |
| input common mode 0.1 V higher | 69.9 uS | -27.4 dB | -30.1 dB | -35.7 dB |
| tails of twice the width | 67.9 uS | -27.1 dB | -29.8 dB | -35.5 dB |

Headroom does not move the harmonic. Against the row's -40 dB the pair misses by about 13 dB at ss.

## Run

`signoff sim crossings/lpf3.toml pair_transfer --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic`
