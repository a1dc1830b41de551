lna_cg source admittance at the working current

* gate held, drain near VDD, 4.3 mA drawn from the source
vx x 0 {vdd-0.1}
vbcg vbcg 0 0.8
isource rfin 0 dc 4.3m ac 1
xcg x vbcg rfin 0 lna_cg

.control
op
let v_source = v(rfin)
echo "v_source_v = $&v_source"

ac lin 1 10e6 10e6

* the sink pulls 1 A of AC out of RFIN, so Zin = -v(rfin)
let y_in = -1/v(rfin)
let gm_ms = 1e3*real(y_in)
echo "gm_ms = $&gm_ms"
.endc
.end
