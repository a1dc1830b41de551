LNA function: power-down release, then a -40 dBm 6 GHz tone, high-gain range

.include netlist/lna_top.spice

* supply through the package, PD asserted through the ramp
vsup vbat 0 pwl(0 0 1n {vdd})
lpkg vbat vpkg 1n
rpkg vpkg vdd 1
iref 0 iref 100u
vgain gain_drive 0 pwl(0 0 1n {vdd})
rgain gain_drive gain 1k
vpd pd_drive 0 pwl(0 0 1n {vdd} 10n {vdd} 10.2n 0)
rpd pd_drive pd 1k

xdut rfin rfout iref gain pd vdd 0 lna_top

* -40 dBm available from 50 ohm is 6.325 mV peak of EMF
.param vsource=6.325m ftone=6e9
vsrc src 0 sin(0 {vsource} {ftone} 300n)
rsrc src board 50
cblock board rfin 100p
cpin rfin 0 30f
rload rfout 0 50
cpout rfout 0 30f

* quadrature products for the tone amplitude at the output
bmix_i mix_i 0 v=v(rfout)*cos(2*3.14159265358979*{ftone}*time)
bmix_q mix_q 0 v=v(rfout)*sin(2*3.14159265358979*{ftone}*time)

.control
save rfout mix_i mix_q vdd
tran 4p 350n
meas tran settle_i integ v(mix_i) from=340n to=350n
meas tran settle_q integ v(mix_q) from=340n to=350n
meas tran early_i integ v(mix_i) from=330n to=340n
meas tran early_q integ v(mix_q) from=330n to=340n
let amplitude = 2/10n*sqrt(settle_i^2 + settle_q^2)
let amplitude_early = 2/10n*sqrt(early_i^2 + early_q^2)
let gain_hg_db = 20*log10(2*amplitude/6.325m)
let drift_db = 20*log10(amplitude/amplitude_early)
echo "gain_hg_db = $&gain_hg_db"
echo "gain_drift_db = $&drift_db"
.endc
.end
