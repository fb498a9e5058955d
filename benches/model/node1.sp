node 1 output admittance and pair transconductances
.include cells/control.spice
.include cells/bias_core.spice
.include cells/bias_cascode.spice
.include cells/pair.spice
.include cells/pair_in.spice
.include cells/fold_stage.spice
.include cells/cmfb.spice
.include cells/aux_p.spice
.include cells/aux_n.spice
.include cells/ladder.spice
.include cells/node1.spice
.include benches/model/bias.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0
* stands in for the buffer's reference diode on its bias unit
xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input at 0.9 V, and the V2 pair at the common mode that node 2 holds
vinp inp 0 dc 0.9 ac 0
vinn inn 0 dc 0.9 ac 0 180
ecm2 cm2 0 icm 0 1
v2p v2p cm2 dc 0 ac 0
v2n v2n cm2 dc 0 ac 0 180

* node 1 with every loop closed
xn1 vdd 0 inp inn v2p v2n v1p v1n vbp ibn vcp icn vrefp vrefn icm release release_b run_b
+ vsink1 vsink1 wellp1 wellp1 welln1 welln1 pwellp1 pwellp1 pwelln1 pwelln1 node1

* ladder capacitor and the next stage: node 2's V1 pair, its fold nodes held by a branch
* source and a cascode as in node 2's fold stage
xladder v1p v1n 0 0 0 0 0 ladder
xnext vdd 0 v1p v1n nextp nextn vbp ibn pair
xnsp nextp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsn nextn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncp 0 vcp nextp nextp sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncn 0 vcp nextn nextn sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* differential test current into the node
iop 0 v1p dc 0 ac 0
ion v1n 0 dc 0 ac 0

.control
set num_threads=1
set appendwrite

* Newton, gmin and source stepping miss the running point at most corners, so the
* operating point is a transient from rest with the supplies on, for 5 us or about four
* wake-ups. Gear integration ends it on the dc solution, where the trapezoidal rule left
* the logic ringing by tens of millivolts.
option method=gear
optran 0 0 0 100n 5u 0

op
write node1.raw v(vdd) v(ready) v(release) v(v1p) v(v1n)

save v(v1p) v(v1n) v(xladder.plate1p) v(xladder.plate1n)
alter iop acmag = 1
alter ion acmag = 1
ac dec 20 10k 100meg
let output_v = v(v1p) - v(v1n)
let plate_v = v(xladder.plate1p) - v(xladder.plate1n)
write node1.raw output_v plate_v
alter iop acmag = 0
alter ion acmag = 0

alter vinp acmag = 0.5
alter vinn acmag = 0.5
ac dec 20 10k 100meg
let in_v = v(v1p) - v(v1n)
write node1.raw in_v
alter vinp acmag = 0
alter vinn acmag = 0

alter v2p acmag = 0.5
alter v2n acmag = 0.5
ac dec 20 10k 100meg
let v2_v = v(v1p) - v(v1n)
write node1.raw v2_v
.endc
.end
