* LNA with its five coils

.include models/coils.lib
.include netlist/lna_core.spice

.subckt lna_top RFIN RFOUT IREF GAIN PD VDD VSS
xcore RFIN RFOUT IREF GAIN PD VDD VSS S1 X XC G2 S2 Y lna_core

* input match, behind the DC block
xls1 S1 VSS VSS lna_coil l=6.0n

* CG tank, at one centre with the series tank near 5.3 GHz
xld1 VDD X VSS lna_coil l=4.6n

* series tank into the CS gate
xlg2 XC G2 VSS lna_coil l=5.5n

* CS degeneration, one turn
xls2 S2 VSS VSS lna_coil l=0.25n turns=1

* CS load, its Q lowered by Rd2 in lna_cs
xld2 VDD Y VSS lna_coil l=3.6n turns=3
.ends lna_top
