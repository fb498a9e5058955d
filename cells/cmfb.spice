* differential-difference amplifier setting the node common mode through the sinks
.subckt cmfb vdd vss outp outn vcm vsink vbn run_b
xa1 sum outp taila vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2 ref vcm taila vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1 sum outn tailb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 ref vcm tailb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails, a sixth of a tail unit each
xta taila vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.33 l=1 ad=0.39 as=0.39 pd=3.24 ps=3.24
xtb tailb vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.33 l=1 ad=0.39 as=0.39 pd=3.24 ps=3.24

* loads
xls sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlr ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sensed current into the sink diode, sinks at 6 x this (same l as the sinks)
xm vsink sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=2 ad=0.19 as=0.19 pd=2.02 ps=2.02

xpd vsink run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmfb
