tone of known amplitude for the raw file reader
vsource a 0 dc 0.1 sin(0.1 0.25 1meg 0 0 30)
r1 a b 1k
r2 b 0 1k
.control
set filetype=binary
tran 1n 3u
write tone.raw v(a) v(b)
.endc
.end
