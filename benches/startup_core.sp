* bias core start-up with control in front

* kit corner, temperature and supply, written by benches/core_bench.py
.include corner.spice

* Gear integration, trapezoidal leaves a slow false drift of a few percent on the ammeters
.option method=gear

.include cells.spice

.param supply_start=0 ramp=1u pd_start=0 pd_release=1u pd_again=100u
vsupply vdd 0 pwl(0 {supply_start} {ramp} {vdd})
vcontrol_supply vdd vdd_control 0
vcore_supply vdd vdd_core 0
vpd pd 0 pwl(0 {pd_start} {pd_release} {pd_start} {pd_release+1n} 0 {pd_again} 0 {pd_again+1n} {vdd})

xcontrol vdd_control 0 vdd pd run run_b control
* run and run_b each drive about 1 pF of switch gates in the filter
crun run 0 1p
crun_b run_b 0 1p

xcore vdd_core 0 run run_b nbias ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ready ready_b bias_core

* unit loads, core current read on ibias1, ibias6 held by a source for the compliance sweep
vcore ibias1 load1 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 ibias2 ibias2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 ibias3 ibias3 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 ibias4 ibias4 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 ibias5 ibias5 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
voutput6 ibias6 0 0.68
* wire load estimate for the nbias line in the filter
cwire_nbias nbias 0 50f

* small-signal probe for the loop gain, no dc current
iprobe 0 nbias dc 0 ac 1

* conducting guess for the running point
.nodeset v(nbias)=0.68 v(xcore.pgate)=0.5 v(xcore.pcasc)=0.27 v(xcore.ncasc)=1.08 v(xcore.branch2)=1.2 v(xcore.degen)=0.09 v(xcore.kick)=0

.control
set num_threads=1
set appendwrite
shell rm -f startup_core.raw

* running point, checked to conduct
alterparam supply_start={vdd}
alterparam pd_start=0
reset
save all @m.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xcore.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xm2b.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xm2d.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xkick_pullup.msky130_fd_pr__pfet_01v8[id]
op
let running_op = i(vcore)
if running_op < 1u
  echo "error: running point not conducting"
  quit 1
end
set running_value = "$&running_op"
let half = 0.5*v(vdd)
set half_vdd = "$&half"
let top = v(vdd) - 0.45
set top_value = "$&top"
let edge_low = 0.1*v(vdd)
set low_value = "$&edge_low"
let edge_high = 0.9*v(vdd)
set high_value = "$&edge_high"
let gm1 = @m.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds1 = @m.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
let branch2_current = @m.xcore.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xm2b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xm2d.msky130_fd_pr__nfet_01v8_lvt[id]
let resistance = v(xcore.degen)/branch2_current
let gm_r = gm1*resistance
let startup_current = @m.xcore.xkick_pullup.msky130_fd_pr__pfet_01v8[id]
let core_supply = i(vcore_supply)
print running_op gm1 resistance gm_r v(nbias) v(ready) v(ready_b) startup_current core_supply
set gm_value = "$&gm1"
set gds_value = "$&gds1"

* loop gain of the beta multiplier from the impedance at nbias
ac dec 10 1k 1g
let impedance = mag(v(nbias))
let loop_gain = 1 - 1/(impedance*($gm_value + $gds_value))
meas ac loop_gain_dc find loop_gain at=1k
meas ac impedance_dc find impedance at=1k
meas ac impedance_peak max impedance

* output compliance from 0.5 V to vdd - 0.45 V
dc voutput6 0.5 $top_value 0.01
let output6 = i(voutput6)
meas dc output_at_load find output6 at=0.68
meas dc output_max max output6
meas dc output_min min output6
let compliance_spread = (output_max - output_min)/output_at_load
print compliance_spread

* supply ramp in 1 us
alterparam supply_start=0
alterparam ramp=1u
reset
save i(vcore) i(vcore_supply) i(vcontrol_supply) v(vdd) v(run) v(run_b) v(ready) v(ready_b) v(nbias)
tran 1n 3u
let running = $running_value + 0*time
let error = abs(i(vcore)/running - 1)
meas tran settled_ramp1 when error=0.05 cross=last
let startup_ramp1 = settled_ramp1 - 1u
meas tran current_at_ready_ramp1 find i(vcore) when v(ready)=$half_vdd rise=last
let ready_ratio_ramp1 = current_at_ready_ramp1/$running_value
print startup_ramp1 ready_ratio_ramp1
set curplottitle = "supply ramp in 1 us"
write startup_core.raw i(vcore) running v(vdd) v(run) v(ready) v(ready_b) v(nbias)

* supply ramp in 20 us
alterparam ramp=20u
reset
tran 5n 22u
let running = $running_value + 0*time
let error = abs(i(vcore)/running - 1)
meas tran settled_ramp20 when error=0.05 cross=last
let startup_ramp20 = settled_ramp20 - 20u
meas tran current_at_ready_ramp20 find i(vcore) when v(ready)=$half_vdd rise=last
let ready_ratio_ramp20 = current_at_ready_ramp20/$running_value
print startup_ramp20 ready_ratio_ramp20
set curplottitle = "supply ramp in 20 us"
write startup_core.raw i(vcore) running v(vdd) v(run) v(ready) v(ready_b) v(nbias)

* pd release with the supply present, pd asserted again at 2.5 us
alterparam supply_start={vdd}
alterparam ramp=1n
alterparam pd_start={vdd}
alterparam pd_release=1u
alterparam pd_again=2.5u
reset
tran 1n 3u
let running = $running_value + 0*time
let error = abs(i(vcore)/running - 1)
meas tran run_rise when v(run)=$half_vdd rise=1
meas tran settled_release when error=0.05 cross=last from=1u to=2.4u
let startup_release = settled_release - run_rise
meas tran current_at_ready_release find i(vcore) when v(ready)=$half_vdd rise=last
let ready_ratio_release = current_at_ready_release/$running_value
meas tran ready_fall when v(ready)=$half_vdd fall=1
meas tran run_fall when v(run)=$half_vdd fall=1
let ready_delay_off = ready_fall - run_fall
meas tran peak_release max i(vcore) from=1u to=2.4u
meas tran peak_time max_at i(vcore) from=1u to=2.4u
set peak_value = "$&peak_time"
meas tran dip_release min i(vcore) from=$peak_value to=2.4u
meas tran run_rise_time trig v(run) val=$low_value rise=1 targ v(run) val=$high_value rise=1
meas tran run_fall_time trig v(run) val=$high_value fall=1 targ v(run) val=$low_value fall=1
meas tran run_b_fall_time trig v(run_b) val=$high_value fall=1 targ v(run_b) val=$low_value fall=1
meas tran run_b_rise_time trig v(run_b) val=$low_value rise=1 targ v(run_b) val=$high_value rise=1
meas tran powerdown_core avg i(vcore_supply) from=0.5u to=0.95u
meas tran powerdown_output avg i(vcore) from=0.5u to=0.95u
meas tran powerdown_control avg i(vcontrol_supply) from=0.5u to=0.95u
print startup_release ready_ratio_release ready_delay_off peak_release/$running_value dip_release/$running_value
set curplottitle = "pd release"
write startup_core.raw i(vcore) running v(vdd) v(run) v(ready) v(ready_b) v(nbias)
.endc
.end
