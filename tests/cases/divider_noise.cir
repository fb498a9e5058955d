* noise of a 1 kohm / 1 kohm divider, input-referred density sqrt(4 k T 2 kohm), flat;
* two flags at the operating point: ready at 0.95 of the supply, release at 0.5
vdd vdd 0 1.8
rr1 vdd ready 50
rr2 ready 0 950
rl1 vdd release 1k
rl2 release 0 1k
v1 in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1k

.control
set num_threads=1
set filetype=binary
set appendwrite
op
write noise.raw v(vdd) v(ready) v(release)
noise v(out) v1 dec 10 100 100meg
setplot noise1
write noise.raw
setplot noise2
write noise.raw
.endc
.end
