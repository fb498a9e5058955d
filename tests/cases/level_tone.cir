* tone on a differential level through a stage of known second and third order, tone on and then off
.param level=0.1 amplitude=0.1
vp p 0 dc {level/2} sin({level/2} {amplitude/4} 500k 0 0 0)
vn n 0 dc {-level/2} sin({-level/2} {amplitude/4} 500k 0 0 180)
bp outp 0 v = 0.9 + (v(p,n) + 1.5*v(p,n)^2 + 4*v(p,n)^3) / 2
bn outn 0 v = 0.9 - (v(p,n) + 1.5*v(p,n)^2 + 4*v(p,n)^3) / 2

.control
set num_threads=1
set filetype=binary
set appendwrite
tran 2n 10u 0 2n
write thd_level.raw v(outp) v(outn)
alterparam amplitude=0
reset
tran 2n 10u 0 2n
write thd_level.raw v(outp) v(outn)
.endc
.end
