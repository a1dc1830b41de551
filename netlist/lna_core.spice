* LNA core: the leaf cells, coupling and bypass capacitors, wire loads

.subckt lna_core RFIN RFOUT IREF GAIN PD VDD VSS X XC G2 S2 Y
xcg X VBCG RFIN VSS lna_cg
xcs Y G2 S2 VBCS VCASC VDD VSS lna_cs
xsf Y OUTI VBSF VDD VSS lna_sf
xgsw X GAIN VDD VSS lna_gsw
xbias IREF GAIN PD VBCG VBCS VBSF VDD VSS lna_bias

* interstage and output coupling
xcc X XC cap_cmim w=25u l=25u
xcout OUTI RFOUT cap_cmim w=36.5u l=36.5u

* bias bypass
* 5 pF keeps the CG gate impedance out of the input resistance at 3.1 GHz
xcbyp_cg VBCG VSS cap_cmim w=57.7u l=57.7u
xcbyp_cs VBCS VSS cap_cmim w=25u l=25u
xcbyp_sf VBSF VSS cap_cmim w=36.5u l=36.5u
xcbyp_casc VCASC VSS cap_cmim w=36.5u l=36.5u

* supply decoupling
* The package feeds VDD through 1 nH, so the core carries its own charge.
xcdec1 VDD VSS cap_cmim w=80u l=80u
xcdec2 VDD VSS cap_cmim w=80u l=80u

* wire loads between the leaves
* Each drawn leaf carries its own wiring in its extraction. These are the
* runs from leaf to leaf and out to the coil pads.
cw_rfin RFIN VSS 20f
cw_x X VSS 25f
cw_xc XC VSS 10f
cw_g2 G2 VSS 10f
cw_y Y VSS 10f
cw_outi OUTI VSS 20f
cw_rfout RFOUT VSS 15f
cw_vbcg VBCG VSS 10f
cw_vbcs VBCS VSS 10f
cw_vbsf VBSF VSS 10f
.ends lna_core
