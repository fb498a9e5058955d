* body driver of an nmos cascode in deep n-well: the p-well moves against the sink drain
.subckt aux_n vdd vss sense ref well vbn vbp release release_b
x1 d1 ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
x2 y sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 uA tail, a fifth of a source unit
xt tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
x3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x4 y d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower into the p-well; y cannot rise above the tail, one input vgs over the sink drain,
* so the p-well stays within that vgs less this follower's own vgs (about 0.2 V) of forward bias
* its drain is release, so it cannot lift the p-well before the release, even while the
* supply ramps and the hold gates are still undefined
xf release y well well sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 uA follower current, a tenth of a tail unit
xi well vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18

* p-well held on vss and follower off until the release; lvt so the hold works early in a supply ramp
xh well release_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhy y release_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends aux_n
