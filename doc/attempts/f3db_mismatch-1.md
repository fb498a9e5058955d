# Cutoff over mismatch, attempt 1

## Change

The bias core was built from four unit cores in parallel in place of one, so that M1 is four pair units and M2 sixteen, with 32 resistor strips of 3.55 um, the core mirror in 16/4 pfet units and a tail-line diode of four 8/1 units. Each unit has its own mismatch draw, so the group sigma falls as the square root of the unit count. The first circuit read a cutoff sigma of 3.4% at ss_hot and 5.0% at ff_cold.

## Result

| Corner | Sigma | Band, mean and 3 sigma (MHz) |
|---|---|---|
| ss_hot | 0.0653 MHz (2.14%) | 2.854 to 3.246 |
| ff_cold | 0.149 MHz (3.00%) | 4.525 to 5.419 |

Schematic, 30 fixed-seed samples at ss_hot and ff_cold. The band leaves the specification's 3.0 to 5.0 MHz at both corners.

## Run

`signoff sim signoff/lpf3.toml ac --corner ss_hot,ff_cold --samples 30 -j 3 --out build/bias`
