# Model records

These records are too long for the sign-off run, so they use the Verilog-A model with the parameters that its node testbenches gave at each corner (node1 extracted, the other blocks as schematics). They were made by `signoff sim signoff/lpf3.toml model --corner tt,ss,ff,ss_hot,ff_cold --samples 0 -j 5 --out build/records` and `model/records.py`.

The step is 100 mV differential with a 1 ns edge. The pilot record is 200 us of a 20 mVpp 1 MHz tone on a differential ramp of 100 mV in 200 us, fitted from 20 us on. The ramp lag is the delay of the output's ramp behind the input's, and equals the low-frequency group delay when the model is linear.

| Record | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Group delay at 100 kHz (ns) | 89.7 | 110.0 | 72.9 | 113.0 | 70.1 |
| Group delay at 3 MHz (ns) | 127.7 | 155.6 | 95.8 | 146.9 | 90.4 |
| Step overshoot (%) | 9.72 | 10.85 | 9.35 | 9.71 | 9.86 |
| Step settling to 1% (us) | 0.416 | 0.511 | 0.338 | 0.526 | 0.324 |
| Pilot at 1 MHz, gain (dB) | 0.127 | 0.491 | -0.003 | 0.128 | 0.199 |
| Ramp gain | 1.0105 | 1.0481 | 0.9975 | 1.0084 | 1.0204 |
| Ramp lag (ns) | 89.7 | 110.0 | 72.9 | 112.9 | 70.1 |
