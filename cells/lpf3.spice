* lpf3 top level
.subckt lpf3 vdd vss inp inn outp outn en pd
xctl vdd vss en pd run run_b control
xcore vdd vss run run_b nbias ibn icn isr icm ibn ibuf ready ready_b bias_core
xbias vdd vss ibn icn isr icm vbp vcp vrefp vrefn ready ready_b release release_b bias_cascode

xn1 vdd vss inp inn v2p v2n v1p v1n vbp ibn vcp icn vrefp vrefn icm release release_b run_b vsink1 vsink1 wellp1 wellp1 welln1 welln1 pwellp1 pwellp1 pwelln1 pwelln1 node1
xn2 vdd vss v1p v1n v3p v3n v2p v2n vbp ibn vcp icn vrefp vrefn icm release release_b run_b vsink2 vsink2 wellp2 wellp2 welln2 welln2 pwellp2 pwellp2 pwelln2 pwelln2 node2
xn3 vdd vss v2p v2n v3p v3n vbp ibn vcp icn vrefp vrefn icm release release_b run_b vsink3 vsink3 wellp3 wellp3 welln3 welln3 pwellp3 pwellp3 pwelln3 pwelln3 node3
xbuf vdd vss v3p v3n outp outn ibuf run run_b buffer

xladder v1p v1n v2p v2n v3p v3n vss ladder
xpreset vdd vss inp inn v1p v1n v2p v2n v3p v3n run_b release preset

* wire loads (estimate)
cwbp vbp vss 50f
cwbn ibn vss 50f
cwcp vcp vss 30f
cwcn icn vss 30f
.ends lpf3
