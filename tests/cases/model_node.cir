* differential transconductor node: G = 100 uS behind a 100 MHz lag, Go = 10 uS and C = 3 pF
* a side, the capacitor behind a series resistor of time constant tau
.param g=100u go=10u c=3p tau=2n
vinp inp 0 dc 0 ac 0
vinn inn 0 dc 0 ac 0 180
elag lag 0 inp inn 1
rlag lag lagged 1k
clag lagged 0 1.59155p
gp 0 outp lagged 0 {g/2}
gn outn 0 lagged 0 {g/2}
rp outp 0 {1/go}
rsp outp platep {tau/c}
cp platep 0 {c}
rn outn 0 {1/go}
rsn outn platen {tau/c}
cn platen 0 {c}
iop 0 outp dc 0 ac 0
ion outn 0 dc 0 ac 0

.control
set num_threads=1
set appendwrite
alter iop acmag = 1
alter ion acmag = 1
ac dec 20 10k 100meg
let output_v = v(outp) - v(outn)
let plate_v = v(platep) - v(platen)
write node.raw output_v plate_v
alter iop acmag = 0
alter ion acmag = 0

alter vinp acmag = 0.5
alter vinn acmag = 0.5
ac dec 20 10k 100meg
let in_v = v(outp) - v(outn)
write node.raw in_v
.endc
.end
