.subckt buffer vdd vss inp inn outp outn ibias run run_b

* followers, body on source in own p-well
* wide for gm into the load, l=0.35 for gds well below gm
xfollow_p drain_p inp outp outp sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfollow_n drain_n inn outn outn sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* drain switches
* l=0.5 because a short switch leaks heavily at ff and 85 C once the follower conducts
xsupply_p drain_p run_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsupply_n drain_n run_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* p-wells of 20 x 6 um in a deep n-well on vdd
* p-well to deep n-well junction as a capacitor estimate; the kit's pw2dn diode carries a
* picohm series resistance in the combined models, which upsets ngspice
cwell_p outp vdd 44f
cwell_n outn vdd 44f

* bias reference
* lvt pass keeps the ibias pin close to the reference gate at ss
xpass ibias run bias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half a unit on twice the sinks' length, so each sink carries about one unit; long like
* the sinks, whose vdsat (0.22 V at ss and 85 C) still leaves 0.13 V of margin
xreference bias bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sinks, two units per side (about 20 uA at tt): follower gm of 0.39 mS against gds 4.7 uS,
* gain -0.14 dB and the pole near 58 MHz. Four units cost 41 uA more and pull a sampling
* capacitor precharged high down faster. 8/4 rather than the 4/1 unit, because two 4/1 sinks
* a side raised the filter's noise by 1 to 1.7 % (flicker noise over the lower follower gm).
xsink_p1 outp bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink_p2 outp bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink_n1 outn bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink_n2 outn bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down pulls, small because they only move the load charge and leakage
xclamp_bias bias run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_p outp run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_n outn run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
cwire_p outp vss 10f
cwire_n outn vss 10f
cwire_ibias ibias vss 20f

.ends buffer
