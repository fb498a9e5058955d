lpf3 model frequency response
.model lpf3m lpf3_model
+ gin1={gin1} g12={g12} go1={go1} c1={c1} pin1={pin1} p12={p12}
+ g21={g21} g23={g23} go2={go2} c2={c2} p21={p21} p23={p23}
+ g32={g32} go3={go3} c3={c3} p32={p32}
+ abuf={abuf} pbuf={pbuf}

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
