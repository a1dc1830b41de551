* LNA with its five coils

.include models/coils.lib
.include netlist/lna_core.spice

* Each coil is the spiral that layout/lna_coil.tcl draws from its line here.
* Inductance, DC resistance and substrate capacitance per end are noted
* beside each, as the coil model computes them.

.subckt lna_top RFIN RFOUT IREF GAIN PD VDD VSS
xcore RFIN RFOUT IREF GAIN PD VDD VSS S1 X XC G2 S2 Y lna_core

* input match, behind the DC block: 6.01 nH, 4.3 ohm, 78 fF
* M1's current flows through it, and the bias copies no coil drop, so it is
* drawn wide to keep its DC resistance near 4 ohm.
xls1 S1 VSS VSS lna_coil turns=5 width=8u space=5u outer=224u

* CG tank, at one centre with the series tank: 4.63 nH, 6.4 ohm, 27 fF
xld1 VDD X VSS lna_coil turns=5.5 width=3.5u outer=123u

* series tank into the CS gate: 5.47 nH, 8.1 ohm, 26 fF
xlg2 XC G2 VSS lna_coil turns=6 width=3u outer=122u

* CS degeneration: 0.352 nH, 0.43 ohm, 20 fF
* Wide and short, so that its DC resistance stays under half of its 6 GHz
* loss, and 5 um apart, as TopMetal2 wider than 5 um must be.
xls2 S2 VSS VSS lna_coil turns=2 width=12u space=5u outer=95u

* CS load, its Q lowered by Rd2 in lna_cs: 3.59 nH, 5.4 ohm, 23 fF
xld2 VDD Y VSS lna_coil turns=5.5 width=3.5u outer=108u
.ends lna_top
