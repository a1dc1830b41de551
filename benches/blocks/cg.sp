lna_cg source admittance at the working current

* gate held through the damping resistor, drain near VDD, 4.3 mA drawn from the source
vx x 0 {vdd-0.1}
vbcg vbcg 0 0.8
isource s1 0 dc 4.3m ac 1
xcg x gate gate vbcg s1 0 lna_cg

.control
op
let v_source = v(s1)
echo "v_source_v = $&v_source"

ac lin 1 10e6 10e6

* the sink pulls 1 A of AC out of S1, so Zin = -v(s1)
let y_in = -1/v(s1)
let gm_ms = 1e3*real(y_in)
echo "gm_ms = $&gm_ms"
.endc
.end
