* LNA model, high-gain range, fitted by the model bench
.param lna_c_block=1.00051e-11 lna_c_pad=1.04713e-13
.model lna_hg lna_model
+ c_cc=9.41496e-13 c_g2=3.62162e-14 c_out=2.00417e-12 c_outi=1.81225e-13 c_rfin=2.31213e-13 c_rfout=1.5e-14
+ c_s2=3.59796e-14 c_sh=6.73123e-14 c_vdd=1.93041e-11 c_x=1.21967e-13 c_xc=3.62162e-14 c_y=1.68738e-13
+ cds_cg=2.54401e-14 cgb_cs=4.39495e-14 cgs_cs=1.01552e-13 cgs_sf=9.04317e-14 cgy_cs=2.29725e-15 cm_cg=-5.27596e-14
+ cm_cs=-1.11136e-14 cm_sf=-2.53504e-14 fskin1_d1=3e+09 fskin1_d2=3e+09 fskin1_g2=3e+09 fskin1_s1=3e+09
+ fskin1_s2=3e+09 fskin2_d1=1.2e+10 fskin2_d2=1.2e+10 fskin2_g2=1.2e+10 fskin2_s1=1.2e+10 fskin2_s2=1.2e+10
+ gamma_cg=0.971447 gamma_cs=0.904142 gamma_sf=1.85091 gds_cg=0.00154171 gin_sf=5.50088e-05 gm2_cg=0.11902
+ gm2_cs=0.0451223 gm2_sf=0.0686244 gm3_cg=0.0582201 gm3_cs=-0.0327038 gm3_sf=0.0168928 gm_cg=0.037135
+ gm_cs=0.0251089 gm_sf=0.0276142 gmb_cs=0.00506743 go_sf=0.00612591 l_d1=4.04407e-09 l_d2=3.37611e-09
+ l_g2=5.13756e-09 l_s1=5.52404e-09 l_s2=3.27807e-10 l_supply=1e-09 lskin1_d1=4.50171e-10 lskin1_d2=3.62136e-10
+ lskin1_g2=5.54069e-10 lskin1_s1=8.09536e-10 lskin1_s2=3.95416e-11 lskin2_d1=2.25086e-10 lskin2_d2=1.81068e-10 lskin2_g2=2.77035e-10
+ lskin2_s1=4.04768e-10 lskin2_s2=1.97708e-11 r_d1=6.08143 r_d2=186.348 r_d2s=5.35543 r_g2=8.08867
+ r_gb=38773.1 r_s1=4.345 r_s2=0.430834 r_sh=42.1797 r_supply=1 rg_cs=11.0721
+ tau_cs=5.05334e-12
