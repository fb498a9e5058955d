* differential 500 kHz sine with 1% second harmonic and a 100 mV differential offset, run with the release flag high and then falling at 9 us
.param drop=20u
vp1 p1 0 sin(0.9 25m 500k)
vp2 outp p1 sin(0 0.25m 1meg 0 0 30)
vn1 n1 0 sin(0.8 -25m 500k)
vn2 outn n1 sin(0 -0.25m 1meg 0 0 30)
rp outp 0 1meg
rn outn 0 1meg

* flags of a filter that wakes at 1 us
vdd vdd 0 1.8
vrelease release_in 0 pwl(0 0 1u 0 1.01u 1.8 {drop} 1.8 {drop+10n} 0)
xdut vdd release_in flags
.subckt flags vdd release_in
rready vdd ready 1k
rrelease release_in release 1k
.ends flags

.control
set num_threads=1
set filetype=binary
tran 2n 10u 0 2n
write thd.raw v(outp) v(outn) v(vdd) v(xdut.ready) v(xdut.release)
alterparam drop=9u
reset
tran 2n 10u 0 2n
write thd_release_low.raw v(outp) v(outn) v(vdd) v(xdut.ready) v(xdut.release)
.endc
.end
