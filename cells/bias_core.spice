.subckt bias_core vdd vss run run_b nbias ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ready ready_b

* beta multiplier, nmos side
* M1 is five pair units in parallel and M2 twenty (k = 4), each its own instance, so
* the core is five unit cores averaged. A larger k, a longer M1 or stacked units bend
* gm*r over temperature and process and widen the corner spread of the cutoff past the
* window, so the matching is bought with current instead.
xm1a nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1c nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1d nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1e nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2e m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2f m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2g m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2h m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2i m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2j m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2k m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2l m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2m m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2n m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2o m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2p m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2q m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2r m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2s m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2t m2_drain nbias degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ten strings of four 3.55 um strips, 1.8 kohm at tt
* Keep the strips short. Their heads are a sixth of r and carry no temperature
* coefficient, and long strips widen the cutoff spread between 85 C and -40 C by 1.3%.
xr1a degen r1_1 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr1b r1_1 r1_2 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr1c r1_2 r1_3 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr1d r1_3 vss vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr2a degen r2_1 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr2b r2_1 r2_2 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr2c r2_2 r2_3 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr2d r2_3 vss vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr3a degen r3_1 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr3b r3_1 r3_2 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr3c r3_2 r3_3 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr3d r3_3 vss vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr4a degen r4_1 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr4b r4_1 r4_2 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr4c r4_2 r4_3 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr4d r4_3 vss vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr5a degen r5_1 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr5b r5_1 r5_2 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr5c r5_2 r5_3 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr5d r5_3 vss vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr6a degen r6_1 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr6b r6_1 r6_2 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr6c r6_2 r6_3 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr6d r6_3 vss vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr7a degen r7_1 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr7b r7_1 r7_2 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr7c r7_2 r7_3 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr7d r7_3 vss vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr8a degen r8_1 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr8b r8_1 r8_2 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr8c r8_2 r8_3 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr8d r8_3 vss vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr9a degen r9_1 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr9b r9_1 r9_2 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr9c r9_2 r9_3 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr9d r9_3 vss vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr10a degen r10_1 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr10b r10_1 r10_2 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr10c r10_2 r10_3 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xr10d r10_3 vss vss sky130_fd_pr__res_high_po_0p35 l=3.55
* holds the m2 drain still against supply, m2 dibl would move gm
xm2_casc branch2 ncasc m2_drain vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pmos mirror, branch 2 diode
* The diode is closed through the follower xfollow so that branch2 sits one
* vgs above pgate, which leaves room for the nmos cascode at ss and 1.62 V.
* unit mirror device, every pgate device is this unit so the copies stay exact
xp2a pmid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2b pmid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2c pmid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2d pmid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2e pmid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* one cascode for the five units, 16/1 a unit, four times the mirror's W/L so both
* levels stay saturated at ss and ff
xp2_casc branch2 pcasc pmid2 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* level shift into the mirror gate line
xfollow vdd branch2 pgate vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* follower load, two units for the heavier gate line
xfollow_load1 pgate nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_load2 pgate nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Branch2 is a high-impedance node that drives the pgate line (about 7 pF) through
* the follower, a two-pole loop. The capacitor makes branch2 the dominant pole.
xcomp branch2 vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56

* pmos mirror, branch 1 into m1, same units and cascode
xp1a pmid1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1b pmid1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1c pmid1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1d pmid1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1e pmid1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1_casc nbias pcasc pmid1 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* pmos cascode bias
* narrow diode, sets the mirror drop near 0.35 V at tt and 0.23 V at ss
xpcasc_diode pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=2 ad=0.493 as=0.493 pd=3.98 ps=3.98
* one unit
xpcasc_sink pcasc nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos cascode bias, half-unit copy
xp3 pmid3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3_casc ncasc pcasc pmid3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak diode, 1.11 V at tt, puts m2_drain near 0.45 V
xncasc_diode ncasc ncasc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs, cascoded copies, two units each on ibias1 and ibias5 for the tail line; half-unit
* copies on ibias2 and ibias3 for the nmos cascode gate and its replica, and on ibias6 for the
* buffer's reference
xpo1a pmid_out1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo1b pmid_out1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo1_casc ibias1 pcasc pmid_out1 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpo2 pmid_out2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo2_casc ibias2 pcasc pmid_out2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo3 pmid_out3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo3_casc ibias3 pcasc pmid_out3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo4 pmid_out4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo4_casc ibias4 pcasc pmid_out4 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo5a pmid_out5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo5b pmid_out5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo5_casc ibias5 pcasc pmid_out5 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpo6 pmid_out6 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo6_casc ibias6 pcasc pmid_out6 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* long switch to cut power-down leakage
xkick_switch kick_supply run_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Weak pull-up on ncasc. It is strong while ncasc is low at start, and once ncasc sits
* near 1.1 V it still passes 0.74 nA at tt and 16 nA at ff, which the sense outweighs.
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
* A half-unit copy is compared with two m2 units on 1.5 times the resistance that two
* core units see (18 kohm). The replica sinks more than the copy below about 60 % of
* the running current and less above it.
* half-unit copy
xpr pmid_ready pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr_casc ready_sense pcasc pmid_ready vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two m2 units
xreplica_a ready_sense nbias replica_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_b ready_sense nbias replica_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* six core strips
xrr1 replica_source replica_mid1 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xrr2 replica_mid1 replica_mid2 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xrr3 replica_mid2 replica_mid3 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xrr4 replica_mid3 replica_mid4 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xrr5 replica_mid4 replica_mid5 vss sky130_fd_pr__res_high_po_0p35 l=3.55
xrr6 replica_mid5 vss vss sky130_fd_pr__res_high_po_0p35 l=3.55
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

* wire load estimates, gate lines across the mirror columns
cwire_pgate pgate vss 20f
cwire_pcasc pcasc vss 10f
cwire_nbias nbias vss 10f

.ends bias_core
