* node-1 input pair, 2.04 units: 6 dB ladder loss and a follower gain of 0.98
.subckt pair_in vdd vss inp inn foldp foldn vbp vbn
xa1 foldn inp taila vss sky130_fd_pr__nfet_01v8_lvt w=2.04 l=1 ad=0.59 as=0.59 pd=4.66 ps=4.66
xa2 foldn inp taila vss sky130_fd_pr__nfet_01v8_lvt w=2.04 l=1 ad=0.59 as=0.59 pd=4.66 ps=4.66
xb1 foldp inn tailb vss sky130_fd_pr__nfet_01v8_lvt w=2.04 l=1 ad=0.59 as=0.59 pd=4.66 ps=4.66
xb2 foldp inn tailb vss sky130_fd_pr__nfet_01v8_lvt w=2.04 l=1 ad=0.59 as=0.59 pd=4.66 ps=4.66

* two strips of 1/2.04 of the unit pair's conductance each, heads included
xrd1 taila tailb vss sky130_fd_pr__res_high_po_0p35 l=5.38
xrd2 taila tailb vss sky130_fd_pr__res_high_po_0p35 l=5.38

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
