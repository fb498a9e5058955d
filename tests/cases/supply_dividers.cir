* two dividers on a rippled supply, the n side 1% heavier and the p side filtered, both flags near the supply
vdd vdd 0 dc 1.8 ac 0.5
rr1 vdd ready 50
rr2 ready 0 950
rl1 vdd release 50
rl2 release 0 950
r1p vdd outp 1k
r2p outp 0 1k
cp outp 0 100p
r1n vdd outn 1k
r2n outn 0 1.01k

.control
set num_threads=1
set filetype=binary
set appendwrite
op
write psrr.raw v(vdd) v(ready) v(release)
ac dec 100 1k 10meg
write psrr.raw v(vdd) v(outp) v(outn)
.endc
.end
