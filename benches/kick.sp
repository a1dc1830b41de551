LNA kick: a 20 ps current pulse into RFIN behind a bond wire, high-gain range

.include netlist/lna_top.spice
.param cg_gate_inductance = {cg_gate_margin}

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

* 50 ohm antenna behind 1 nH of bond wire and package
rsrc src 0 50
lbond src rfin 1n
cpin rfin 0 30f
rload rfout 0 50
cpout rfout 0 30f

* 40 fC in 20 ps, from the operating point
ikick 0 rfin pulse(0 2m 50p 5p 5p 10p 1)

.option method=gear reltol=1e-4
.control
save rfin xdut.x
tran 1p 10n 0 2p

* peak to peak in the first and the last nanosecond after the kick
meas tran rfin_first pp v(rfin) from=0.1n to=1.1n
meas tran rfin_last pp v(rfin) from=9n to=10n
meas tran x_first pp v(xdut.x) from=0.1n to=1.1n
meas tran x_last pp v(xdut.x) from=9n to=10n
let decay_rfin = 20*log10(rfin_first/rfin_last)
let decay_x = 20*log10(x_first/x_last)
let decay_db = min(decay_rfin, decay_x)
let x_last_mv = 1e3*x_last
echo "decay_db = $&decay_db"
echo "decay_rfin_db = $&decay_rfin"
echo "decay_x_db = $&decay_x"
echo "x_last_mv = $&x_last_mv"
.endc
.end
