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
let fwd_xwake_n1p_pmos_source = v(xwake.xn1.foldp) - v(xwake.xn1.wellp)
let fwd_xwake_n1p_pmos_drain = v(xwake.v1p) - v(xwake.xn1.wellp)
let fwd_xwake_n1p_nmos_source = v(xwake.xn1.pwellp) - v(xwake.xn1.sinkp)
let fwd_xwake_n1p_nmos_drain = v(xwake.xn1.pwellp) - v(xwake.v1p)
let fwd_xwake_n1n_pmos_source = v(xwake.xn1.foldn) - v(xwake.xn1.welln)
let fwd_xwake_n1n_pmos_drain = v(xwake.v1n) - v(xwake.xn1.welln)
let fwd_xwake_n1n_nmos_source = v(xwake.xn1.pwelln) - v(xwake.xn1.sinkn)
let fwd_xwake_n1n_nmos_drain = v(xwake.xn1.pwelln) - v(xwake.v1n)
let fwd_xwake_n2p_pmos_source = v(xwake.xn2.foldp) - v(xwake.xn2.wellp)
let fwd_xwake_n2p_pmos_drain = v(xwake.v2p) - v(xwake.xn2.wellp)
let fwd_xwake_n2p_nmos_source = v(xwake.xn2.pwellp) - v(xwake.xn2.sinkp)
let fwd_xwake_n2p_nmos_drain = v(xwake.xn2.pwellp) - v(xwake.v2p)
let fwd_xwake_n2n_pmos_source = v(xwake.xn2.foldn) - v(xwake.xn2.welln)
let fwd_xwake_n2n_pmos_drain = v(xwake.v2n) - v(xwake.xn2.welln)
let fwd_xwake_n2n_nmos_source = v(xwake.xn2.pwelln) - v(xwake.xn2.sinkn)
let fwd_xwake_n2n_nmos_drain = v(xwake.xn2.pwelln) - v(xwake.v2n)
let fwd_xwake_n3p_pmos_source = v(xwake.xn3.foldp) - v(xwake.xn3.wellp)
let fwd_xwake_n3p_pmos_drain = v(xwake.v3p) - v(xwake.xn3.wellp)
let fwd_xwake_n3p_nmos_source = v(xwake.xn3.pwellp) - v(xwake.xn3.sinkp)
let fwd_xwake_n3p_nmos_drain = v(xwake.xn3.pwellp) - v(xwake.v3p)
let fwd_xwake_n3n_pmos_source = v(xwake.xn3.foldn) - v(xwake.xn3.welln)
let fwd_xwake_n3n_pmos_drain = v(xwake.v3n) - v(xwake.xn3.welln)
let fwd_xwake_n3n_nmos_source = v(xwake.xn3.pwelln) - v(xwake.xn3.sinkn)
let fwd_xwake_n3n_nmos_drain = v(xwake.xn3.pwelln) - v(xwake.v3n)
let fwd_xramp_n1p_pmos_source = v(xramp.xn1.foldp) - v(xramp.xn1.wellp)
let fwd_xramp_n1p_pmos_drain = v(xramp.v1p) - v(xramp.xn1.wellp)
let fwd_xramp_n1p_nmos_source = v(xramp.xn1.pwellp) - v(xramp.xn1.sinkp)
let fwd_xramp_n1p_nmos_drain = v(xramp.xn1.pwellp) - v(xramp.v1p)
let fwd_xramp_n1n_pmos_source = v(xramp.xn1.foldn) - v(xramp.xn1.welln)
let fwd_xramp_n1n_pmos_drain = v(xramp.v1n) - v(xramp.xn1.welln)
let fwd_xramp_n1n_nmos_source = v(xramp.xn1.pwelln) - v(xramp.xn1.sinkn)
let fwd_xramp_n1n_nmos_drain = v(xramp.xn1.pwelln) - v(xramp.v1n)
let fwd_xramp_n2p_pmos_source = v(xramp.xn2.foldp) - v(xramp.xn2.wellp)
let fwd_xramp_n2p_pmos_drain = v(xramp.v2p) - v(xramp.xn2.wellp)
let fwd_xramp_n2p_nmos_source = v(xramp.xn2.pwellp) - v(xramp.xn2.sinkp)
let fwd_xramp_n2p_nmos_drain = v(xramp.xn2.pwellp) - v(xramp.v2p)
let fwd_xramp_n2n_pmos_source = v(xramp.xn2.foldn) - v(xramp.xn2.welln)
let fwd_xramp_n2n_pmos_drain = v(xramp.v2n) - v(xramp.xn2.welln)
let fwd_xramp_n2n_nmos_source = v(xramp.xn2.pwelln) - v(xramp.xn2.sinkn)
let fwd_xramp_n2n_nmos_drain = v(xramp.xn2.pwelln) - v(xramp.v2n)
let fwd_xramp_n3p_pmos_source = v(xramp.xn3.foldp) - v(xramp.xn3.wellp)
let fwd_xramp_n3p_pmos_drain = v(xramp.v3p) - v(xramp.xn3.wellp)
let fwd_xramp_n3p_nmos_source = v(xramp.xn3.pwellp) - v(xramp.xn3.sinkp)
let fwd_xramp_n3p_nmos_drain = v(xramp.xn3.pwellp) - v(xramp.v3p)
let fwd_xramp_n3n_pmos_source = v(xramp.xn3.foldn) - v(xramp.xn3.welln)
let fwd_xramp_n3n_pmos_drain = v(xramp.v3n) - v(xramp.xn3.welln)
let fwd_xramp_n3n_nmos_source = v(xramp.xn3.pwelln) - v(xramp.xn3.sinkn)
let fwd_xramp_n3n_nmos_drain = v(xramp.xn3.pwelln) - v(xramp.v3n)
write bodybias.raw fwd_xwake_n1p_pmos_source fwd_xwake_n1p_pmos_drain fwd_xwake_n1p_nmos_source fwd_xwake_n1p_nmos_drain fwd_xwake_n1n_pmos_source fwd_xwake_n1n_pmos_drain fwd_xwake_n1n_nmos_source fwd_xwake_n1n_nmos_drain fwd_xwake_n2p_pmos_source fwd_xwake_n2p_pmos_drain fwd_xwake_n2p_nmos_source fwd_xwake_n2p_nmos_drain fwd_xwake_n2n_pmos_source fwd_xwake_n2n_pmos_drain fwd_xwake_n2n_nmos_source fwd_xwake_n2n_nmos_drain fwd_xwake_n3p_pmos_source fwd_xwake_n3p_pmos_drain fwd_xwake_n3p_nmos_source fwd_xwake_n3p_nmos_drain fwd_xwake_n3n_pmos_source fwd_xwake_n3n_pmos_drain fwd_xwake_n3n_nmos_source fwd_xwake_n3n_nmos_drain fwd_xramp_n1p_pmos_source fwd_xramp_n1p_pmos_drain fwd_xramp_n1p_nmos_source fwd_xramp_n1p_nmos_drain fwd_xramp_n1n_pmos_source fwd_xramp_n1n_pmos_drain fwd_xramp_n1n_nmos_source fwd_xramp_n1n_nmos_drain fwd_xramp_n2p_pmos_source fwd_xramp_n2p_pmos_drain fwd_xramp_n2p_nmos_source fwd_xramp_n2p_nmos_drain fwd_xramp_n2n_pmos_source fwd_xramp_n2n_pmos_drain fwd_xramp_n2n_nmos_source fwd_xramp_n2n_nmos_drain fwd_xramp_n3p_pmos_source fwd_xramp_n3p_pmos_drain fwd_xramp_n3p_nmos_source fwd_xramp_n3p_nmos_drain fwd_xramp_n3n_pmos_source fwd_xramp_n3n_pmos_drain fwd_xramp_n3n_nmos_source fwd_xramp_n3n_nmos_drain
.endc
.end
