LNA S-parameters in both gain ranges, 0.1 to 100 GHz and in the band at 20 MHz steps

.include netlist/lna_top.spice
.param gain_level=1

* supply through the package
vsup vbat 0 {vdd}
lpkg vbat vpkg 1n
rpkg vpkg vdd 1

* reference and static pins
iref 0 iref 100u
vgain gain_drive 0 {gain_level*vdd}
rgain gain_drive gain 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k

xdut rfin rfout iref gain pd vdd 0 lna_top

* antenna DC path, a 22 nH shunt coil that is open unless a run sets antenna_shunt
.param antenna_shunt=0
lantenna rfin antenna 22n
rantenna antenna 0 {1/max(antenna_shunt, 1e-12)}

* ports with their routing capacitance
cpin rfin 0 30f
cpout rfout 0 30f
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* The fine sweeps reach 8.3 GHz because UWB channel 9 ends at 8.2368 GHz.
.control
sp lin 1000 0.1e9 100e9
let Rbase = 50
wrs2p hg.s2p

sp lin 261 3.1e9 8.3e9
let Rbase = 50
wrs2p hg_fine.s2p

alterparam gain_level=0
reset
sp lin 1000 0.1e9 100e9
let Rbase = 50
wrs2p lg.s2p

sp lin 261 3.1e9 8.3e9
let Rbase = 50
wrs2p lg_fine.s2p
.endc
.end
