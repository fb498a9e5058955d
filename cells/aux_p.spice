* body driver of a pmos cascode: the well moves against the fold node
.subckt aux_p vdd vss sense ref well vbn vbp release release_b
* The input drains sit one follower vgs under the well, and the tail one input vgs under
* the fold node, so the input device's drain voltage is the difference of the two vgs.
* Standard-threshold inputs, long, widen it over the lvt follower: 0.20 V at ss, where lvt
* inputs of 1/0.5 kept 0.10 V and the pmos loops 5.6 dB of DC gain
x1 d1 ref tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
x2 x sense tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 uA tail, a fifth of a tail unit
xt tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
* lvt mirror keeps d1 above the tail at 1.62 V
x3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x4 x d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower into the well; x cannot fall below the tail, one input vgs under the fold node,
* so the well stays within that vgs less this follower's own vgs (about 0.2 V) of forward bias
* its drain is release_b, so it cannot pull the well down before the release
xf release_b x well well sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* follower current about 2.4 uA at tt, which puts the well pole near 20 MHz
xi well vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98

* about 17 fF on x makes it the dominant pole and puts the loop's unity gain at 8 to 19 MHz,
* two to four times the cutoff. Without it the poles of x and of the well sit together near
* the crossover and the loop keeps only about 23 degrees of margin. A slower loop lags every
* integrator at the cutoff: 30 fF (unity 4.5 MHz at ss) gave 0.17 dB of passband peaking at
* ss and 130 fF 0.38 dB, against 0.10 dB here (schematic)
xcx x vdd sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* well held on vdd and follower off until the release; lvt so the hold works early in a supply ramp
xh well release vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhx x release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends aux_p
