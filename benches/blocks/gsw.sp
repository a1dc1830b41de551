lna_gsw added capacitance and on-state resistance at X, 6 GHz

* high gain, switch open
vdd_hg vdd_hg 0 {vdd}
vx_hg x_hg 0 dc {vdd} ac 1
vgain_hg gain_hg 0 {vdd}
xgsw_hg x_hg gain_hg vdd_hg 0 lna_gsw

* low gain, switch closed
vdd_lg vdd_lg 0 {vdd}
vx_lg x_lg 0 dc {vdd} ac 1
vgain_lg gain_lg 0 0
xgsw_lg x_lg gain_lg vdd_lg 0 lna_gsw

.control
ac lin 1 6e9 6e9

* parallel capacitance from the admittance, series R and X from the impedance
let y_hg = -i(vx_hg)
let y_lg = -i(vx_lg)
let z_lg = 1/y_lg
let omega = 2*pi*real(frequency)
let c_hg_ff = 1e15*imag(y_hg)/omega
let c_lg_ff = 1e15*imag(y_lg)/omega
let r_on_ohm = real(z_lg)
let x_series_ohm = -imag(z_lg)
let r_switch_ohm = real(v(xgsw_lg.tail)/y_lg)
echo "c_hg_ff = $&c_hg_ff"
echo "c_lg_ff = $&c_lg_ff"
echo "r_on_ohm = $&r_on_ohm"
echo "r_switch_ohm = $&r_switch_ohm"
echo "x_series_ohm = $&x_series_ohm"
.endc
.end
