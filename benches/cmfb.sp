lpf3 common-mode loop gain of each node
.include benches/levels.spice
.include benches/lpf3_loops.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0

* 0.9 V common mode through 1 kohm a side
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 1k
rsn sn inn 1k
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
write cmfb.raw v(vdd) v(ready) v(release)

* voltage and then current injected at each break, the others closed
foreach loop vsink1 vsink2 vsink3
  save v({$loop}_drive) v($loop) i(vb_$loop)
  alter vb_$loop acmag = 1
  ac dec 30 1 10g
  let {$loop}_vdrive = v({$loop}_drive)
  let {$loop}_vload = v($loop)
  write cmfb.raw {$loop}_vdrive {$loop}_vload
  alter vb_$loop acmag = 0

  alter ib_$loop acmag = 1
  ac dec 30 1 10g
  let {$loop}_iload = i(vb_$loop)
  write cmfb.raw {$loop}_iload
  alter ib_$loop acmag = 0
end
.endc
.end
