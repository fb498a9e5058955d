node1 common-mode loop gain with its own load
.include cells/control.spice
.include cells/bias_core.spice
.include cells/bias_cascode.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0

* bias as in lpf3
xctl vdd 0 en pd run run_b control
xcore vdd 0 run run_b nbias ibn icn isr icm ibn ibuf ready ready_b bias_core
xbias vdd 0 ibn icn isr icm vbp vcp vrefp vrefn ready ready_b release release_b bias_cascode
* stands in for the buffer's reference diode on its bias unit
xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 0.9 V common mode through 1 kohm a side; the v2 inputs sit at the common-mode
* reference, where node 2 runs
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 1k
rsn sn inn 1k
r2p icm v2p 1k
r2n icm v2n 1k

* node 1 with its body-drive loops closed and its common-mode loop broken
xn1 vdd 0 inp inn v2p v2n v1p v1n vbp ibn vcp icn vrefp vrefn icm release release_b run_b
+ vsink1_drive vsink1 wellp1 wellp1 welln1 welln1 pwellp1 pwellp1 pwelln1 pwelln1 node1
vb_vsink1 vsink1_drive vsink1 dc 0 ac 0
ib_vsink1 0 vsink1_drive dc 0 ac 0

* ladder capacitor and wire load of node 1, as in the ladder cell
xr1p v1p plate1p 0 sky130_fd_pr__res_high_po_5p73 l=4
xc1p plate1p 0 sky130_fd_pr__cap_mim_m3_1 w=38.75 l=38.75
xr1n v1n plate1n 0 sky130_fd_pr__res_high_po_5p73 l=4
xc1n plate1n 0 sky130_fd_pr__cap_mim_m3_1 w=38.75 l=38.75
cw1p v1p 0 110f
cw1n v1n 0 110f

* next stage: node 2's input pair, its fold nodes held by a branch source and a
* cascode as in node 2's fold stage
* The input pair is the pair cell (cells/pair.spice) copied device by device, so that
* only node 1 comes from its extraction: same sizes, own tails, one degeneration strip.
xnexta nextn v1p nexttaila 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnextb nextp v1n nexttailb 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnextrd nexttaila nexttailb 0 sky130_fd_pr__res_high_po_0p35 l=5.5
xnextta nexttaila ibn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnexttb nexttailb ibn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnextsp nextp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnextsn nextn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnsp nextp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsn nextn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncp 0 vcp nextp nextp sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncn 0 vcp nextn nextn sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
set appendwrite

* Newton, gmin and source stepping miss the running point at most corners, so the
* operating point is a transient from rest with the supplies on, for 5 us or about four
* wake-ups. Gear integration ends it on the dc solution, where the trapezoidal rule left
* the logic ringing by tens of millivolts.
option method=gear
optran 0 0 0 100n 5u 0

* the flags at the operating point show that the node runs
op
write cmfb.raw v(vdd) v(ready) v(release)

save v(vsink1_drive) v(vsink1) i(vb_vsink1)
alter vb_vsink1 acmag = 1
ac dec 30 1 10g
let vsink1_vdrive = v(vsink1_drive)
let vsink1_vload = v(vsink1)
write cmfb.raw vsink1_vdrive vsink1_vload
alter vb_vsink1 acmag = 0

alter ib_vsink1 acmag = 1
ac dec 30 1 10g
let vsink1_iload = i(vb_vsink1)
write cmfb.raw vsink1_iload
.endc
.end
