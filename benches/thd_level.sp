lpf3 harmonic distortion, 100 mVpp differential at 500 kHz on a 100 mV differential level
.include benches/levels.spice
.param level=0.1 amplitude=0.1 vcm=0.9
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0

* amplitude is differential peak to peak, so each side carries a quarter of it
vsp sp 0 dc {vcm+level/2} sin({vcm+level/2} {amplitude/4} 500k 0 0 0)
vsn sn 0 dc {vcm-level/2} sin({vcm-level/2} {amplitude/4} 500k 0 0 180)
rsp sp inp 1k
rsn sn inn 1k
xdut vdd 0 inp inn outp outn en pd lpf3
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
set appendwrite
save v(outp) v(outn) v(vdd) v(xdut.ready) v(xdut.release)
tran 2n 10u 0 2n
write thd_level.raw v(outp) v(outn) v(vdd) v(xdut.ready) v(xdut.release)

* the same level with the tone off gives the shift of the output level that the tone causes
alterparam amplitude=0
reset
tran 2n 10u 0 2n
write thd_level.raw v(outp) v(outn) v(vdd) v(xdut.ready) v(xdut.release)
.endc
.end
