lpf3 wake-up with a 100 mV differential input, in three orders of the control pins
.include benches/levels.spice
* Each case ends in en high and pd low; its wake-up counts from the last pin edge that
* brings that state, which the post-processor finds in v(en) and v(pd).
*   release: en high throughout, pd falls at 0.2 us
*   pd_pulse: as release, then pd high again for 50 ns at 0.5 us, mid-wake, with the core
*     ready and the wells still held
*   en_late: en low and pd high at the start, pd falls at 0.2 us, en rises at 0.4 us
.param pulse=0 en_low=0
vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd*(1-en_low)} 0.4u {vdd*(1-en_low)} 0.401u {vdd})
vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.5u 0 0.501u {vdd*pulse} 0.55u {vdd*pulse} 0.551u 0)

vsp sp 0 dc 0.95
vsn sn 0 dc 0.85
rsp sp inp 1k
rsn sn inn 1k
xdut vdd 0 inp inn outp outn en pd lpf3
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
set appendwrite
save v(outp) v(outn) v(vdd) v(en) v(pd) v(xdut.ready) v(xdut.release)
* release
tran 1n 6u 0 2n
write wakeup.raw v(outp) v(outn) v(vdd) v(en) v(pd) v(xdut.ready) v(xdut.release)
* pd_pulse
alterparam pulse=1
reset
tran 1n 6u 0 2n
write wakeup.raw v(outp) v(outn) v(vdd) v(en) v(pd) v(xdut.ready) v(xdut.release)
* en_late
alterparam pulse=0
alterparam en_low=1
reset
tran 1n 6u 0 2n
write wakeup.raw v(outp) v(outn) v(vdd) v(en) v(pd) v(xdut.ready) v(xdut.release)
.endc
.end
