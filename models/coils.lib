* Lumped coil models of the LNA

* A square TopMetal2 spiral, 8 um wide with 2 um spacing. Its trace length
* comes from the modified Wheeler formula for the inductance and turns, and
* its DC resistance from the 0.011 ohm per square of TopMetal2. A 5.6 nH coil
* of 3.5 turns is 253 um across with 3.08 mm of trace and 4.23 ohm at DC.
*
* The loss above DC comes from a two-section skin ladder, each section a part
* of the inductance in parallel with a resistor, with corners at 3 and 12 GHz
* and the second section half the first. One scale factor sizes both so that
* the coil has exactly l and Q = 10 at 6 GHz and 27 C. The loss then rises
* about as the root of frequency, like skin effect, and a 5.6 nH coil has
* Q = 8.6 at 3.1 GHz and 11.0 at 8.0 GHz.
*
* The loss follows the TopMetal2 coefficient of 3.8e-3 per K. The DC resistor
* takes it directly. At 6 GHz the 3 GHz section loses power as its resistance
* to the power 0.6 and the 12 GHz section as the power -0.6, so the section
* resistors get 3.8e-3/0.6 per K and its negative. The 6 GHz loss of a 5.6 nH
* coil then rises by 19 % from 27 to 85 C and falls by 20 % to -20 C.
*
* Substrate capacitance is 10 fF per nH, split between the two ends.
*
* coil_rdc_scale scales the DC resistance alone, for the coil crossings, and
* leaves the ladder as sized for the nominal coil.
.param coil_rdc_scale=1

.subckt lna_coil plus minus sub l=1n turns=3.5 width=8u space=2u

* trace length and DC resistance
.param wheeler = {2.34*4e-7*3.14159265*turns*turns}
.param ring = {turns*width + (turns - 1)*space}
.param mean_side = {(l + sqrt(l*l + 4*wheeler*l*2.75*ring))/(2*wheeler)}
.param length = {4*turns*mean_side}
.param rdc = {0.011*length/width}

* skin ladder for Q = 10 at 6 GHz
.param omega = {2*3.14159265*6e9}
.param corner1 = {2*3.14159265*3e9}
.param corner2 = {2*3.14159265*12e9}
.param weight = {omega*corner1/(corner1*corner1 + omega*omega) + 0.5*omega*corner2/(corner2*corner2 + omega*omega)}
.param share = {(0.1 - rdc/(omega*l))/weight}
.param lskin1 = {share*l}
.param lskin2 = {0.5*share*l}
.param lmain = {l - lskin1/(1 + (omega/corner1)**2) - lskin2/(1 + (omega/corner2)**2)}
.param alpha = 3.8e-3

rdc plus inner {coil_rdc_scale*rdc} tc1={alpha}
lmain inner skin1 {lmain}
lskin1 skin1 skin2 {lskin1}
rskin1 skin1 skin2 {corner1*lskin1} tc1={alpha/0.6}
lskin2 skin2 minus {lskin2}
rskin2 skin2 minus {corner2*lskin2} tc1={-alpha/0.6}
csub_plus plus sub {5e-15*l/1n}
csub_minus minus sub {5e-15*l/1n}
.ends lna_coil
