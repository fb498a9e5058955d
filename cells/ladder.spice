* ladder capacitors of the three nodes, bottom plate on vss
.subckt ladder v1p v1n v2p v2n v3p v3n vss
* One unit a side on nodes 1 and 3 and two on node 2. The unit puts the cutoffs at ss_hot
* and ff_cold at equal ratios below and above sqrt(3.0 x 5.0) MHz, the centre of the window.
* Each unit has its own series resistor, about 300 ohm at tt, whose zero leads by about
* 1.3 degrees at the cutoff against the lag of the fold-stage poles and the buffers. It is
* res_high_po like the bias core, so the lead holds over the corners. It stops short of the
* 600 ohm that brings the group delay within 5% of the ideal at every corner, because the
* excess Q also gave the 12 MHz rejection at ff_cold, whose mismatch row then fell to
* 21.7 dB; at 300 ohm it keeps 22.3 dB.

* node 1
xr1p v1p plate1p vss sky130_fd_pr__res_high_po_5p73 l=4
xc1p plate1p vss sky130_fd_pr__cap_mim_m3_1 w=38.75 l=38.75
xr1n v1n plate1n vss sky130_fd_pr__res_high_po_5p73 l=4
xc1n plate1n vss sky130_fd_pr__cap_mim_m3_1 w=38.75 l=38.75

* node 2
xr2p1 v2p plate2p1 vss sky130_fd_pr__res_high_po_5p73 l=4
xc2p1 plate2p1 vss sky130_fd_pr__cap_mim_m3_1 w=38.75 l=38.75
xr2p2 v2p plate2p2 vss sky130_fd_pr__res_high_po_5p73 l=4
xc2p2 plate2p2 vss sky130_fd_pr__cap_mim_m3_1 w=38.75 l=38.75
xr2n1 v2n plate2n1 vss sky130_fd_pr__res_high_po_5p73 l=4
xc2n1 plate2n1 vss sky130_fd_pr__cap_mim_m3_1 w=38.75 l=38.75
xr2n2 v2n plate2n2 vss sky130_fd_pr__res_high_po_5p73 l=4
xc2n2 plate2n2 vss sky130_fd_pr__cap_mim_m3_1 w=38.75 l=38.75

* node 3
xr3p v3p plate3p vss sky130_fd_pr__res_high_po_5p73 l=4
xc3p plate3p vss sky130_fd_pr__cap_mim_m3_1 w=38.75 l=38.75
xr3n v3n plate3n vss sky130_fd_pr__res_high_po_5p73 l=4
xc3n plate3n vss sky130_fd_pr__cap_mim_m3_1 w=38.75 l=38.75

* wire loads (estimate): node routing and mim top-plate fringe, 2% of the mim
cw1p v1p vss 110f
cw1n v1n vss 110f
cw2p v2p vss 200f
cw2n v2n vss 200f
cw3p v3p vss 110f
cw3n v3n vss 110f
.ends ladder
