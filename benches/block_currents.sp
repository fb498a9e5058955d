lpf3 supply current of each block, running with a quiet input
.include benches/levels.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0

* one ammeter from vdd to each block
vcontrol vdd vdd_control 0
vbias_core vdd vdd_bias_core 0
vbias_cascode vdd vdd_bias_cascode 0
vnode1 vdd vdd_node1 0
vnode2 vdd vdd_node2 0
vnode3 vdd vdd_node3 0
vbuffer vdd vdd_buffer 0

* one ammeter on each bias line that leaves the core
vibias1 core_ibias1 ibn 0
vibias2 core_ibias2 icn 0
vibias3 core_ibias3 isr 0
vibias4 core_ibias4 icm 0
vibias5 core_ibias5 ibn 0
vibias6 core_ibias6 ibuf 0

vsp sp 0 dc 0.9
vsn sn 0 dc 0.9
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 1p
cln outn 0 1p

* A copy of the lpf3 top cell with ammeters on each block's supply and on the core's
* bias lines, so every change to cells/lpf3.spice must be made here too. The ladder, the
* preset switches and the wire loads draw no supply.
xctl vdd_control 0 en pd run run_b control
xcore vdd_bias_core 0 run run_b nbias core_ibias1 core_ibias2 core_ibias3 core_ibias4 core_ibias5 core_ibias6 ready ready_b bias_core
xbias vdd_bias_cascode 0 ibn icn isr icm vbp vcp vrefp vrefn ready ready_b release release_b bias_cascode

xn1 vdd_node1 0 inp inn v2p v2n v1p v1n vbp ibn vcp icn vrefp vrefn icm release release_b run_b vsink1 vsink1 wellp1 wellp1 welln1 welln1 pwellp1 pwellp1 pwelln1 pwelln1 node1
xn2 vdd_node2 0 v1p v1n v3p v3n v2p v2n vbp ibn vcp icn vrefp vrefn icm release release_b run_b vsink2 vsink2 wellp2 wellp2 welln2 welln2 pwellp2 pwellp2 pwelln2 pwelln2 node2
xn3 vdd_node3 0 v2p v2n v3p v3n vbp ibn vcp icn vrefp vrefn icm release release_b run_b vsink3 vsink3 wellp3 wellp3 welln3 welln3 pwellp3 pwellp3 pwelln3 pwelln3 node3
xbuf vdd_buffer 0 v3p v3n outp outn ibuf run run_b buffer

xladder v1p v1n v2p v2n v3p v3n 0 ladder
xpreset vdd 0 inp inn v1p v1n v2p v2n v3p v3n run_b release preset

cwbp vbp 0 50f
cwbn ibn 0 50f
cwcp vcp 0 30f
cwcn icn 0 30f

.control
set num_threads=1
save v(vdd) i(vdd) v(ready) v(release) i(vcontrol) i(vbias_core) i(vbias_cascode) i(vnode1) i(vnode2) i(vnode3) i(vbuffer) i(vibias1) i(vibias2) i(vibias3) i(vibias4) i(vibias5) i(vibias6)
tran 5n 3u 0 5n
write block_currents.raw v(vdd) i(vdd) v(ready) v(release) i(vcontrol) i(vbias_core) i(vbias_cascode) i(vnode1) i(vnode2) i(vnode3) i(vbuffer) i(vibias1) i(vibias2) i(vibias3) i(vibias4) i(vibias5) i(vibias6)
.endc
.end
