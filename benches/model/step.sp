lpf3 model step response
.include benches/model/card.spice

* 100 mV differential step with a 1 ns edge
vsp inp 0 pwl(0 0.9 1u 0.9 1.001u 0.95)
vsn inn 0 pwl(0 0.9 1u 0.9 1.001u 0.85)
nfilter inp inn outp outn lpf3m

.control
pre_osdi lpf3.osdi
set num_threads=1
tran 1n 6u 0 1n
write step.raw v(outp) v(outn)
.endc
.end
