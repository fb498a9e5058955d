* two start-up cases of an rc charge to 1 V after 1 us, tau 1 us then 2 us
vstep step 0 pulse(0 1 1u 1n 1n 1 2)
r1 step x 1k
c1 x 0 1n
vref ref 0 1

.control
set num_threads=1
set filetype=binary
set appendwrite
tran 10n 30u 0 10n
write startup.raw
alter c1 2n
tran 10n 30u 0 10n
write startup.raw
.endc
.end
