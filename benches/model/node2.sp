node 2 output admittance and pair transconductances
.include cells/control.spice
.include cells/bias_core.spice
.include cells/bias_cascode.spice
.include cells/pair.spice
.include cells/fold_stage.spice
.include cells/cmfb.spice
.include cells/aux_p.spice
.include cells/aux_n.spice
.include cells/ladder.spice
.include cells/node2.spice
.include benches/model/bias.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0
* stands in for the buffer's reference diode on its bias unit
xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* V1 and V3 pairs at the common mode that nodes 1 and 3 hold
ecm cm 0 icm 0 1
v1p v1p cm dc 0 ac 0
v1n v1n cm dc 0 ac 0 180
v3p v3p cm dc 0 ac 0
v3n v3n cm dc 0 ac 0 180

* node 2 with every loop closed
xn2 vdd 0 v1p v1n v3p v3n v2p v2n vbp ibn vcp icn vrefp vrefn icm release release_b run_b
+ vsink2 vsink2 wellp2 wellp2 welln2 welln2 pwellp2 pwellp2 pwelln2 pwelln2 node2

* ladder capacitor and the two pairs that V2 drives: node 1's V2 pair and node 3's, their
* fold nodes held by a branch source and a cascode as in the fold stage
xladder 0 0 v2p v2n 0 0 0 ladder
xgyr vdd 0 v2n v2p gyrp gyrn vbp ibn pair
xgsp gyrp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgsn gyrn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgcp 0 vcp gyrp gyrp sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgcn 0 vcp gyrn gyrn sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfwd vdd 0 v2p v2n fwdp fwdn vbp ibn pair
xfsp fwdp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfsn fwdn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfcp 0 vcp fwdp fwdp sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfcn 0 vcp fwdn fwdn sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* differential test current into the node
iop 0 v2p dc 0 ac 0
ion v2n 0 dc 0 ac 0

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
write node2.raw v(vdd) v(ready) v(release) v(v2p) v(v2n)

save v(v2p) v(v2n) v(xladder.plate2p1) v(xladder.plate2p2) v(xladder.plate2n1) v(xladder.plate2n2)
alter iop acmag = 1
alter ion acmag = 1
ac dec 20 10k 100meg
let output_v = v(v2p) - v(v2n)
let plate_v = (v(xladder.plate2p1) + v(xladder.plate2p2) - v(xladder.plate2n1) - v(xladder.plate2n2)) / 2
write node2.raw output_v plate_v
alter iop acmag = 0
alter ion acmag = 0

alter v1p acmag = 0.5
alter v1n acmag = 0.5
ac dec 20 10k 100meg
let v1_v = v(v2p) - v(v2n)
write node2.raw v1_v
alter v1p acmag = 0
alter v1n acmag = 0

alter v3p acmag = 0.5
alter v3n acmag = 0.5
ac dec 20 10k 100meg
let v3_v = v(v2p) - v(v2n)
write node2.raw v3_v
.endc
.end
