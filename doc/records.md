# Model records

These records are too long for the sign-off run, so they use the Verilog-A model with the parameters that its node testbenches gave at each corner (node1 extracted, the other blocks as schematics). They were made by `signoff sim signoff/lpf3.toml model --corner tt,ss,ff,ss_hot,ff_cold --samples 0 -j 5 --out build/records` and `model/records.py`.

The step is 100 mV differential with a 1 ns edge. The pilot record is 200 us of a 20 mVpp 1 MHz tone on a differential ramp of 100 mV in 200 us, fitted from 20 us on. The ramp lag is the delay of the output's ramp behind the input's, and equals the low-frequency group delay when the model is linear.

| Record | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Group delay at 100 kHz (ns) | 86.4 | 105.9 | 70.3 | 108.8 | 67.6 |
| Group delay at 3 MHz (ns) | 118.1 | 143.3 | 89.7 | 137.4 | 84.8 |
| Step overshoot (%) | 8.41 | 9.22 | 8.22 | 8.38 | 8.55 |
| Step settling to 1% (us) | 0.399 | 0.491 | 0.324 | 0.503 | 0.310 |
| Pilot at 1 MHz, gain (dB) | 0.049 | 0.093 | 0.173 | 0.133 | -0.002 |
| Ramp gain | 1.0055 | 1.0076 | 1.0203 | 1.0156 | 0.9994 |
| Ramp lag (ns) | 86.4 | 105.9 | 70.3 | 108.7 | 67.6 |
