lna_sf gain from Y to a 50 ohm load at 6 GHz

* supply, its current measured at the drain, and the sink bias
vdd vdd 0 {vdd}
vdrain vdd vdd_sf 0
vbsf vbsf 0 0.58

* Y held at VDD through 100 kohm, driven from 50 ohm through a coupling capacitor
rbias vdd y 100k
vsource source 0 dc 0 ac 1
rsource source source_r 50
csource source_r y 10p

* OUT AC-coupled to 50 ohm
cout out out_c 10p
rout out_c 0 50

xsf y out vbsf vdd_sf 0 lna_sf

.control
op
let i_ma = 1e3*i(vdrain)
let v_out = v(out)
echo "i_ma = $&i_ma"
echo "v_out_v = $&v_out"

ac lin 1 6e9 6e9
let gain_db = db(v(out_c)/v(y))
echo "gain_db = $&gain_db"
.endc
.end
