LNA supply power after power-down release, high-gain range

.include netlist/lna_top.spice

* supply through the package, PD asserted through the ramp
vsup vbat 0 pwl(0 0 1n {vdd})
lpkg vbat vpkg 1n
rpkg vpkg vdd 1
iref 0 iref 100u
vgain gain_drive 0 pwl(0 0 1n {vdd})
rgain gain_drive gain 1k
vpd pd_drive 0 pwl(0 0 1n {vdd} 150n {vdd} 150.2n 0)
rpd pd_drive pd 1k

xdut rfin rfout iref gain pd vdd 0 lna_top

* antenna DC path, a 22 nH shunt coil that is open unless a run sets antenna_shunt
.param antenna_shunt=0
lantenna rfin antenna 22n
rantenna antenna 0 {1/max(antenna_shunt, 1e-12)}

rsrc rfin 0 50
cpin rfin 0 30f
rload rfout 0 50
cpout rfout 0 30f

.control
save vbat vdd iref xdut.s1 vsup#branch l.xdut.xls1.lmain#branch l.xdut.xls2.lmain#branch l.xdut.xld1.lmain#branch l.xdut.xld2.lmain#branch
tran 0.5n 550n
meas tran idd_pd avg vsup#branch from=130n to=150n
meas tran idd avg vsup#branch from=530n to=550n
meas tran vsupply avg v(vbat) from=530n to=550n
meas tran iref_pd avg v(iref) from=130n to=150n
meas tran iref_on avg v(iref) from=530n to=550n
meas tran source_on avg v(xdut.s1) from=530n to=550n
meas tran cg avg l.xdut.xls1.lmain#branch from=530n to=550n
meas tran cs avg l.xdut.xls2.lmain#branch from=530n to=550n

* wake-up, from the PD release at 150 ns to 95 % of each stage's current
let cg_target = 0.95*cg
let cs_target = 0.95*cs
meas tran t_cg when l.xdut.xls1.lmain#branch=$&cg_target td=150.2n cross=1
meas tran t_cs when l.xdut.xls2.lmain#branch=$&cs_target td=150.2n cross=1
let wake_cg_ns = 1e9*t_cg - 150.2
let wake_cs_ns = 1e9*t_cs - 150.2

let supply_mw = -1e3*vsupply*idd
let i_total_ma = -1e3*idd
let i_cg_ma = 1e3*cg
let i_cs_ma = 1e3*cs
let i_other_ma = i_total_ma - i_cg_ma - i_cs_ma
let pd_supply_ua = -1e6*idd_pd
echo "supply_mw = $&supply_mw"
echo "i_total_ma = $&i_total_ma"
echo "i_cg_ma = $&i_cg_ma"
echo "i_cs_ma = $&i_cs_ma"
echo "i_sf_bias_ma = $&i_other_ma"
echo "v_iref = $&iref_on"
echo "v_iref_pd = $&iref_pd"
echo "v_cg_source = $&source_on"
echo "pd_supply_ua = $&pd_supply_ua"
echo "wake_cg_ns = $&wake_cg_ns"
echo "wake_cs_ns = $&wake_cs_ns"
.endc
.end
