6 dB pi attenuator S-parameters
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in 0 150
r2 in out 37.5
r3 out 0 150
.sp lin 1000 0.1e9 100e9
.control
set num_threads=1
run
* wrs2p stops with "No Rbase vector given" unless the reference resistance is set here
let Rbase = 50
wrs2p hg.s2p
wrs2p lg.s2p
.endc
.end
