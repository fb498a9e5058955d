# Model records

These records are too long for the sign-off run, so they use the Verilog-A model with the parameters that its node testbenches gave at each corner (node1 extracted, the other blocks as schematics). They were made by `signoff sim signoff/lpf3.toml model --corner tt,ss,ff,ss_hot,ff_cold --samples 0 -j 5 --out build/records` and `model/records.py`.

The step is 100 mV differential with a 1 ns edge. The pilot record is 200 us of a 20 mVpp 1 MHz tone on a differential ramp of 100 mV in 200 us, fitted from 20 us on. The ramp lag is the delay of the output's ramp behind the input's, and equals the low-frequency group delay when the model is linear.

| Record | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Group delay at 100 kHz (ns) | 89.0 | 109.1 | 72.4 | 112.1 | 69.6 |
| Group delay at 3 MHz (ns) | 125.2 | 150.8 | 94.5 | 144.2 | 89.1 |
| Step overshoot (%) | 9.35 | 10.22 | 9.11 | 9.33 | 9.47 |
| Step settling to 1% (us) | 0.412 | 0.506 | 0.335 | 0.520 | 0.321 |
| Pilot at 1 MHz, gain (dB) | 0.072 | 0.331 | -0.023 | 0.046 | 0.160 |
| Ramp gain | 1.0050 | 1.0308 | 0.9956 | 1.0005 | 1.0164 |
| Ramp lag (ns) | 89.0 | 109.1 | 72.4 | 112.0 | 69.6 |
