lna_bias with the stage devices it biases

.include models/coils.lib

* supplies
vdd vdd 0 {vdd}
vdd_bias vdd vdd_bias 0
vdd_rf vdd vdd_rf 0

* reference and controls, power-down until 2 us, low gain from 6 us
iref vdd iref 100u
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpd pd_source pd 1k
vgain gain_source 0 pwl(0 {vdd} 6u {vdd} 6.001u 0)
rgain gain_source gain 1k

xbias iref gain pd vbcg vbcs vbsf vdd_bias 0 lna_bias

* CG stage M1 between its coils Ld1 and Ls1
vcg vdd_rf cg_supply 0
xld1 cg_supply cg_drain 0 lna_coil turns=5.5 width=3.5u outer=123u
xm1a cg_drain vbcg rfin 0 sg13_lv_nmos w=52u l=0.13u ng=26 rfmode=1
xm1b cg_drain vbcg rfin 0 sg13_lv_nmos w=52u l=0.13u ng=26 rfmode=1
xls1 rfin 0 0 lna_coil turns=5 width=8u space=5u outer=224u
xcbcg vbcg 0 cap_cmim w=57.7e-6 l=57.7e-6

* CS stage M2 under its cascode, gate through its bias resistor
vcs vdd_rf cs_supply 0
xld2 cs_supply cs_drain 0 lna_coil turns=5.5 width=3.5u outer=108u
xm2c cs_drain vdd cs_mid 0 sg13_lv_nmos w=102u l=0.13u ng=51 rfmode=1
xrbcs vbcs cs_gate 0 rppd w=0.5e-6 l=74.7e-6
xm2 cs_mid cs_gate cs_source 0 sg13_lv_nmos w=68u l=0.13u ng=34 rfmode=1
xls2 cs_source 0 0 lna_coil turns=2 width=12u space=5u outer=95u

* follower sink M4, drain held at the output level
vsf sf_drain 0 0.36
xm4 sf_drain vbsf 0 0 sg13_lv_nmos w=144u l=0.2u ng=72

.control
tran 2n 10u

meas tran i_pd avg i(vdd_bias) from=1.5u to=1.9u
meas tran v_iref_pd avg v(iref) from=1.5u to=1.9u
meas tran i_cg avg i(vcg) from=5u to=5.9u
meas tran i_cs_hg avg i(vcs) from=5u to=5.9u
meas tran i_sf avg i(vsf) from=5u to=5.9u
meas tran i_hg avg i(vdd_bias) from=5u to=5.9u
meas tran v_iref avg v(iref) from=5u to=5.9u
meas tran v_vbcg avg v(vbcg) from=5u to=5.9u
meas tran v_vbcs avg v(vbcs) from=5u to=5.9u
meas tran v_vbsf avg v(vbsf) from=5u to=5.9u
meas tran i_cs_lg avg i(vcs) from=9u to=9.9u
meas tran i_lg avg i(vdd_bias) from=9u to=9.9u

let i_cg_ma = 1e3*i_cg
let i_cs_hg_ma = 1e3*i_cs_hg
let i_cs_lg_ma = 1e3*i_cs_lg
let i_sf_ma = -1e3*i_sf
let i_bias_ma = 1e3*i_hg
let i_bias_lg_ma = 1e3*i_lg
let i_total_ma = i_bias_ma + 0.1
let i_pd_ua = 1e6*i_pd
echo "i_cg_ma = $&i_cg_ma"
echo "i_cs_hg_ma = $&i_cs_hg_ma"
echo "i_cs_lg_ma = $&i_cs_lg_ma"
echo "i_sf_ma = $&i_sf_ma"
echo "i_bias_ma = $&i_bias_ma"
echo "i_bias_lg_ma = $&i_bias_lg_ma"
echo "i_total_ma = $&i_total_ma"
echo "v_iref = $&v_iref"
echo "v_vbcg = $&v_vbcg"
echo "v_vbcs = $&v_vbcs"
echo "v_vbsf = $&v_vbsf"
echo "i_pd_ua = $&i_pd_ua"
echo "v_iref_pd = $&v_iref_pd"
.endc
.end
