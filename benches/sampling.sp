lpf3 output sampled by a switched 1 pF capacitor per side, precharged to a rail
.include benches/levels.spice
.param rail=1
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0

* 100 mV differential level, the wake-up row's input
vsp sp 0 dc 0.95
vsn sn 0 dc 0.85
rsp sp inp 1k
rsn sn inn 1k
xdut vdd 0 inp inn outp outn en pd lpf3

* precharge released at 4.99 us, sampling switch closed at 5 us
vrail railv 0 {rail*vdd}
vpre pre 0 pwl(0 {vdd} 4.98u {vdd} 4.99u 0)
vpre_b pre_b 0 pwl(0 0 4.98u 0 4.99u {vdd})
vsample sample 0 pwl(0 0 5u 0 5.01u {vdd})
vsample_b sample_b 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)

* sampling switches, transmission gates of a typical ADC input, about 300 ohm on
xsnp outp sample capp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspp outp sample_b capp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnn outn sample capn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspn outn sample_b capn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
csp capp 0 1p
csn capn 0 1p

* precharge switches to the rail
xpnp railv pre capp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppp railv pre_b capp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnn railv pre capn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppn railv pre_b capn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(outp) v(outn) v(capp) v(capn) v(vdd) v(xdut.ready) v(xdut.release)
tran 1n 6.5u 0 1n
write sampling.raw v(outp) v(outn) v(capp) v(capn) v(vdd) v(xdut.ready) v(xdut.release)
.endc
.end
