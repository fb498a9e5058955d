lpf3 bias core: running point, loop gain, start-up and power-down
.option method=gear

* running core with its loads, read at the operating point and in ac
vdd0 vdd0 0 {vdd}
ven0 en0 0 {vdd}
vpd0 pd0 0 0
vsupply0 vdd0 vdd_core0 0
xcontrol0 vdd0 0 en0 pd0 run0 run_b0 control
crun0 run0 0 1p
crun_b0 run_b0 0 1p
xcore0 vdd_core0 0 run0 run_b0 nbias0 ibn0 icn0 isr0 icm0 ibn0 ibuf0 ready0 ready_b0 bias_core
* ibias1 and ibias5 both feed the tail line, as in the filter
vcore0 ibn0 tail0 0
xtail0a tail0 tail0 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail0b tail0 tail0 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail0c tail0 tail0 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail0d tail0 tail0 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* a pair device at one unit of tail current, the gm that the filter sees, on ibias4
* (ibias2 carries half a unit)
vpair0 icm0 pair0 0
xpair0 pair0 pair0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload0b icn0 icn0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload0c isr0 isr0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload0e ibuf0 ibuf0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire load estimate of the tail line in the filter
cwire_tail0 tail0 0 50f

* Testbench current sources on the follower gate (branch2) and on the mirror gate
* line (pgate), each run alone, give the return ratio of the diode loop at that cut.
* A third one on nbias gives the impedance there for the positive beta loop.
ibranch 0 xcore0.branch2 dc 0 ac 0
igate 0 xcore0.pgate dc 0 ac 0
inbias 0 nbias0 dc 0 ac 0

* supply ramps of 1 us and 20 us with en high and pd low
vdd1 vdd1 0 pwl(0 0 1u {vdd})
ven1 en1 0 pwl(0 0 1u {vdd})
vpd1 pd1 0 0
xcontrol1 vdd1 0 en1 pd1 run1 run_b1 control
crun1 run1 0 1p
crun_b1 run_b1 0 1p
xcore1 vdd1 0 run1 run_b1 nbias1 ibn1 icn1 isr1 icm1 ibn1 ibuf1 ready1 ready_b1 bias_core
vcore1 ibn1 tail1 0
xtail1a tail1 tail1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail1b tail1 tail1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail1c tail1 tail1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail1d tail1 tail1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload1b icn1 icn1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1c isr1 isr1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1d icm1 icm1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1e ibuf1 ibuf1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_tail1 tail1 0 50f

vdd2 vdd2 0 pwl(0 0 20u {vdd})
ven2 en2 0 pwl(0 0 20u {vdd})
vpd2 pd2 0 0
xcontrol2 vdd2 0 en2 pd2 run2 run_b2 control
crun2 run2 0 1p
crun_b2 run_b2 0 1p
xcore2 vdd2 0 run2 run_b2 nbias2 ibn2 icn2 isr2 icm2 ibn2 ibuf2 ready2 ready_b2 bias_core
vcore2 ibn2 tail2 0
xtail2a tail2 tail2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2b tail2 tail2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2c tail2 tail2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2d tail2 tail2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2b icn2 icn2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2c isr2 isr2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2d icm2 icm2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2e ibuf2 ibuf2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_tail2 tail2 0 50f

* pd released at 1 us with the supply present, asserted again at 2.5 us; the
* power-down currents are read on this copy before the release
vdd3 vdd3 0 {vdd}
ven3 en3 0 {vdd}
vpd3 pd3 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2.5u 0 2.501u {vdd})
vsupply3 vdd3 vdd_core3 0
vcontrol3 vdd3 vdd_control3 0
xcontrol3 vdd_control3 0 en3 pd3 run3 run_b3 control
crun3 run3 0 1p
crun_b3 run_b3 0 1p
xcore3 vdd_core3 0 run3 run_b3 nbias3 ibn3 icn3 isr3 icm3 ibn3 ibuf3 ready3 ready_b3 bias_core
vcore3 ibn3 tail3 0
xtail3a tail3 tail3 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3b tail3 tail3 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3c tail3 tail3 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3d tail3 tail3 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3b icn3 icn3 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3c isr3 isr3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3d icm3 icm3 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3e ibuf3 ibuf3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_tail3 tail3 0 50f

* conducting guess for the running core
.nodeset v(nbias0)=0.68 v(xcore0.pgate)={vdd-1.32} v(xcore0.branch2)={vdd-0.66} v(xcore0.pcasc)={vdd-1.53} v(xcore0.kick)=0 v(xcore0.degen)=0.09

.control
set num_threads=1

* running point, checked to conduct
save all @m.xcore0.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcore0.xm1b.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcore0.xm1c.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcore0.xm1d.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcore0.xm1e.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xcore0.xm1a.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xcore0.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore0.xm2_casc.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpair0.msky130_fd_pr__nfet_01v8_lvt[gm]
op
let tail_current = i(vcore0)
if tail_current < 4u
  echo "error: running point not conducting"
  quit 1
