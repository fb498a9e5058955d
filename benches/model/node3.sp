node 3 output admittance, pair transconductance and the buffer
.include cells/control.spice
.include cells/bias_core.spice
.include cells/bias_cascode.spice
.include cells/pair.spice
.include cells/fold_stage.spice
.include cells/cmfb.spice
.include cells/aux_p.spice
.include cells/aux_n.spice
.include cells/ladder.spice
.include cells/buffer.spice
.include cells/node3.spice
.include benches/model/bias.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0

* V2 pair at the common mode that node 2 holds
ecm cm 0 icm 0 1
v2p v2p cm dc 0 ac 0
v2n v2n cm dc 0 ac 0 180

* node 3 with every loop closed
xn3 vdd 0 v2p v2n v3p v3n vbp ibn vcp icn vrefp vrefn icm release release_b run_b
+ vsink3 vsink3 wellp3 wellp3 welln3 welln3 pwellp3 pwellp3 pwelln3 pwelln3 node3

* ladder capacitor, node 2's V3 pair with its fold nodes held as in the fold stage, and
* the buffer into its 1 pF loads
xladder 0 0 0 0 v3p v3n 0 ladder
xback vdd 0 v3n v3p backp backn vbp ibn pair
xbsp backp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbsn backn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbcp 0 vcp backp backp sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbcn 0 vcp backn backn sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbuf vdd 0 v3p v3n outp outn ibuf run run_b buffer
clp outp 0 1p
cln outn 0 1p

* differential test current into the node
iop 0 v3p dc 0 ac 0
ion v3n 0 dc 0 ac 0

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
write node3.raw v(vdd) v(ready) v(release) v(v3p) v(v3n)

save v(v3p) v(v3n) v(outp) v(outn) v(xladder.plate3p) v(xladder.plate3n)
alter iop acmag = 1
alter ion acmag = 1
ac dec 20 10k 100meg
let output_v = v(v3p) - v(v3n)
let plate_v = v(xladder.plate3p) - v(xladder.plate3n)
let buffer_v = v(outp) - v(outn)
write node3.raw output_v plate_v buffer_v
alter iop acmag = 0
alter ion acmag = 0

alter v2p acmag = 0.5
alter v2n acmag = 0.5
ac dec 20 10k 100meg
let v2_v = v(v3p) - v(v3n)
write node3.raw v2_v
.endc
.end
