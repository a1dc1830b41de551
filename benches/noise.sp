LNA noise figure, high-gain range, 3.1 to 8.0 GHz

.include netlist/lna_top.spice

* supply through the package
vsup vbat 0 {vdd}
lpkg vbat vpkg 1n
rpkg vpkg vdd 1

* reference and static pins
iref 0 iref 100u
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k

xdut rfin rfout iref gain pd vdd 0 lna_top

* The port resistors are noiseless, so the 290 K source noise is added in post-processing.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
cpin rfin 0 30f
rload rfout 0 50 noisy=0
cpout rfout 0 30f

.control
noise v(rfout) vsrc lin 50 3.1e9 8.0e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
