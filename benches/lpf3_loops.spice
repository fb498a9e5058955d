* lpf3's own wiring with its loop ports broken out, repeated here because lpf3 joins them inside
xctl vdd 0 en pd run run_b control
xcore vdd 0 run run_b nbias ibn icn isr icm ibn ibuf ready ready_b bias_core
xbias vdd 0 ibn icn isr icm vbp vcp vrefp vrefn ready ready_b release release_b bias_cascode

xn1 vdd 0 inp inn v2p v2n v1p v1n vbp ibn vcp icn vrefp vrefn icm release release_b run_b
+ vsink1_drive vsink1 wellp1_drive wellp1 welln1_drive welln1 pwellp1_drive pwellp1 pwelln1_drive pwelln1 node1
xn2 vdd 0 v1p v1n v3p v3n v2p v2n vbp ibn vcp icn vrefp vrefn icm release release_b run_b
+ vsink2_drive vsink2 wellp2_drive wellp2 welln2_drive welln2 pwellp2_drive pwellp2 pwelln2_drive pwelln2 node2
xn3 vdd 0 v2p v2n v3p v3n vbp ibn vcp icn vrefp vrefn icm release release_b run_b
+ vsink3_drive vsink3 wellp3_drive wellp3 welln3_drive welln3 pwellp3_drive pwellp3 pwelln3_drive pwelln3 node3
xbuf vdd 0 v3p v3n outp outn ibuf run run_b buffer

xladder v1p v1n v2p v2n v3p v3n 0 ladder

* wire loads (estimate)
cwbp vbp 0 50f
cwbn ibn 0 50f
cwcp vcp 0 30f
cwcn icn 0 30f

* Every loop is broken at its cell ports by a 0 V source from the drive port to the driven
* net and a current source into the drive port. Both sit at 0 in AC, which closes the loop,
* until the bench injects through one of them.
vb_vsink1 vsink1_drive vsink1 dc 0 ac 0
ib_vsink1 0 vsink1_drive dc 0 ac 0
vb_vsink2 vsink2_drive vsink2 dc 0 ac 0
ib_vsink2 0 vsink2_drive dc 0 ac 0
vb_vsink3 vsink3_drive vsink3 dc 0 ac 0
ib_vsink3 0 vsink3_drive dc 0 ac 0

vb_wellp1 wellp1_drive wellp1 dc 0 ac 0
ib_wellp1 0 wellp1_drive dc 0 ac 0
vb_welln1 welln1_drive welln1 dc 0 ac 0
ib_welln1 0 welln1_drive dc 0 ac 0
vb_pwellp1 pwellp1_drive pwellp1 dc 0 ac 0
ib_pwellp1 0 pwellp1_drive dc 0 ac 0
vb_pwelln1 pwelln1_drive pwelln1 dc 0 ac 0
ib_pwelln1 0 pwelln1_drive dc 0 ac 0
vb_wellp2 wellp2_drive wellp2 dc 0 ac 0
ib_wellp2 0 wellp2_drive dc 0 ac 0
vb_welln2 welln2_drive welln2 dc 0 ac 0
ib_welln2 0 welln2_drive dc 0 ac 0
vb_pwellp2 pwellp2_drive pwellp2 dc 0 ac 0
ib_pwellp2 0 pwellp2_drive dc 0 ac 0
vb_pwelln2 pwelln2_drive pwelln2 dc 0 ac 0
ib_pwelln2 0 pwelln2_drive dc 0 ac 0
vb_wellp3 wellp3_drive wellp3 dc 0 ac 0
ib_wellp3 0 wellp3_drive dc 0 ac 0
vb_welln3 welln3_drive welln3 dc 0 ac 0
ib_welln3 0 welln3_drive dc 0 ac 0
vb_pwellp3 pwellp3_drive pwellp3 dc 0 ac 0
ib_pwellp3 0 pwellp3_drive dc 0 ac 0
vb_pwelln3 pwelln3_drive pwelln3 dc 0 ac 0
ib_pwelln3 0 pwelln3_drive dc 0 ac 0
