* differential rc low-pass, 1 kohm and 40 pF per side (f3db = 1/(2 pi R C) = 3.97887 MHz)
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac 0.5 180
rp inp outp 1k
cp outp 0 40p
rn inn outn 1k
cn outn 0 40p

.control
set num_threads=1
set filetype=binary
ac dec 100 10k 100meg
write ac.raw
.endc
.end
