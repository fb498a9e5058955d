lpf3 pair transfer at the node common mode, for the linear range on a dc level
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0
xctl vdd 0 en pd run run_b control
xcore vdd 0 run run_b nbias ibna icn isr icm ibnb ibuf ready ready_b bias_core
vsa ibna ibn 0
vsb ibnb ibn 0
xbias vdd 0 ibn icn isr icm vbp vcp vrefp vrefn ready ready_b release release_b bias_cascode

* a tail line of twice the width on one core former
f16 vdd vbn16 vsa 0.5
x16 vbn16 vbn16 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1

* former pair as it stood before the tails were widened, and variants of it
.subckt variant vdd vss inp inn foldp foldn vbn wp=2 wt=8 lr=3.55
xa foldn inp taila vss sky130_fd_pr__nfet_01v8_lvt w={wp} l=1
xb foldp inn tailb vss sky130_fd_pr__nfet_01v8_lvt w={wp} l=1
xrd taila tailb vss sky130_fd_pr__res_high_po_0p35 l={lr}
xta taila vbn vss vss sky130_fd_pr__nfet_01v8_lvt w={wt} l=1
xtb tailb vbn vss vss sky130_fd_pr__nfet_01v8_lvt w={wt} l=1
.ends

* differential ramp about the node common mode, slow enough to be static
.subckt drive icm vdiff p n shift=0
ep centre 0 icm 0 1
vshift shifted centre {shift}
e1 p shifted vdiff 0 0.5
e2 n shifted vdiff 0 -0.5
.ends
vramp vdiff 0 pwl(0 0 5u 0 6u -0.4 86u 0.4)
xdrive icm vdiff inp inn drive
xdrive_high icm vdiff inp_high inn_high drive shift=0.1
vfold fold 0 {vdd-0.3}

* drawn pair, the fold nodes held by sources that read its current
vcellp fold cellp 0
vcelln fold celln 0
xcell vdd 0 inp inn cellp celln vbp ibn pair

vformerp fold formerp 0
vformern fold formern 0
xformer vdd 0 inp inn formerp formern ibn variant

* headroom: common mode 0.1 V higher, or tails of twice the width
vhighp fold highp 0
vhighn fold highn 0
xhigh vdd 0 inp_high inn_high highp highn ibn variant
vwidep fold widep 0
vwiden fold widen 0
xwide vdd 0 inp inn widep widen vbn16 variant wt=16

* deeper degeneration at the same current
vdeepp fold deepp 0
vdeepn fold deepn 0
xdeep vdd 0 inp inn deepp deepn ibn variant wp=16 lr=12

* 1.5 and 2 times the current, strip set for the same gm
vx15p fold x15p 0
vx15n fold x15n 0
xx15 vdd 0 inp inn x15p x15n ibn variant wt=12 lr=7
vx20p fold x20p 0
vx20n fold x20n 0
xx20 vdd 0 inp inn x20p x20n ibn variant wt=16 lr=10

.control
set num_threads=1
tran 0.1u 86u 6u 0.1u
write pair_transfer.raw v(inp) v(inn) v(inp_high) v(inn_high) v(xcell.taila) v(xhigh.taila)
+ i(vcellp) i(vcelln) i(vformerp) i(vformern) i(vhighp) i(vhighn) i(vwidep) i(vwiden) i(vdeepp) i(vdeepn)
+ i(vx15p) i(vx15n) i(vx20p) i(vx20n)
.endc
.end
