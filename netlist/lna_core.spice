* LNA core: the leaf cells, coupling and bypass capacitors, wire loads

* Gate wiring of M1
* lna_cg leaves M1's gate bus (G1) and its damped bypass end (GD) apart, and
* the core joins them through the inductance of the drawn gate-to-bypass
* run, which extraction does not carry: 35 um from the farthest finger
* to the bypass, at about 1 nH per mm.
.param cg_gate_wire = 0.035n
.param cg_gate_inductance = {cg_gate_wire}

* Margin for the stability benches: twice the estimate, never under 0.1 nH
.param cg_gate_margin = {max(2*cg_gate_wire, 0.1n)}

.subckt lna_core RFIN RFOUT IREF GAIN PD VDD VSS S1 X XC G2 S2 Y
xcg X G1 GD VBCG S1 VSS lna_cg
lgate G1 GD {cg_gate_inductance}
xcs Y G2 S2 VBCS VCASC VDD VSS lna_cs
xsf Y OUTI VBSF VDD VSS lna_sf
xgsw X GAIN VDD VSS lna_gsw
xbias IREF GAIN PD VBCG VBCS VBSF VDD VSS lna_bias

* pad protection, the kit's 2 kV pair on the pad side of the DC block
xesd_vdd VDD RFIN VSS diodevdd_2kv
xesd_vss VDD RFIN VSS diodevss_2kv

* DC block at the antenna port
* 10 pF keeps a DC-grounded antenna off the CG bias and costs under 0.1 dB
* of S11 at 3.1 GHz. Two units, since the kit's generator draws 8 pF at most.
xcblock1 RFIN S1 cap_cmim w=57.7u l=57.7u
xcblock2 RFIN S1 cap_cmim w=57.7u l=57.7u

* interstage and output coupling
xcc X XC cap_cmim w=25u l=25u
xcout OUTI RFOUT cap_cmim w=36.5u l=36.5u

* bias bypass
xcbyp_cs VBCS VSS cap_cmim w=25u l=25u
xcbyp_sf VBSF VSS cap_cmim w=36.5u l=36.5u
xcbyp_casc VCASC VSS cap_cmim w=36.5u l=36.5u

* supply decoupling
* The package feeds VDD through 1 nH, so the core carries its own charge.
xcdec1 VDD VSS cap_cmim w=56.6u l=56.6u
xcdec2 VDD VSS cap_cmim w=56.6u l=56.6u
xcdec3 VDD VSS cap_cmim w=56.6u l=56.6u
xcdec4 VDD VSS cap_cmim w=56.6u l=56.6u

* wire loads between the leaves
* Each drawn leaf carries its own wiring in its extraction. These are the
* runs from leaf to leaf and out to the coil pads.
cw_rfin RFIN VSS 20f
cw_s1 S1 VSS 20f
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
