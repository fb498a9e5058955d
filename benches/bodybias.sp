lpf3 largest forward body bias, in five cases of supply and pin order
.include benches/levels.spice
* The figure is the largest forward voltage of each cascode's source and drain against its
* own well, over the whole transient of every case. en is high in each case.
*   1 wake: pd falls at 0.2 us, the nodes discharged in power-down
*   2 ramp: vdd, en and the inputs rise from 0 V in 1 us, pd low
*   3 cycle_short: woken as in 1 and settled, then pd high for 50 ns at 3 us and released
*   4 cycle_long: as 3, with pd high for 5 us
*   5 pd_pulse: as 1, with pd high again for 50 ns at 0.5 us, mid-wake (the wake-up
*     testbench's order)
* Cases 3 to 5 take steps of at most 0.25 ns, because the sink nodes fall within about 1 ns
* of pd rising while their p-wells still hold the running level.
.param ramp=0 pd0=1 pd1=0 t1=3u t2=3.05u
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
ven en 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vpd pd 0 pwl(0 {vdd*pd0} 0.2u {vdd*pd0} 0.201u 0 {t1} 0 {t1+1n} {vdd*pd1} {t2} {vdd*pd1} {t2+1n} 0)
vsp sp 0 pwl(0 {0.95*(1-ramp)} 1u 0.95)
vsn sn 0 pwl(0 {0.85*(1-ramp)} 1u 0.85)
rsp sp inp 1k
rsn sn inn 1k
xdut vdd 0 inp inn outp outn en pd lpf3
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
set appendwrite
save v(xdut.xn1.foldp) v(xdut.wellp1) v(xdut.v1p) v(xdut.pwellp1) v(xdut.xn1.sinkp) v(xdut.xn1.foldn) v(xdut.welln1) v(xdut.v1n) v(xdut.pwelln1) v(xdut.xn1.sinkn) v(xdut.xn2.foldp) v(xdut.wellp2) v(xdut.v2p) v(xdut.pwellp2) v(xdut.xn2.sinkp) v(xdut.xn2.foldn) v(xdut.welln2) v(xdut.v2n) v(xdut.pwelln2) v(xdut.xn2.sinkn) v(xdut.xn3.foldp) v(xdut.wellp3) v(xdut.v3p) v(xdut.pwellp3) v(xdut.xn3.sinkp) v(xdut.xn3.foldn) v(xdut.welln3) v(xdut.v3n) v(xdut.pwelln3) v(xdut.xn3.sinkn) v(vdd) v(pd) v(xdut.ready) v(xdut.release)
* each case sets what it changes from the case before, then runs its own transient
foreach case 1 2 3 4 5
  set step = 2n
  set stop = 6u
  if $case = 2
    alterparam ramp=1
    alterparam pd0=0
  end
  if $case = 3
    alterparam ramp=0
    alterparam pd0=1
    alterparam pd1=1
    set step = 0.25n
    set stop = 5.5u
  end
  if $case = 4
    alterparam t2=8u
    set step = 0.25n
    set stop = 10.5u
  end
  if $case = 5
    alterparam t1=0.5u
    alterparam t2=0.55u
    set step = 0.25n
    set stop = 3u
  end
  reset
  tran $step $stop 0 $step
  let fwd_n1p_pmos_source = v(xdut.xn1.foldp) - v(xdut.wellp1)
  let fwd_n1p_pmos_drain = v(xdut.v1p) - v(xdut.wellp1)
  let fwd_n1p_nmos_source = v(xdut.pwellp1) - v(xdut.xn1.sinkp)
  let fwd_n1p_nmos_drain = v(xdut.pwellp1) - v(xdut.v1p)
  let fwd_n1n_pmos_source = v(xdut.xn1.foldn) - v(xdut.welln1)
  let fwd_n1n_pmos_drain = v(xdut.v1n) - v(xdut.welln1)
  let fwd_n1n_nmos_source = v(xdut.pwelln1) - v(xdut.xn1.sinkn)
  let fwd_n1n_nmos_drain = v(xdut.pwelln1) - v(xdut.v1n)
  let fwd_n2p_pmos_source = v(xdut.xn2.foldp) - v(xdut.wellp2)
  let fwd_n2p_pmos_drain = v(xdut.v2p) - v(xdut.wellp2)
  let fwd_n2p_nmos_source = v(xdut.pwellp2) - v(xdut.xn2.sinkp)
  let fwd_n2p_nmos_drain = v(xdut.pwellp2) - v(xdut.v2p)
  let fwd_n2n_pmos_source = v(xdut.xn2.foldn) - v(xdut.welln2)
  let fwd_n2n_pmos_drain = v(xdut.v2n) - v(xdut.welln2)
  let fwd_n2n_nmos_source = v(xdut.pwelln2) - v(xdut.xn2.sinkn)
  let fwd_n2n_nmos_drain = v(xdut.pwelln2) - v(xdut.v2n)
  let fwd_n3p_pmos_source = v(xdut.xn3.foldp) - v(xdut.wellp3)
  let fwd_n3p_pmos_drain = v(xdut.v3p) - v(xdut.wellp3)
  let fwd_n3p_nmos_source = v(xdut.pwellp3) - v(xdut.xn3.sinkp)
  let fwd_n3p_nmos_drain = v(xdut.pwellp3) - v(xdut.v3p)
  let fwd_n3n_pmos_source = v(xdut.xn3.foldn) - v(xdut.welln3)
  let fwd_n3n_pmos_drain = v(xdut.v3n) - v(xdut.welln3)
  let fwd_n3n_nmos_source = v(xdut.pwelln3) - v(xdut.xn3.sinkn)
  let fwd_n3n_nmos_drain = v(xdut.pwelln3) - v(xdut.v3n)
  write bodybias.raw v(vdd) v(pd) v(xdut.ready) v(xdut.release) fwd_n1p_pmos_source fwd_n1p_pmos_drain fwd_n1p_nmos_source fwd_n1p_nmos_drain fwd_n1n_pmos_source fwd_n1n_pmos_drain fwd_n1n_nmos_source fwd_n1n_nmos_drain fwd_n2p_pmos_source fwd_n2p_pmos_drain fwd_n2p_nmos_source fwd_n2p_nmos_drain fwd_n2n_pmos_source fwd_n2n_pmos_drain fwd_n2n_nmos_source fwd_n2n_nmos_drain fwd_n3p_pmos_source fwd_n3p_pmos_drain fwd_n3p_nmos_source fwd_n3p_nmos_drain fwd_n3n_pmos_source fwd_n3n_pmos_drain fwd_n3n_nmos_source fwd_n3n_nmos_drain
end
.endc
.end
