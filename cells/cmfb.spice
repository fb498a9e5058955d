* differential-difference amplifier setting the node common mode through the sinks
.subckt cmfb vdd vss outp outn vcm vsink vbn run_b
xa1 sum outp taila vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2 ref vcm taila vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1 sum outn tailb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 ref vcm tailb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails, a sixth of a tail unit each, long for matching
xta taila vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=2 ad=0.84 as=0.84 pd=6.48 ps=6.48
xtb tailb vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=2 ad=0.84 as=0.84 pd=6.48 ps=6.48

* Loads and mirror are repeated units of lvt pfet. The standard pfet, whose threshold matches
* better, took 1.19 V of vsg with ss devices, resistors low, 1.62 V and 85 C, which left the
* input devices 35 to 75 mV of drain voltage at vcm (1.10 V there), and node 1's loop fell out of
* range. The sink diode is one unit of the sinks, so the ratio holds at every corner, and
* the tails are sized so that the sinks carry one source unit at a share of 0.5.
xls1 sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xls2 sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlr1 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlr2 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 vsink sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 vsink sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink diode, one unit of the sinks
xd vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpd vsink run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmfb
