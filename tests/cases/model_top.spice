* LNA top netlist for the model's coil reading

.subckt lna_top RFIN RFOUT IREF GAIN PD VDD VSS
xcore RFIN RFOUT IREF GAIN PD VDD VSS S1 X XC G2 S2 Y lna_core

* input match
xls1 S1 VSS VSS lna_coil scale=1

* CG tank
xld1 VDD X VSS lna_coil scale=2

* series tank, its parameters on a continuation line
xlg2 XC G2 VSS lna_coil
+ scale=3

* CS degeneration
xls2 S2 VSS VSS lna_coil scale = 0.5

* CS load
xld2 VDD Y VSS lna_coil scale=4
.ends lna_top
