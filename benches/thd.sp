lpf3 harmonic distortion, 100 mVpp differential at 500 kHz
.include benches/levels.spice
.param vcm=0.9
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0

vsp sp 0 dc {vcm} sin({vcm} 0.025 500k 0 0 0)
vsn sn 0 dc {vcm} sin({vcm} 0.025 500k 0 0 180)
rsp sp inp 1k
rsn sn inn 1k
xdut vdd 0 inp inn outp outn en pd lpf3
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(vdd) v(xdut.ready) v(xdut.release)
tran 2n 10u 0 2n
write thd.raw v(outp) v(outn) v(vdd) v(xdut.ready) v(xdut.release)
.endc
.end
