lpf3 output buffer alone, fed by the bias core: small signal and distortion

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0
xcontrol vdd 0 en pd run run_b control
xcore vdd 0 run run_b nbias ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ready ready_b bias_core
xload1 ibias1 ibias1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 ibias2 ibias2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 ibias3 ibias3 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 ibias4 ibias4 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 ibias5 ibias5 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 100 mVpp differential at 500 kHz through 1 kohm a side, 0.9 V common mode
vsp sp 0 dc 0.9 ac 0.5 sin(0.9 0.025 500k 0 0 0)
vsn sn 0 dc 0.9 ac 0.5 180 sin(0.9 0.025 500k 0 0 180)
rsp sp inp 1k
rsn sn inn 1k
xbuffer vdd 0 inp inn outp outn ibias6 run run_b buffer
clp outp 0 1p
cln outn 0 1p

.nodeset v(nbias)=0.68 v(xcore.pgate)=0.5 v(xcore.pcasc)=0.27 v(xcore.ncasc)=1.08 v(xcore.branch2)=1.2 v(xcore.degen)=0.09 v(xcore.kick)=0

.control
set num_threads=1
set appendwrite
op
* the core's flag at the operating point shows that the bias runs
write buffer.raw v(vdd) v(ready)
let output_cm = (v(outp)+v(outn))/2
let sink_vdsat = @m.xbuffer.xsink_p1.msky130_fd_pr__nfet_01v8[vdsat]
let follower_gm = @m.xbuffer.xfollow_p.msky130_fd_pr__nfet_01v8_lvt[gm]
let follower_gds = @m.xbuffer.xfollow_p.msky130_fd_pr__nfet_01v8_lvt[gds]
let sink_current = @m.xbuffer.xsink_p1.msky130_fd_pr__nfet_01v8[id]
print output_cm sink_vdsat sink_current follower_gm follower_gds

ac dec 50 1k 10g
write buffer.raw v(outp) v(outn)

tran 2n 20u 0 2n
write buffer.raw v(outp) v(outn) v(vdd) v(ready)
let sink_margin = vecmin(v(outp)) - op1.sink_vdsat
print sink_margin
.endc
.end
