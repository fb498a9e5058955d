# Output buffer

The buffer copies the last capacitor node of the filter (v3p, v3n) to the housekeeping ADC. Each side is an NMOS source follower (nfet_01v8_lvt) that sits in its own p-well inside a deep n-well on vdd, with the p-well tied to the follower's source. The follower therefore sees no body effect, and its gain is set only by gm against the output conductances, about 0.98. A PMOS switch in series with each follower's drain opens in power-down. Each follower is loaded by a sink of four mirror units fed from ibias, and the output sits at 0.334 V at tt (small_tt.cir). The sinks are long devices with a low saturation voltage, so they stay saturated at ss and -40 C with the input signal on top.

The bias reference is one unit (nfet_01v8, w=4 l=1), diode connected, and takes the ibias current (10 uA at tt) through a pass switch on run. Each side mirrors four units, about 40 uA. Every unit is a separate instance.

## Ports

| port | direction | function |
| --- | --- | --- |
| vdd | supply | 1.8 V, also the deep n-well |
| vss | supply | ground, substrate |
| inp, inn | input | filter node, 0.9 V common mode, high impedance |
| outp, outn | output | to the ADC sampling load (1 pF per side) |
| ibias | input | one unit of bias current flowing into the cell |
| run | input | high in operation, gates the ibias pass switch |
| run_b | input | high in power-down, opens the drain switches and closes the pulls |

## Devices

| instance | device | w/l (um) | reason |
| --- | --- | --- | --- |
| xfollow_p, xfollow_n | nfet_01v8_lvt | 16 / 0.35 | gm 0.69 mS against gds 8.1 uS at tt (small_tt.cir) |
| xsupply_p, xsupply_n | pfet_01v8 | 8 / 0.5 | low drop in operation, low leakage in power-down |
| xpass | nfet_01v8_lvt | 4 / 0.35 | small drop at ss, low leakage with ibias floating high |
| xreference | nfet_01v8 | 4 / 1 | one unit |
| xsink_p1..4, xsink_n1..4 | nfet_01v8 | 4 / 1 | four units per side |
| xclamp_bias | nfet_01v8 | 0.42 / 0.15 | holds the mirror gate at vss |
| xclamp_p, xclamp_n | nfet_01v8 | 1 / 0.15 | hold the outputs at vss |
| xwell_p, xwell_n | pw2dn | 120 um2, 52 um | p-well of 20 x 6 um |
| xdeep_p, xdeep_n | ps2dn | 312 um2, 76 um | deep n-well of 26 x 12 um |

The output and ibias nets carry wire-load estimates of 10 fF and 20 fF.

## Power-down

With run low and run_b high the drain switches open, the outputs and the mirror gate are pulled to vss, and the pass switch isolates the ibias pin, which may float or be pulled low by its source. No path from vdd remains except junction and off-state leakage. The follower's p-well is then at vss, and every body junction is at zero or reverse bias.

On wake-up the followers first pull the outputs up to between 0.5 and 0.7 V, because the sinks carry no current until ibias arrives. Once ibias is present it charges the mirror gate (nine unit gates) in a few tens of ns, and the outputs settle.

The release disturbs the input node. With the input emulated as 4 pF fed through 1 Mohm and held at 0.9 V through power-down, the node moved by 7 mV peak and by 4.6 mV 1 us after run rose (kick_tt.cir, tt). The follower conducts in power-down in that run, with its source at vss, and its gate charge changes when the source rises to the operating point. In the filter the last stage restores this node.

## Testbench

The decks are plain ngspice 45 runs. Each side is driven from a 0.9 V common mode through 1 kohm, each output has 1 pF to vss, and an ideal source feeds ibias with 10 uA at tt, 8 uA at ss and 13 uA at ff. The small-signal decks (small_CORNER.cir) give the operating point, the AC gain at 1 kHz, the -3 dB frequency and a 500 kHz tone of 100 mVpp differential, whose distortion is taken from an FFT over eight periods. The wake-up decks (wake_CORNER_ramp.cir and wake_CORNER_step.cir) start in power-down with the inputs at 0 V, measure the supply current over 2 to 4 us, then set the inputs to 0.9 V with 100 mV differential, raise run at 6 us and drop it again at 10 us. Ibias either ramps to full scale over 0.3 us from the run edge (ramp) or steps to full scale 0.3 us after it (step). The wake time is measured from the run edge until both outputs stay within 1% of their final values. The differential output reaches 1% with the common mode within 10 mV slightly earlier, after 0.244 to 0.259 us with the ramp and 0.309 to 0.321 us with the step (wake_CORNER_ramprs0.cir, wake_CORNER_steprs0.cir, all six corners).

