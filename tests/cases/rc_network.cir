* rc network: op, tran, ac and noise written to binary and ascii raw files
v1 in 0 dc 0.5 ac 1 sin(0.5 0.2 1meg)
r1 in out 1k
c1 out 0 1n
r2 out 0 10k

.control
set num_threads=1
set numdgt=15
set appendwrite

op
tran 10n 3u
ac dec 5 1k 100meg
noise v(out) v1 dec 5 1k 100meg

set filetype=binary
foreach name op1 tran1 ac1 noise1 noise2
  setplot $name
  write rc_network.raw
end
set filetype=ascii
foreach name op1 tran1 ac1 noise1 noise2
  setplot $name
  write rc_network_ascii.raw
end

print length(tran1.time) length(ac1.frequency) length(noise1.frequency)
print op1.v(in) op1.v(out) op1.i(v1)
print tran1.time[0] tran1.time[1] tran1.time[150] tran1.v(out)[150] tran1.i(v1)[150] tran1.v(in)[300]
print ac1.frequency[0] ac1.frequency[10] ac1.v(out)[10] ac1.i(v1)[25]
print noise1.frequency[3] noise1.inoise_spectrum[3] noise1.onoise_spectrum[20]
print noise2.inoise_total noise2.onoise_total
.endc
.end
