# Cutoff over mismatch, attempt 2

## Change

Five unit cores in place of four (M1 five pair units, M2 twenty), 40 resistor strips, and the cascode and ready copies of the core at half a unit. The means of the plan (a 16:1 core ratio, one long M1 and long resistor strips) were tried first and rejected, because they widen the cutoff spread over the corners beyond the window before any mismatch (the mismatch notes, Limits on the means).

## Result

| Corner | Sigma | Band, mean and 3 sigma (MHz) |
|---|---|---|
| ss_hot | 0.0533 MHz (1.75%) | 2.886 to 3.206 |
| ff_cold | 0.131 MHz (2.65%) | 4.544 to 5.330 |

Schematic, 30 fixed-seed samples at ss_hot and ff_cold. The band still leaves the window at both corners.

## Run

`signoff sim signoff/lpf3.toml ac --corner ss_hot,ff_cold --samples 30 -j 3 --out build/bias`
