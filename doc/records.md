# Model records

These records are too long for the sign-off run, so they use the Verilog-A model with the parameters that its node testbenches gave at each corner (node1 extracted, the other blocks as schematics). They were made by `signoff sim signoff/lpf3.toml model --corner tt,ss,ff,ss_hot,ff_cold --samples 0 -j 5 --out build/records` and `model/records.py`.

The step is 100 mV differential with a 1 ns edge. The pilot record is 200 us of a 20 mVpp 1 MHz tone on a differential ramp of 100 mV in 200 us, fitted from 20 us on. The ramp lag is the delay of the output's ramp behind the input's, and equals the low-frequency group delay when the model is linear.

| Record | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Group delay at 100 kHz (ns) | 89.5 | 110.9 | 72.7 | 112.8 | 69.9 |
| Group delay at 3 MHz (ns) | 126.3 | 152.2 | 95.1 | 145.6 | 89.8 |
| Step overshoot (%) | 9.42 | 10.34 | 9.10 | 9.53 | 9.35 |
| Step settling to 1% (us) | 0.415 | 0.515 | 0.337 | 0.525 | 0.322 |
| Pilot at 1 MHz, gain (dB) | 0.072 | 0.390 | -0.031 | 0.096 | 0.102 |
| Ramp gain | 1.0048 | 1.0375 | 0.9948 | 1.0055 | 1.0098 |
| Ramp lag (ns) | 89.5 | 110.9 | 72.7 | 112.7 | 69.9 |
