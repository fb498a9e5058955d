lpf3 wake-up from power-down with a 100 mV differential input
.include benches/levels.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
* pd released at 0.2 us with a 1 ns edge
vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)

vsp sp 0 dc 0.95
vsn sn 0 dc 0.85
rsp sp inp 1k
rsn sn inn 1k
xdut vdd 0 inp inn outp outn en pd lpf3
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(vdd) v(xdut.ready) v(xdut.release)
tran 1n 6u 0 2n
write wakeup.raw v(outp) v(outn) v(vdd) v(xdut.ready) v(xdut.release)
.endc
.end
