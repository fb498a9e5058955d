lpf3 largest forward body bias: wake-up from discharged nodes and a supply ramp
.include benches/levels.spice
.param ramp=1u

* wake-up: pd released at 0.2 us, nodes discharged in power-down
vddw vddw 0 {vdd}
venw enw 0 {vdd}
vpdw pdw 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
vswp swp 0 dc 0.95
vswn swn 0 dc 0.85
rswp swp inwp 1k
rswn swn inwn 1k
xwake vddw 0 inwp inwn outwp outwn enw pdw lpf3
clwp outwp 0 1p
clwn outwn 0 1p

* supply ramp from 0 V with en high and pd low
vddr vddr 0 pwl(0 0 {ramp} {vdd})
venr enr 0 pwl(0 0 {ramp} {vdd})
vpdr pdr 0 0
vsrp srp 0 pwl(0 0 {ramp} 0.95)
vsrn srn 0 pwl(0 0 {ramp} 0.85)
rsrp srp inrp 1k
rsrn srn inrn 1k
xramp vddr 0 inrp inrn outrp outrn enr pdr lpf3
clrp outrp 0 1p
clrn outrn 0 1p

.control
set num_threads=1
tran 2n 6u 0 2n
let fwd_xwake_n1p_pmos_source = v(xwake.xn1.foldp) - v(xwake.wellp1)
let fwd_xwake_n1p_pmos_drain = v(xwake.v1p) - v(xwake.wellp1)
let fwd_xwake_n1p_nmos_source = v(xwake.pwellp1) - v(xwake.xn1.sinkp)
let fwd_xwake_n1p_nmos_drain = v(xwake.pwellp1) - v(xwake.v1p)
let fwd_xwake_n1n_pmos_source = v(xwake.xn1.foldn) - v(xwake.welln1)
let fwd_xwake_n1n_pmos_drain = v(xwake.v1n) - v(xwake.welln1)
let fwd_xwake_n1n_nmos_source = v(xwake.pwelln1) - v(xwake.xn1.sinkn)
let fwd_xwake_n1n_nmos_drain = v(xwake.pwelln1) - v(xwake.v1n)
let fwd_xwake_n2p_pmos_source = v(xwake.xn2.foldp) - v(xwake.wellp2)
let fwd_xwake_n2p_pmos_drain = v(xwake.v2p) - v(xwake.wellp2)
let fwd_xwake_n2p_nmos_source = v(xwake.pwellp2) - v(xwake.xn2.sinkp)
let fwd_xwake_n2p_nmos_drain = v(xwake.pwellp2) - v(xwake.v2p)
let fwd_xwake_n2n_pmos_source = v(xwake.xn2.foldn) - v(xwake.welln2)
let fwd_xwake_n2n_pmos_drain = v(xwake.v2n) - v(xwake.welln2)
let fwd_xwake_n2n_nmos_source = v(xwake.pwelln2) - v(xwake.xn2.sinkn)
let fwd_xwake_n2n_nmos_drain = v(xwake.pwelln2) - v(xwake.v2n)
let fwd_xwake_n3p_pmos_source = v(xwake.xn3.foldp) - v(xwake.wellp3)
let fwd_xwake_n3p_pmos_drain = v(xwake.v3p) - v(xwake.wellp3)
let fwd_xwake_n3p_nmos_source = v(xwake.pwellp3) - v(xwake.xn3.sinkp)
let fwd_xwake_n3p_nmos_drain = v(xwake.pwellp3) - v(xwake.v3p)
let fwd_xwake_n3n_pmos_source = v(xwake.xn3.foldn) - v(xwake.welln3)
let fwd_xwake_n3n_pmos_drain = v(xwake.v3n) - v(xwake.welln3)
let fwd_xwake_n3n_nmos_source = v(xwake.pwelln3) - v(xwake.xn3.sinkn)
let fwd_xwake_n3n_nmos_drain = v(xwake.pwelln3) - v(xwake.v3n)
let fwd_xramp_n1p_pmos_source = v(xramp.xn1.foldp) - v(xramp.wellp1)
let fwd_xramp_n1p_pmos_drain = v(xramp.v1p) - v(xramp.wellp1)
let fwd_xramp_n1p_nmos_source = v(xramp.pwellp1) - v(xramp.xn1.sinkp)
let fwd_xramp_n1p_nmos_drain = v(xramp.pwellp1) - v(xramp.v1p)
let fwd_xramp_n1n_pmos_source = v(xramp.xn1.foldn) - v(xramp.welln1)
let fwd_xramp_n1n_pmos_drain = v(xramp.v1n) - v(xramp.welln1)
let fwd_xramp_n1n_nmos_source = v(xramp.pwelln1) - v(xramp.xn1.sinkn)
let fwd_xramp_n1n_nmos_drain = v(xramp.pwelln1) - v(xramp.v1n)
let fwd_xramp_n2p_pmos_source = v(xramp.xn2.foldp) - v(xramp.wellp2)
let fwd_xramp_n2p_pmos_drain = v(xramp.v2p) - v(xramp.wellp2)
let fwd_xramp_n2p_nmos_source = v(xramp.pwellp2) - v(xramp.xn2.sinkp)
let fwd_xramp_n2p_nmos_drain = v(xramp.pwellp2) - v(xramp.v2p)
let fwd_xramp_n2n_pmos_source = v(xramp.xn2.foldn) - v(xramp.welln2)
let fwd_xramp_n2n_pmos_drain = v(xramp.v2n) - v(xramp.welln2)
let fwd_xramp_n2n_nmos_source = v(xramp.pwelln2) - v(xramp.xn2.sinkn)
let fwd_xramp_n2n_nmos_drain = v(xramp.pwelln2) - v(xramp.v2n)
let fwd_xramp_n3p_pmos_source = v(xramp.xn3.foldp) - v(xramp.wellp3)
let fwd_xramp_n3p_pmos_drain = v(xramp.v3p) - v(xramp.wellp3)
let fwd_xramp_n3p_nmos_source = v(xramp.pwellp3) - v(xramp.xn3.sinkp)
let fwd_xramp_n3p_nmos_drain = v(xramp.pwellp3) - v(xramp.v3p)
let fwd_xramp_n3n_pmos_source = v(xramp.xn3.foldn) - v(xramp.welln3)
let fwd_xramp_n3n_pmos_drain = v(xramp.v3n) - v(xramp.welln3)
let fwd_xramp_n3n_nmos_source = v(xramp.pwelln3) - v(xramp.xn3.sinkn)
let fwd_xramp_n3n_nmos_drain = v(xramp.pwelln3) - v(xramp.v3n)
write bodybias.raw v(vddw) v(xwake.ready) v(xwake.release) v(vddr) v(xramp.ready) v(xramp.release) fwd_xwake_n1p_pmos_source fwd_xwake_n1p_pmos_drain fwd_xwake_n1p_nmos_source fwd_xwake_n1p_nmos_drain fwd_xwake_n1n_pmos_source fwd_xwake_n1n_pmos_drain fwd_xwake_n1n_nmos_source fwd_xwake_n1n_nmos_drain fwd_xwake_n2p_pmos_source fwd_xwake_n2p_pmos_drain fwd_xwake_n2p_nmos_source fwd_xwake_n2p_nmos_drain fwd_xwake_n2n_pmos_source fwd_xwake_n2n_pmos_drain fwd_xwake_n2n_nmos_source fwd_xwake_n2n_nmos_drain fwd_xwake_n3p_pmos_source fwd_xwake_n3p_pmos_drain fwd_xwake_n3p_nmos_source fwd_xwake_n3p_nmos_drain fwd_xwake_n3n_pmos_source fwd_xwake_n3n_pmos_drain fwd_xwake_n3n_nmos_source fwd_xwake_n3n_nmos_drain fwd_xramp_n1p_pmos_source fwd_xramp_n1p_pmos_drain fwd_xramp_n1p_nmos_source fwd_xramp_n1p_nmos_drain fwd_xramp_n1n_pmos_source fwd_xramp_n1n_pmos_drain fwd_xramp_n1n_nmos_source fwd_xramp_n1n_nmos_drain fwd_xramp_n2p_pmos_source fwd_xramp_n2p_pmos_drain fwd_xramp_n2p_nmos_source fwd_xramp_n2p_nmos_drain fwd_xramp_n2n_pmos_source fwd_xramp_n2n_pmos_drain fwd_xramp_n2n_nmos_source fwd_xramp_n2n_nmos_drain fwd_xramp_n3p_pmos_source fwd_xramp_n3p_pmos_drain fwd_xramp_n3p_nmos_source fwd_xramp_n3p_nmos_drain fwd_xramp_n3n_pmos_source fwd_xramp_n3n_pmos_drain fwd_xramp_n3n_nmos_source fwd_xramp_n3n_nmos_drain
.endc
.end
