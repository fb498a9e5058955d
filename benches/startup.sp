lpf3 bias core start-up after a supply ramp and after a pd release
.option method=gear

* running core, from which the running current is taken
vdd0 vdd0 0 {vdd}
ven0 en0 0 {vdd}
vpd0 pd0 0 0
xcontrol0 vdd0 0 en0 pd0 run0 run_b0 control
crun0 run0 0 1p
crun_b0 run_b0 0 1p
xcore0 vdd0 0 run0 run_b0 nbias0 ibias1_0 ibias2_0 ibias3_0 ibias4_0 ibias5_0 ibias6_0 ready0 ready_b0 bias_core
cwire_nbias0 nbias0 0 50f
vcore0 ibias1_0 load1_0 0
xload1_0 load1_0 load1_0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_0 ibias2_0 ibias2_0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3_0 ibias3_0 ibias3_0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4_0 ibias4_0 ibias4_0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5_0 ibias5_0 ibias5_0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6_0 ibias6_0 ibias6_0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* conducting guess for the running core
.nodeset v(nbias0)=0.68 v(xcore0.pgate)=0.5 v(xcore0.pcasc)=0.27 v(xcore0.ncasc)=1.08 v(xcore0.branch2)=1.2 v(xcore0.degen)=0.09 v(xcore0.kick)=0

* supply ramp of 1 us with en high and pd low
vdd1 vdd1 0 pwl(0 0 1u {vdd})
ven1 en1 0 pwl(0 0 1u {vdd})
vpd1 pd1 0 0
xcontrol1 vdd1 0 en1 pd1 run1 run_b1 control
crun1 run1 0 1p
crun_b1 run_b1 0 1p
xcore1 vdd1 0 run1 run_b1 nbias1 ibias1_1 ibias2_1 ibias3_1 ibias4_1 ibias5_1 ibias6_1 ready1 ready_b1 bias_core
cwire_nbias1 nbias1 0 50f
vcore1 ibias1_1 load1_1 0
xload1_1 load1_1 load1_1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_1 ibias2_1 ibias2_1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3_1 ibias3_1 ibias3_1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4_1 ibias4_1 ibias4_1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5_1 ibias5_1 ibias5_1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6_1 ibias6_1 ibias6_1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pd released at 1 us with the supply present
vdd2 vdd2 0 {vdd}
ven2 en2 0 {vdd}
vpd2 pd2 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xcontrol2 vdd2 0 en2 pd2 run2 run_b2 control
crun2 run2 0 1p
crun_b2 run_b2 0 1p
xcore2 vdd2 0 run2 run_b2 nbias2 ibias1_2 ibias2_2 ibias3_2 ibias4_2 ibias5_2 ibias6_2 ready2 ready_b2 bias_core
cwire_nbias2 nbias2 0 50f
vcore2 ibias1_2 load1_2 0
xload1_2 load1_2 load1_2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_2 ibias2_2 ibias2_2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3_2 ibias3_2 ibias3_2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4_2 ibias4_2 ibias4_2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5_2 ibias5_2 ibias5_2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6_2 ibias6_2 ibias6_2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set appendwrite

* the start-up cases are held to the running core's current, checked to conduct,
* not to their own final current, which is only leakage in a core that never starts
op
let running_op = i(vcore0)
if running_op < 1u
  echo "error: running core not conducting"
  quit 1
end
set running_value = "$&running_op"

save i(vcore1) i(vcore2)
tran 1n 4u
let running = $running_value + 0*time
let core = i(vcore1)
write startup.raw core running
let core = i(vcore2)
write startup.raw core running
.endc
.end
