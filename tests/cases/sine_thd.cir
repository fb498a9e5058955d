* differential 500 kHz sine with 1% second harmonic and a 100 mV differential offset
vp1 p1 0 sin(0.9 25m 500k)
vp2 outp p1 sin(0 0.25m 1meg 0 0 30)
vn1 n1 0 sin(0.8 -25m 500k)
vn2 outn n1 sin(0 -0.25m 1meg 0 0 30)
rp outp 0 1meg
rn outn 0 1meg

.control
set num_threads=1
set filetype=binary
tran 2n 10u 0 2n
write thd.raw
.endc
.end
