lpf3 model frequency response
.include benches/model/card.spice

* 1 V differential at 0.9 V common mode
vsp inp 0 dc 0.9 ac 0.5
vsn inn 0 dc 0.9 ac 0.5 180
nfilter inp inn outp outn lpf3m

.control
pre_osdi lpf3.osdi
set num_threads=1
ac dec 50 1k 100meg
write model.raw v(outp) v(outn)
.endc
.end
