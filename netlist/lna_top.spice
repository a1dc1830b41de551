* LNA with its five coils

.include models/coils.lib
.include netlist/lna_core.spice

.subckt lna_top RFIN RFOUT IREF GAIN PD VDD VSS
xcore RFIN RFOUT IREF GAIN PD VDD VSS X XC G2 S2 Y lna_core

* input match and CG tank
xls1 RFIN VSS VSS lna_coil l=5.6n
xld1 VDD X VSS lna_coil l=7.4n

* series tank into the CS gate
xlg2 XC G2 VSS lna_coil l=4.7n
xls2 S2 VSS VSS lna_coil l=0.13n

* CS load, its Q lowered by Rd2 in lna_cs
xld2 VDD Y VSS lna_coil l=3.6n
.ends lna_top
