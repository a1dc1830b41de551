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
rsrc src rfin 50
cpin rfin 0 30f
rload rfout 0 50
cpout rfout 0 30f

.control
save rfout vdd

* The wake-up runs at the steps that accuracy alone sets, up to a fiftieth
* of the run. Ten ns before the tone the run stops, and it resumes with the
* steps capped at the 10 ps print step, a sixteenth of the tone period.
set nostepsizelimit
stop when time > 290n
tran 10p 350n
unset nostepsizelimit
delete all
resume

* quadrature products for the tone amplitude at the output
* They are formed after the run, because behavioural mixers in the deck
* made every time step about six times slower.
let phase = 2*pi*6e9*time
let mix_i = v(rfout)*cos(phase)
let mix_q = v(rfout)*sin(phase)
meas tran settle_i integ mix_i from=340n to=350n
meas tran settle_q integ mix_q from=340n to=350n
meas tran early_i integ mix_i from=330n to=340n
meas tran early_q integ mix_q from=330n to=340n
let amplitude = 2/10n*sqrt(settle_i^2 + settle_q^2)
let amplitude_early = 2/10n*sqrt(early_i^2 + early_q^2)
let gain_hg_db = 20*log10(2*amplitude/6.325m)
let drift_db = 20*log10(amplitude/amplitude_early)
echo "gain_hg_db = $&gain_hg_db"
echo "gain_drift_db = $&drift_db"
.endc
.end
