LNA with PD and GAIN left undriven

.include netlist/lna_top.spice

vsup vbat 0 pwl(0 0 1n {vdd})
lpkg vbat vpkg 1n
rpkg vpkg vdd 1
iref 0 iref 100u

* board traces only on the control pins
cgain gain 0 200f
cpd pd 0 200f

xdut rfin rfout iref gain pd vdd 0 lna_top

rsrc rfin 0 50
cpin rfin 0 30f
rload rfout 0 50
cpout rfout 0 30f

.control
save vbat vsup#branch pd gain iref xdut.xcore.vbcg xdut.xcore.vbcs xdut.xcore.vbsf
tran 0.5n 400n
meas tran idd avg vsup#branch from=380n to=400n
meas tran pd_level avg v(pd) from=380n to=400n
meas tran gain_level avg v(gain) from=380n to=400n
meas tran v_iref avg v(iref) from=380n to=400n
meas tran vbcg avg v(xdut.xcore.vbcg) from=380n to=400n
meas tran vbcs avg v(xdut.xcore.vbcs) from=380n to=400n
meas tran vbsf avg v(xdut.xcore.vbsf) from=380n to=400n
let open_supply_ua = -1e6*idd
echo "open_supply_ua = $&open_supply_ua"
.endc
.end
