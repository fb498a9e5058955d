lpf3 input-referred noise by device
.include benches/levels.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0

* one differential source, split by ideal bench amplifiers so that .noise has a single input
vd d 0 dc 0 ac 1
vcm cm 0 0.9
ep sp cm d 0 0.5
en sn cm d 0 -0.5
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
write noise_shares.raw v(vdd) v(xdut.ready) v(xdut.release)

* The last argument, points per summary, keeps the density of every device and of each
* generator inside it at every point. The noise row's sweep, so the total is its figure.
noise v(outp,outn) vd dec 20 1k 10meg 1
setplot noise1
write noise_shares.raw all
.endc
.end
