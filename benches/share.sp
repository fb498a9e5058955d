lpf3 common-mode amplifiers at rest, running with a quiet input
.include benches/levels.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0

vsp sp 0 dc 0.9
vsn sn 0 dc 0.9
rsp sp inp 1k
rsn sn inn 1k
xdut vdd 0 inp inn outp outn en pd lpf3
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
set filetype=binary
set appendwrite

* each run starts from the operating point of the ac testbench
option method=gear
optran 0 0 0 100n 5u 0
* runs
.endc
.end
