* noise of a 1 kohm / 1 kohm divider, input-referred density sqrt(4 k T 2 kohm), flat
v1 in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1k

.control
set num_threads=1
set filetype=binary
set appendwrite
noise v(out) v1 dec 10 100 100meg
setplot noise1
write noise.raw
setplot noise2
write noise.raw
.endc
.end
