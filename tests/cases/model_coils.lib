* Stand-in coil for the model's coil reading
* 2 ohm and 3 nH in series, 20 fF at plus and 30 fF at minus, all times scale.
* The resistor rises 4e-3 per K from 27 C.

.subckt lna_coil plus minus sub scale=1
rseries plus inner {2*scale} tc1=4e-3
lseries inner minus {3n*scale}
cplus plus sub {20f*scale}
cminus minus sub {30f*scale}
.ends lna_coil
