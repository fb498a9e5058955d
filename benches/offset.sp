lpf3 differential output offset, inputs at the common mode
.include benches/levels.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0

vsp sp 0 dc 0.9
rsp sp inp 1k
rsn sp inn 1k
xdut vdd 0 inp inn outp outn en pd lpf3
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
op
let offset = 1000*(v(outp)-v(outn))
echo "output_offset_mv = $&offset"
.endc
.end
