# Model records

These records are too long for the sign-off run, so they use the Verilog-A model with the parameters that its node testbenches gave at each corner (node1 extracted, the other blocks as schematics). They were made by `signoff sim signoff/lpf3.toml model --corner tt,ss,ff,ss_hot,ff_cold --samples 0 -j 5 --out build/records` and `model/records.py`.

The step is 100 mV differential with a 1 ns edge. The pilot record is 200 us of a 20 mVpp 1 MHz tone on a differential ramp of 100 mV in 200 us, fitted from 20 us on. The ramp lag is the delay of the output's ramp behind the input's, and equals the low-frequency group delay when the model is linear.

| Record | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Group delay at 100 kHz (ns) | 88.0 | 110.5 | 70.8 | 110.5 | 69.1 |
| Group delay at 3 MHz (ns) | 124.3 | 145.5 | 92.5 | 143.6 | 89.2 |
| Step overshoot (%) | 9.35 | 9.68 | 9.13 | 9.45 | 9.27 |
| Step settling to 1% (us) | 0.412 | 0.519 | 0.332 | 0.519 | 0.323 |
| Pilot at 1 MHz, gain (dB) | 0.017 | 0.209 | -0.094 | 0.018 | 0.078 |
| Ramp gain | 0.9987 | 1.0182 | 0.9875 | 0.9968 | 1.0069 |
| Ramp lag (ns) | 88.0 | 110.5 | 70.8 | 110.4 | 69.1 |
