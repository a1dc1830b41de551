6 dB pi attenuator S-parameters, whole sweep and band sweep in both ranges
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in 0 150
r2 in out 37.5
r3 out 0 150
.control
set num_threads=1
sp lin 1000 0.1e9 100e9
let Rbase = 50
wrs2p hg.s2p
sp lin 261 3.1e9 8.3e9
let Rbase = 50
wrs2p hg_fine.s2p
sp lin 1000 0.1e9 100e9
let Rbase = 50
wrs2p lg.s2p
sp lin 261 3.1e9 8.3e9
let Rbase = 50
wrs2p lg_fine.s2p
.endc
.end
