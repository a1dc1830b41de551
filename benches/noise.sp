LNA noise figure in both gain ranges, 3.1 to 8.0 GHz, with and without a bond wire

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

* The port resistors are noiseless, so the 290 K source noise is added in post-processing.
vsrc src 0 dc 0 ac 1
rsrc src board 50 noisy=0
cpin rfin 0 30f
rload rfout 0 50 noisy=0
cpout rfout 0 30f

* bond wire and pad, set by alter in the control section
* ngspice takes a zero inductance as a short, so the nominal runs see neither of them.
lbond board rfin 0
cpad rfin 0 0

* Every run adds a spectrum plot and an integrated plot, so each wrdata first
* steps back from the integrated plot to the spectrum.
.control
set wr_singlescale
set wr_vecnames

* high-gain range
noise v(rfout) vsrc lin 50 3.1e9 8.0e9
setplot previous
wrdata noise.txt inoise_spectrum

alter cpad = 50f
alter lbond = 0.5n
noise v(rfout) vsrc lin 50 3.1e9 8.0e9
setplot previous
wrdata noise_hg_bond0p5.txt inoise_spectrum

alter lbond = 1n
noise v(rfout) vsrc lin 50 3.1e9 8.0e9
setplot previous
wrdata noise_hg_bond1.txt inoise_spectrum

* low-gain range, where reset also clears the bond wire and pad
alterparam gain_level=0
reset
noise v(rfout) vsrc lin 50 3.1e9 8.0e9
setplot previous
wrdata noise_lg.txt inoise_spectrum

alter cpad = 50f
alter lbond = 0.5n
noise v(rfout) vsrc lin 50 3.1e9 8.0e9
setplot previous
wrdata noise_lg_bond0p5.txt inoise_spectrum

alter lbond = 1n
noise v(rfout) vsrc lin 50 3.1e9 8.0e9
setplot previous
wrdata noise_lg_bond1.txt inoise_spectrum
.endc
.end