Transient figures come from copies of these decks (suffix rs0) in which the pw2dn series resistance is set to zero, for the reason given under Simulator hazard. AC and operating-point figures come from the decks with the kit models.

## Results

| corner | gain | -3 dB (MHz) | output cm (V) | THD (dB) | wake, ramp (us) | wake, step (us) | power-down (nA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.8 V, 27 C | 0.9792 | 104 | 0.334 | -98.6 | 0.288 | 0.317 | 0.013 |
| ss, 1.62 V, -40 C | 0.9787 | 97 | 0.280 | -96.3 | 0.289 | 0.320 | 0.008 |
| ff, 1.98 V, 85 C | 0.9785 | 117 | 0.373 | -98.1 | 0.288 | 0.313 | 0.195 |
| ss, 1.62 V, 85 C | 0.9783 | 75 | 0.346 | -98.6 | 0.290 | 0.323 | 0.187 |
| ff, 1.98 V, -40 C | 0.9794 | 150 | 0.313 | -97.8 | 0.286 | 0.311 | 0.010 |
| ff, 1.62 V, 85 C | 0.9772 | 116 | 0.369 | -97.5 | 0.288 | 0.314 | 0.187 |

Gain and bandwidth are from small_CORNER.cir with the kit models, THD from small_CORNER_rs0.cir, wake times from wake_CORNER_ramprs0.cir and wake_CORNER_steprs0.cir, and the power-down current from wake_CORNER_ramp.cir (the kit and rs0 decks agree to four digits there). The gain spread over tt, ss and ff is 0.0007. The response shows no peaking at any corner. The distortion is third order only, because the bench has no mismatch.

At ss, 1.62 V and -40 C the sink drain falls to 0.255 V at the negative signal peak, against a saturation voltage of 0.097 V, a margin of 0.158 V (small_ss_rs0.cir). The margin is at least 0.158 V at every corner.

The supply current in operation is 86.3 uA at tt, including the 10 uA of ibias (small_tt.cir). The ibias pin sits 8 mV above the mirror gate at tt and 14 mV above it at ss, at 0.765 V (small_ss.cir). The input capacitance is 4.6 fF per side at tt (cin_tt.cir).

After power-down entry with the inputs still at 0.9 V, the supply current at ff, 1.98 V and 85 C is again 0.195 nA (wake_ff_ramp.cir, 3 to 4 us after run falls). The outputs dip to -1 mV at most as run_b falls, through the gate overlap of the output pulls (wake_ss_ramprs0.cir).

## Simulator hazard

In the kit's continuous models the pw2dn and ps2dn diodes carry rs = 900e-12, scaled by the area given in um2. This leaves a series resistance of a few pohm and a conductance near 1e11 S. Rounding in the matrix solution then turns into an error current of the order of 1 uA at the anode whenever it is away from 0 V. A lone pw2dn of 120 um2 fed from 0.33 V through 1 kohm settled at 0.3277 V in the operating point and at 0.3218 V in a transient (well_diode_tt.cir, tt), and the error grows with the area. The kit's own ngspice library gives rs = 900 for the same diode, which is the intended 7.5 ohm at this area.

For this cell the p-well is the output, so the transient outputs with the kit models wander by as much as 21 mV peak to peak at rest (wake_ss85_ramp.cir), the 1% settling cannot be resolved, and the 500 kHz tone shows a false second harmonic (THD -59.0 dB in small_fflow.cir against -97.5 dB in small_fflow_rs0.cir). Operating points move by less than 0.2 mV, and the AC results agree within 0.1% in gain and 0.3% in bandwidth. The ps2dn anode is on vss, so it shows no error. The power-down current is also clean because every anode is then near 0 V.

## Design failures met

| failure | cause | fix |
| --- | --- | --- |
| 293 nA from vdd at ff, 1.98 V and 85 C after power-down entry with the inputs at 0.9 V | the drain switch at l=0.15 leaks 147 nA per side once the follower conducts below it (pswitch_ff.cir, ff) | drain switch at w=8 l=0.5, 0.195 nA in the same run (wake_ff_ramp.cir) |
| 5.4 nA into the ibias pin at ff when the pin floats to vdd (pass_ff_w2_l0.15.cir) | pass switch at l=0.15 | pass switch at w=4 l=0.35, 0.18 nA (pass_ff_w4_l0.35.cir), drop at ss cut from 40 mV to 14 mV (pass_ss_w2_l0.15.cir, pass_ss_w4_l0.35.cir) |
| settling and distortion figures dominated by noise | pw2dn series resistance, see Simulator hazard | transient figures taken with the resistance at zero in a scratch copy of the model |

## Open items

Offset, mismatch and noise were not simulated. The well areas are estimates until the layout is drawn.
