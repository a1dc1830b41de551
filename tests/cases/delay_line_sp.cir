250 ps line behind a 6 dB pi attenuator, band sweep
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
r1 in 0 150
r2 in mid 37.5
r3 mid 0 150
t1 mid 0 out 0 z0=50 td=250p
.control
set num_threads=1
sp lin 261 3.1e9 8.3e9
let Rbase = 50
wrs2p line.s2p
.endc
.end
