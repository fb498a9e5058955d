* three-pole loop broken at the drive node of its last stage, whose load is on the far side
vdd vdd 0 1.8
rr1 vdd ready 50
rr2 ready 0 950
rl1 vdd release 50
rl2 release 0 950

* 100 kHz, inverting
g1 n1 0 a 0 1m
r1 n1 0 10k
c1 n1 0 159.15494p
* 20 MHz
g2 0 n2 n1 0 1m
r2 n2 0 10k
c2 n2 0 0.79577472p
* 50 MHz, shared by the drive and the load sides of the break
g3 0 a_drive n2 0 1m
r3 a_drive 0 2k
c3 a_drive 0 1.1831p
ra a 0 2k
ca a 0 2p

vb_a a_drive a dc 0 ac 0
ib_a 0 a_drive dc 0 ac 0

.control
set num_threads=1
set filetype=binary
set appendwrite
op
write cmfb.raw v(vdd) v(ready) v(release)

foreach loop a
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
