* rc low-pass of rc_lowpass_ac.cir with two flags: ready at 0.95 of the supply, release at 0.5
vdd vdd 0 1.8
rr1 vdd ready 50
rr2 ready 0 950
rl1 vdd release 1k
rl2 release 0 1k
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac 0.5 180
rp inp outp 1k
cp outp 0 40p
rn inn outn 1k
cn outn 0 40p

.control
set num_threads=1
set filetype=binary
set appendwrite
op
write ac.raw v(vdd) v(ready) v(release)
ac dec 100 10k 100meg
write ac.raw v(outp) v(outn)
.endc
.end
