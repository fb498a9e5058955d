lpf3 differential output offset, inputs at the common mode
.include benches/levels.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
* woken from power-down, so that the operating point is the running one
vpd pd 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)

vsp sp 0 dc 0.9
rsp sp inp 1k
rsn sp inn 1k
xdut vdd 0 inp inn outp outn en pd lpf3
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(vdd) v(xdut.ready) v(xdut.release)
tran 2n 4u 0 2n
write offset.raw v(outp) v(outn) v(vdd) v(xdut.ready) v(xdut.release)
.endc
.end
