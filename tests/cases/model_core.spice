* LNA core for the model's part reading

.subckt lna_core RFIN RFOUT IREF GAIN PD VDD VSS S1 X XC G2 S2 Y
xcg X G1 GD VBCG S1 VSS lna_cg

* pad protection
xesd_vdd VDD RFIN VSS diodevdd_2kv
xesd_vss VDD RFIN VSS diodevss_2kv

* DC block in two units, the second drawn the other way round
xcblock1 RFIN S1 cap_cmim w=50u l=40u
xcblock2 S1 RFIN cap_cmim w=20u l=20u

* coupling
xcc X XC cap_cmim w=25u l=25u
xcout OUTI RFOUT cap_cmim
+ w=36.5u l=36.5u

* bias bypass, of which the model carries the cascode gate's
xcbyp_cs VBCS VSS cap_cmim w=25u l=25u
xcbyp_casc VSS VCASC cap_cmim w=30u l=30u

* supply decoupling
xcdec1 VDD VSS cap_cmim w=56.6u l=56.6u

* wire loads
cw_rfin RFIN VSS 20f
cw_rfin_pad RFIN VSS 5f
cw_x X VSS 25f
cw_rfout RFOUT VSS 15f
.ends lna_core
