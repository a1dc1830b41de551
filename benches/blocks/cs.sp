lna_cs gain from G2 into a resistive load at 6 GHz

* supply, cascode gate at VDD, Ls2 as its DC resistance
vdd vdd 0 {vdd}
vbcs vbcs 0 0.72
rls2 s2 0 0.49

* 50 ohm source, AC-coupled to G2
vsource source 0 dc 0 ac 1
rsource source source_r 50
csource source_r g2 10p

* Y fed through a choke, with 200 ohm standing for the Ld2 tank and the follower
lfeed vdd y_feed 1u
vy y_feed y 0
rload y vdd 200

xcs y g2 s2 vbcs vdd vdd 0 lna_cs

.control
op
let i_ma = 1e3*i(vy)
echo "i_ma = $&i_ma"

ac lin 1 6e9 6e9
let gain_db = db(v(y)/v(g2))
echo "gain_db = $&gain_db"
.endc
.end