end
let unit_current_ua = 1e6*tail_current/4
* M1 is five pair units and each unit core has four M2 units
let gm_m1 = @m.xcore0.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xcore0.xm1b.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xcore0.xm1c.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xcore0.xm1d.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xcore0.xm1e.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_m1 = 5*@m.xcore0.xm1a.msky130_fd_pr__nfet_01v8_lvt[gds]
let gm_m1_us = 1e6*gm_m1
let r_kohm = v(xcore0.degen)/@m.xcore0.xm2_casc.msky130_fd_pr__nfet_01v8_lvt[id]/1e3
let gm_r = gm_m1*r_kohm*1e3
let gm_pair_us = 1e6*@m.xpair0.msky130_fd_pr__nfet_01v8_lvt[gm]
let r_unit = v(xcore0.degen)/(4*@m.xcore0.xm2a.msky130_fd_pr__nfet_01v8_lvt[id])
let gm_pair_r = gm_pair_us*1e-6*r_unit
let core_supply_ua = 1e6*i(vsupply0)
let vsd_mirror = v(vdd0) - v(xcore0.pmid2)
print unit_current_ua gm_m1_us r_kohm gm_r gm_pair_us gm_pair_r core_supply_ua vsd_mirror
set running_value = "$&tail_current"
set gm_value = "$&gm_m1"
set gds_value = "$&gds_m1"
let half = 0.5*v(vdd0)
set half_vdd = "$&half"

* diode loop: T = -(v(pgate)/v(branch2) with the branch2 source) * (v(branch2)/v(pgate) with the pgate source)
alter ibranch acmag = 1
ac dec 20 1k 1g
let forward = v(xcore0.pgate)/v(xcore0.branch2)
set dot_forward = ".forward"
set forward_vector = "$curplot$dot_forward"
alter ibranch acmag = 0
alter igate acmag = 1
ac dec 20 1k 1g
let back = v(xcore0.branch2)/v(xcore0.pgate)
let loop = -1*$forward_vector*back
let loop_mag = mag(loop)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_gain_db find loop_db at=1k
meas ac crossover_hz when loop_mag=1 fall=1
meas ac crossing_phase find loop_phase when loop_mag=1 fall=1
let phase_margin_deg = 180 + crossing_phase
let crossover_mhz = crossover_hz/1e6
print phase_margin_deg crossover_mhz

* positive beta loop, from the impedance at nbias against the M1 diode alone
alter igate acmag = 0
alter inbias acmag = 1
ac dec 20 1k 1g
let impedance = mag(v(nbias0))
let beta_loop = 1 - 1/(impedance*($gm_value + $gds_value))
meas ac beta_loop_dc find beta_loop at=1k
meas ac impedance_dc find impedance at=1k
meas ac impedance_peak max impedance
let impedance_peaking = impedance_peak/impedance_dc
print beta_loop_dc impedance_peaking

* start-up on the ramps and after the pd release, to within 5% of the running current
tran 2n 22u
let running = $running_value + 0*time
let error1 = abs(i(vcore1)/running - 1)
meas tran settled_ramp1 when error1=0.05 cross=last
let startup_ramp1_us = 1e6*(settled_ramp1 - 1u)
let error2 = abs(i(vcore2)/running - 1)
meas tran settled_ramp20 when error2=0.05 cross=last
* the slow ramp settles before it ends, so its figure is the supply at that moment
meas tran ramp20_settled_vdd find v(vdd2) at=settled_ramp20
let error3 = abs(i(vcore3)/running - 1)
meas tran run_rise when v(run3)=$half_vdd rise=1
meas tran settled_release when error3=0.05 cross=last from=1u to=2.45u
let startup_release_us = 1e6*(settled_release - run_rise)
meas tran peak_release max i(vcore3) from=1u to=2.45u
let release_peak = peak_release/$running_value
meas tran current_at_ready find i(vcore3) when v(ready3)=$half_vdd rise=1
let ready_share = current_at_ready/$running_value
meas tran ready_fall when v(ready3)=$half_vdd fall=1
meas tran run_fall when v(run3)=$half_vdd fall=1
let ready_delay_ns = 1e9*(ready_fall - run_fall)
meas tran pd_core avg i(vsupply3) from=0.5u to=0.95u
meas tran pd_control avg i(vcontrol3) from=0.5u to=0.95u
meas tran pd_output avg i(vcore3) from=0.5u to=0.95u
let powerdown_core_na = 1e9*pd_core
let powerdown_control_na = 1e9*pd_control
let powerdown_output_na = 1e9*pd_output
print startup_ramp1_us ramp20_settled_vdd startup_release_us release_peak ready_share ready_delay_ns
print powerdown_core_na powerdown_control_na powerdown_output_na
.endc
.end
