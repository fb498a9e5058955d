lpf3 whole filter in the time domain: 1 MHz and 12 MHz tones after wake-up
.include benches/levels.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)

* 50 mVpp differential of each tone
vsp a 0 dc 0.9 sin(0.9 0.0125 1meg 0 0 0)
vsp2 sp a dc 0 sin(0 0.0125 12meg 0 0 0)
vsn b 0 dc 0.9 sin(0.9 0.0125 1meg 0 0 180)
vsn2 sn b dc 0 sin(0 0.0125 12meg 0 0 180)
rsp sp inp 1k
rsn sn inn 1k
xdut vdd 0 inp inn outp outn en pd lpf3
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(vdd) v(xdut.ready) v(xdut.release)
tran 1n 5u 0 1n
write function.raw v(outp) v(outn) v(inp) v(inn) v(vdd) v(xdut.ready) v(xdut.release)
.endc
.end
