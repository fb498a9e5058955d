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

* Most operating points here end in ngspice's transient fallback, whose default 10 us
* leaves the release timer and the wells unsettled, so it runs for 50 us.
optran 1 1 1 100n 50u 0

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
