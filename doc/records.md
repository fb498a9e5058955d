# Model records

These records are too long for the sign-off run, so they use the Verilog-A model with the parameters that its node testbenches gave at each corner (node1 extracted, the other blocks as schematics). They were made by `signoff sim signoff/lpf3.toml model --corner tt,ss,ff,ss_hot,ff_cold --samples 0 -j 5 --out build/records` and `model/records.py`.

The step is 100 mV differential with a 1 ns edge. The pilot record is 200 us of a 20 mVpp 1 MHz tone on a differential ramp of 100 mV in 200 us, fitted from 20 us on. The ramp lag is the delay of the output's ramp behind the input's, and equals the low-frequency group delay when the model is linear.

| Record | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Group delay at 100 kHz (ns) | 86.5 | 106.0 | 70.3 | 108.9 | 67.6 |
| Group delay at 3 MHz (ns) | 118.0 | 142.8 | 89.7 | 137.1 | 84.8 |
| Step overshoot (%) | 8.37 | 9.15 | 8.18 | 8.33 | 8.51 |
| Step settling to 1% (us) | 0.398 | 0.490 | 0.324 | 0.503 | 0.310 |
| Pilot at 1 MHz, gain (dB) | 0.058 | 0.302 | -0.029 | 0.021 | 0.154 |
| Ramp gain | 1.0066 | 1.0325 | 0.9969 | 1.0027 | 1.0175 |
| Ramp lag (ns) | 86.4 | 105.9 | 70.3 | 108.8 | 67.6 |
