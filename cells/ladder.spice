* ladder capacitors of the three nodes, bottom plate on vss
.subckt ladder v1p v1n v2p v2n v3p v3n vss
* One unit a side on nodes 1 and 3 and two on node 2. The unit puts the cutoffs at ss_hot
* and ff_cold at equal ratios below and above sqrt(3.0 x 5.0) MHz, the centre of the window.
xc1p v1p vss sky130_fd_pr__cap_mim_m3_1 w=39.375 l=39.375
xc1n v1n vss sky130_fd_pr__cap_mim_m3_1 w=39.375 l=39.375
xc2p1 v2p vss sky130_fd_pr__cap_mim_m3_1 w=39.375 l=39.375
xc2p2 v2p vss sky130_fd_pr__cap_mim_m3_1 w=39.375 l=39.375
xc2n1 v2n vss sky130_fd_pr__cap_mim_m3_1 w=39.375 l=39.375
xc2n2 v2n vss sky130_fd_pr__cap_mim_m3_1 w=39.375 l=39.375
xc3p v3p vss sky130_fd_pr__cap_mim_m3_1 w=39.375 l=39.375
xc3n v3n vss sky130_fd_pr__cap_mim_m3_1 w=39.375 l=39.375

* wire loads (estimate): node routing and mim top-plate fringe, 2% of the mim
cw1p v1p vss 110f
cw1n v1n vss 110f
cw2p v2p vss 200f
cw2n v2n vss 200f
cw3p v3p vss 110f
cw3n v3n vss 110f
.ends ladder
