* Stand-in MIM capacitor and ESD cells for the model's part copies
* The MIM has 1.5 fF/um2 between its plates, a tenth of that from the bottom
* plate a to ground and a fiftieth from the top plate b.

.subckt cap_cmim a b w=1u l=1u
cplates a b {1.5e-3*w*l}
cbottom a 0 {1.5e-4*w*l}
ctop b 0 {3e-5*w*l}
.ends cap_cmim

.subckt diodevdd_2kv VDD PAD VSS
cpad PAD VDD 25f
csupply VDD VSS 1p
.ends diodevdd_2kv

.subckt diodevss_2kv VDD PAD VSS
cpad PAD VSS 35f
.ends diodevss_2kv
