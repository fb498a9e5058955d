* node-1 input pair, 2.04 units: 6 dB ladder loss and a follower gain of 0.98
.subckt pair_in vdd vss inp inn foldp foldn vbp vbn
xa1 foldn inp taila vss sky130_fd_pr__nfet_01v8_lvt w=4.08 l=1 ad=1.18 as=1.18 pd=8.74 ps=8.74
xa2 foldn inp taila vss sky130_fd_pr__nfet_01v8_lvt w=4.08 l=1 ad=1.18 as=1.18 pd=8.74 ps=8.74
xb1 foldp inn tailb vss sky130_fd_pr__nfet_01v8_lvt w=4.08 l=1 ad=1.18 as=1.18 pd=8.74 ps=8.74
xb2 foldp inn tailb vss sky130_fd_pr__nfet_01v8_lvt w=4.08 l=1 ad=1.18 as=1.18 pd=8.74 ps=8.74

* The inputs sit at the input's 0.9 V common mode, under the nodes' vcm (up to 1.10 V with ss
* devices, resistors low, 1.62 V and 85 C). At twice the unit's width per current they take
* about 0.1 V less vgs there, so the tails stay out of triode: at the unit's density the tails
* sat at 0.12 V against 0.14 V of vdsat, lost a sixth of their current, and the fold sources'
* surplus drove node 1's common mode 0.21 V over vcm.
* One degeneration strip, about twice the unit pair's resistance per unit of current, brings the
* wider pair's gm back to 2.04 units; l=4.6 sets the DC gain to 0 dB at tt, heads included.
xrd1 taila tailb vss sky130_fd_pr__res_high_po_0p35 l=4.6

* tails, 2.04 x 1.25 tail units a side
xta1 taila vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.2 l=1 ad=2.96 as=2.96 pd=20.98 ps=20.98
xta2 taila vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.2 l=1 ad=2.96 as=2.96 pd=20.98 ps=20.98
xtb1 tailb vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.2 l=1 ad=2.96 as=2.96 pd=20.98 ps=20.98
xtb2 tailb vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.2 l=1 ad=2.96 as=2.96 pd=20.98 ps=20.98

* fold sources, the same current
xsp1 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.35 l=1 ad=3.0 as=3.0 pd=21.28 ps=21.28
xsp2 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.35 l=1 ad=3.0 as=3.0 pd=21.28 ps=21.28
xsn1 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.35 l=1 ad=3.0 as=3.0 pd=21.28 ps=21.28
xsn2 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.35 l=1 ad=3.0 as=3.0 pd=21.28 ps=21.28
.ends pair_in
