* body driver of a pmos cascode: the well moves against the fold node
.subckt aux_p vdd vss sense ref well vbn vbp release release_b
x1 d1 ref tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
x2 x sense tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 uA tail, a fifth of a tail unit
xt tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
* lvt mirror keeps the input drains above the tail at 1.62 V
x3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x4 x d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower into the well; x cannot fall below the tail, one input vgs under the fold node,
* so the well stays within that vgs less this follower's own vgs (about 0.2 V) of forward bias
* its drain is release_b, so it cannot pull the well down before the release
xf release_b x well well sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 uA follower current, a tenth of a source unit
xi well vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18

* well held on vdd and follower off until the release; lvt so the hold works early in a supply ramp
xh well release vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhx x release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends aux_p
