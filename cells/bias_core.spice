.subckt bias_core vdd vss run run_b nbias ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ready ready_b

* beta multiplier, nmos side
* unit device, gm 96 uS at 10.4 uA
xm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* k = 4 units, gm*r near 0.86
xm2a m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two equal segments, 9.0 kohm total at tt
xr1 degen degen_mid vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr2 degen_mid vss vss sky130_fd_pr__res_high_po_0p35 l=3.55
* holds the m2 drain still against supply, m2 dibl would move gm
xm2_casc branch2 ncasc m2_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos mirror, branch 2 diode
* The diode is closed through the follower xfollow so that branch2 sits one
* vgs above pgate, which leaves room for the nmos cascode at ss and 1.62 V.
* unit mirror device, low vsg for headroom
xp2 pmid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit cascode
xp2_casc branch2 pcasc pmid2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* level shift into the mirror gate line
xfollow vdd branch2 pgate vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* follower load, one unit
xfollow_load pgate nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Branch2 is a high-impedance node that drives the large pgate line through
* the follower, a two-pole loop. The capacitor makes branch2 the dominant pole.
xcomp branch2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* pmos mirror, branch 1 into m1, same unit and cascode
xp1 pmid1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1_casc nbias pcasc pmid1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos cascode bias
* narrow diode, sets the mirror drop near 0.27 V at tt
xpcasc_diode pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one unit
xpcasc_sink pcasc nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos cascode bias, unit copy
xp3 pmid3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3_casc ncasc pcasc pmid3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak diode, 1.08 V at tt, puts m2_drain near 0.42 V
xncasc_diode ncasc ncasc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit outputs, cascoded copies
xpo1 pmid_out1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo1_casc ibias1 pcasc pmid_out1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo2 pmid_out2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo2_casc ibias2 pcasc pmid_out2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo3 pmid_out3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo3_casc ibias3 pcasc pmid_out3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo4 pmid_out4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo4_casc ibias4 pcasc pmid_out4 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo5 pmid_out5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo5_casc ibias5 pcasc pmid_out5 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo6 pmid_out6 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo6_casc ibias6 pcasc pmid_out6 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* long switch to cut power-down leakage
xkick_switch kick_supply run_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-up, gate on ncasc so it is off once the core runs
xkick_pullup kick ncasc kick_supply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit sense, wins over the pull-up well below the running nbias
xkick_sense kick nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum clamp
xkick_clamp kick run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong pull-downs on both pmos gate lines
xkick_pgate pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_pcasc pcasc kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Branch2 is lifted toward its running level while the kick lasts, because
* charging the compensation capacitor from zero set the start-up time.
xkick_branch2 vdd kick branch2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps, minimum switches
xnbias_clamp nbias run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgate_clamp pgate run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcasc_clamp pcasc run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A floating ncasc coupled up during supply ramps and held the kick pull-up off.
xncasc_clamp ncasc run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready detector
* A unit copy is compared with a replica of m2 on 1.5 r. The replica sinks
* more than the copy below about 60 % of the running current and less above it.
* unit copy
xpr pmid_ready pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr_casc ready_sense pcasc pmid_ready vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* four units as m2
xreplica_a ready_sense nbias replica_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_b ready_sense nbias replica_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_c ready_sense nbias replica_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_d ready_sense nbias replica_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three segments of the core resistor
xrr1 replica_source replica_mid1 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xrr2 replica_mid1 replica_mid2 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xrr3 replica_mid2 vss vss sky130_fd_pr__res_high_po_0p35 l=3.55
* minimum clamp
xready_clamp ready_sense run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready logic, ready = sense and not kick and run
* minimum inverter
xsense_inv_p ready_sense_b ready_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_inv_n ready_sense_b ready_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* three pull-ups in series at full width
xnor_pa nor_mid1 ready_sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_pb nor_mid2 kick nor_mid1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_pc ready_int run_b nor_mid2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_na ready_int ready_sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_nb ready_int kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_nc ready_int run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverters, small loads
xready_b_p ready_b ready_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_b_n ready_b ready_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel, ready sits low in power-down and a short device leaks
xready_p ready ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_n ready ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates, gate lines across ten mirror columns
cwire_pgate pgate vss 10f
cwire_pcasc pcasc vss 10f

.ends bias_core
