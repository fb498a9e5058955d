* tone on a differential level through a stage of known second and third order, tone on and then off,
* then both again with the release flag falling at 9 us of the quiet run
.param level=0.1 amplitude=0.1 drop=20u
vp p 0 dc {level/2} sin({level/2} {amplitude/4} 500k 0 0 0)
vn n 0 dc {-level/2} sin({-level/2} {amplitude/4} 500k 0 0 180)
bp outp 0 v = 0.9 + (v(p,n) + 1.5*v(p,n)^2 + 4*v(p,n)^3) / 2
bn outn 0 v = 0.9 - (v(p,n) + 1.5*v(p,n)^2 + 4*v(p,n)^3) / 2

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
set appendwrite
tran 2n 10u 0 2n
write thd_level.raw v(outp) v(outn) v(vdd) v(xdut.ready) v(xdut.release)
alterparam amplitude=0
reset
tran 2n 10u 0 2n
write thd_level.raw v(outp) v(outn) v(vdd) v(xdut.ready) v(xdut.release)

alterparam amplitude=0.1
reset
tran 2n 10u 0 2n
write thd_level_release_low.raw v(outp) v(outn) v(vdd) v(xdut.ready) v(xdut.release)
alterparam amplitude=0
alterparam drop=9u
reset
tran 2n 10u 0 2n
write thd_level_release_low.raw v(outp) v(outn) v(vdd) v(xdut.ready) v(xdut.release)
.endc
.end
