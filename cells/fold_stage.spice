* shared folded-cascode output stage of one node; the body drivers sit beside it in the node
.subckt fold_stage vdd vss foldp foldn outp outn vbp vcp vcn vsink sinkp sinkn wellp welln pwellp pwelln run_b
* branch sources, 10 uA a side
xbp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos cascodes, each in its own n-well
xcp outp vcp foldp wellp sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcn outn vcp foldn welln sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos cascodes, each in its own p-well inside the deep n-well
xnp outp vcn sinkp pwellp sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnn outn vcn sinkn pwelln sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sinks, driven by the common-mode loop
* At 8/1 the sinks gave half of the input-referred noise. A w/l of 2 halves their gm.
* Each is four units of the CMFB's sink diode, so the two share one width bin of the kit.
xsp1 sinkp vsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 sinkp vsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3 sinkp vsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp4 sinkp vsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 sinkn vsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 sinkn vsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn3 sinkn vsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn4 sinkn vsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 0.1 pF to vss outweighs the deep n-well coupling, so a fast supply ramp cannot lift
* the p-wells before their holds conduct
xcwp pwellp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcwn pwelln vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* 0.1 pF to vdd makes the n-wells follow a supply ramp before their holds conduct
xcvp wellp vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcvn welln vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* outputs pulled low in power-down
xpdp outp run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn outn run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Fold nodes pulled low in power-down. Nothing else drives them there, and the bias clamps
* couple them up through the sources' and cascodes' gates, above their n-wells on vdd.
xpfp foldp run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpfn foldn run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Each sink node joined to its cascode's p-well in power-down: the cascode gate's clamp pulls
* the undriven sink node down within a nanosecond, faster than any hold can move the p-well's
* 0.1 pF, so the two fall together and the well's hold takes both to vss.
xeqp sinkp run_b pwellp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeqn sinkn run_b pwelln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fold_stage
