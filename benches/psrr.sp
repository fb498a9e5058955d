lpf3 supply rejection of the differential output, quiet input
.include benches/levels.spice
vdd vdd 0 dc {vdd} ac 1
ven en 0 {vdd}
vpd pd 0 0

* quiet inputs, 0.9 V common mode through 1 kohm a side
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 1k
rsn sn inn 1k
xdut vdd 0 inp inn outp outn en pd lpf3
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
set appendwrite

* Newton, gmin and source stepping miss the running point at most corners, so the
* operating point is a transient from rest with the supplies on, for 5 us or about four
* wake-ups. Gear integration ends it on the dc solution, where the trapezoidal rule left
* the logic ringing by tens of millivolts.
option method=gear
optran 0 0 0 100n 5u 0

* the flags at the operating point show that the filter runs
op
write psrr.raw v(vdd) v(xdut.ready) v(xdut.release)

* 1 V of ripple on vdd
save v(vdd) v(outp) v(outn)
ac dec 50 1k 10meg
write psrr.raw v(vdd) v(outp) v(outn)
.endc
.end
