lpf3 differential frequency response
.include benches/levels.spice
.param vcm=0.9
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0

* 1 V differential through 1 kohm a side
vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac 0.5 180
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
write ac.raw v(vdd) v(xdut.ready) v(xdut.release)

save v(outp) v(outn)
ac dec 50 1k 100meg
write ac.raw v(outp) v(outn)
.endc
.end
