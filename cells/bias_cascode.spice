* bias lines of the transconductors, from core unit currents and replica branches
.subckt bias_cascode vdd vss vbn vcn vsr vcm vbp vcp vrefp vrefn ready ready_b release release_b
* core currents enter at vbn (four units), vcn and vsr (half a unit each) and vcm (one unit)

* tail line, four tail units on four core units
xdn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn2 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn3 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn4 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* source line, two source units in parallel, which every fold source copies
* The line runs as a replica of one pair side, so each fold source returns its own tail's
* current at every corner. The tail copy sits under pair devices at the pair's current
* density on the common-mode line, and the source copy under the pmos replica cascode,
* whose source vrefp sets where the body drivers hold the fold nodes. Node 1's fold sources
* carry five of their branch's units, so this line's mismatch sets most of node 1's CMFB share
* spread, and it takes two whole units in their own bins.
xmbp1 rtail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbp2 rtail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpair1 vbp vcm rtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpair2 vbp vcm rtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp1 vrefp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp2 vrefp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pmos replica cascode at 3/4 of the cascodes' width for its current, so the real cascodes
* rest slightly reverse biased
xrpc1 vbp vcp vrefp vrefp sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrpc2 vbp vcp vrefp vrefp sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pmos cascode gate, long diode puts the fold node near vdd - 0.3 V
* Half a tail unit is enough for a gate line. A 2/2 diode on it sat 21 to 33 mV above the
* former 4/2 diode on a full unit (the narrow pfet is stronger), a 4/4 diode within 11 mV.
xmcp vcp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos cascode gate, long diode puts the sink drain near 0.3 V; on half a unit the diode is
* twice as long (a 0.5/2 diode moved vcn by up to 27 mV over the corners, this one 7 mV)
xdcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nmos replica in its own p-well on half a unit, at 7/8 of the cascode's width for its current,
* so the cascodes rest near zero body bias. At 3/4 the p-wells of nodes 2 and 3 sat on vss at ss_hot.
xrnc rnd vcn vrefn vrefn sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.5 ad=0.51 as=0.51 pd=4.08 ps=4.08
* sink and its diode at the fold-stage sinks' length
xrns vrefn vsr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdsr vsr vsr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Diode load, so only the sink sets the replica current. It is lvt because a standard pfet diode
* took 1.29 V at ss and -40 C and left the replica cascode in triode.
xrnd rnd rnd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p-well to deep n-well junction as a capacitor estimate; the kit's pw2dn diode carries a
* picohm series resistance in the combined models, which upsets ngspice
cdwr vrefn vdd 10f

* common-mode reference: a pair unit's vgs over 0.2 V, so the tails keep their headroom
xdcm vcm vcm cmr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcm cmr vss vss sky130_fd_pr__res_high_po_0p35 l=18

* well release: a narrow long pmos on the source line (about 0.5 uA) charges 0.13 pF of mim
* once the core is ready, so the cascode wells go to their drivers only after the bias lines
* have settled; a mos capacitor here was too small below threshold and released early at ff.
* The ladder nodes are preset from the input until the release, so the release sets the
* wake-up. A 6 um mim released during the 1 us supply ramp of the body bias testbench and
* forward biased node 1's pmos wells by 0.53 V at ff.
xtchg timer vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtcap timer vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xtrst timer ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Once the first inverter starts to switch, this pulls the timer to vdd, so the slow ramp
* cannot leave release_b near mid-rail. Without it the release line dipped twice to half the
* supply within 50 ns of rising. The reset device outdrives it.
xtfb timer release_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p release_b timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1n release_b timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p release release_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n release release_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* lines held off until the core is ready, so its start-up kick never reaches the filter
xoffn vbn ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffp vbp ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffcp vcp ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffcn vcn ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffsr vsr ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffcm vcm ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bias_cascode
