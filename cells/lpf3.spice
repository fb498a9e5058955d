* lpf3 top level
.subckt lpf3 vdd vss inp inn outp outn en pd
xctl vdd vss en pd run run_b control
xcore vdd vss run run_b nbias ibn icn isr icm ibn ibuf ready ready_b bias_core
xbias vdd vss ibn icn isr icm vbp vcp vrefp vrefn ready ready_b release release_b bias_cascode

xn1 vdd vss inp inn v2p v2n v1p v1n vbp ibn vcp icn vrefp vrefn icm release release_b run_b vsink1 vsink1 wellp1 wellp1 welln1 welln1 pwellp1 pwellp1 pwelln1 pwelln1 node1
xn2 vdd vss v1p v1n v3p v3n v2p v2n vbp ibn vcp icn vrefp vrefn icm release release_b run_b vsink2 vsink2 wellp2 wellp2 welln2 welln2 pwellp2 pwellp2 pwelln2 pwelln2 node2
xn3 vdd vss v2p v2n v3p v3n vbp ibn vcp icn vrefp vrefn icm release release_b run_b vsink3 vsink3 wellp3 wellp3 welln3 welln3 pwellp3 pwellp3 pwelln3 pwelln3 node3
xbuf vdd vss v3p v3n outp outn ibuf run run_b buffer

* ladder capacitors, 31 um mim units of 1.94 pF sized from the typical response, bottom plate on vss
xc1p1 v1p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc1p2 v1p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc1n1 v1n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc1n2 v1n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc2p1 v2p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc2p2 v2p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc2p3 v2p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc2p4 v2p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc2n1 v2n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc2n2 v2n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc2n3 v2n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc2n4 v2n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc3p1 v3p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc3p2 v3p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc3n1 v3n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc3n2 v3n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* wire loads (estimate): node routing and mim top-plate fringe, 2% of the mim
cw1p v1p vss 110f
cw1n v1n vss 110f
cw2p v2p vss 200f
cw2n v2n vss 200f
cw3p v3p vss 110f
cw3n v3n vss 110f
cwbp vbp vss 50f
cwbn ibn vss 50f
cwcp vcp vss 30f
cwcn icn vss 30f
.ends lpf3
