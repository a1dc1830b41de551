* Lumped coil models of the LNA

* Series R gives Q = 10 at 6 GHz and 27 C, and follows the TopMetal2 temperature
* coefficient of 3.8e-3 per K. It acts at DC as well, so Ls1 drops tens of mV.
* Substrate capacitance is 10 fF per nH, split between the two ends.
.subckt lna_coil plus minus sub l=1n
rseries plus mid r={2*3.14159265*6e9*l/10} tc1=3.8e-3
lcoil mid minus {l}
csub_plus plus sub {5e-15*l/1n}
csub_minus minus sub {5e-15*l/1n}
.ends lna_coil
