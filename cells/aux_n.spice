* body driver of an nmos cascode in deep n-well: the p-well moves against the sink drain
* Two stages with Miller compensation. The sink drain sits only 0.3 to 0.5 V over vss, and a
* single stage, whose output also sets the follower's gate, left its input device as little as
* 0.27 V of drain voltage and a gain of 5 to 10.
.subckt aux_n vdd vss sense ref well vbn vbp release release_b
* first stage; sense drives the diode side, so that the inverting second stage makes the
* whole amplifier invert; its output d2 rests one mirror vgs over vss, 0.55 to 0.65 V under the tail
x1 d1 sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x2 d2 ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 uA tail at tt
xt tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
x3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x4 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, 0.64 uA at tt; x5 is the mirror's size, so d2 rests near d1
x5 y d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x6 y vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 40 fF of Miller capacitance puts the loop's unity gain at 0.3 to 6 MHz over the corners,
* below the pole of the p-well behind the follower; bottom plate on the stage output
xcc d2 y sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* y cannot rise more than this device's vgs over the sink drain: above that it takes x6's
* current, so the p-well stays within that vgs less the follower's own vgs of forward bias;
* narrow and long, so it leaks little where y rests 0.4 to 0.5 V over the sink drain (ff, ff_cold)
xc y sense vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower into the p-well
* its drain is release, so it cannot lift the p-well before the release, even while the
* supply ramps and the hold gates are still undefined
xf release y well well sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 uA follower current, a tenth of a tail unit
xi well vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18

* p-well held on vss and follower off until the release; lvt so the hold works early in a supply ramp
xh well release_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhy y release_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends aux_n
