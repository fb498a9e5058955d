lpf3 model pilot tone on a monitor ramp
.include benches/model/card.spice

* 20 mVpp pilot at 1 MHz on a ramp of 100 mV in 200 us, both differential
bramp ramp 0 v = 0.1 * time / 200u
vpilot pilot 0 sin(0 0.01 1meg)
bsp inp 0 v = 0.9 + (v(ramp) + v(pilot)) / 2
bsn inn 0 v = 0.9 - (v(ramp) + v(pilot)) / 2
nfilter inp inn outp outn lpf3m

.control
pre_osdi lpf3.osdi
set num_threads=1
tran 5n 200u 0 5n
write pilot.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
