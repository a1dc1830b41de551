* Lumped coil models of the LNA

* A square spiral on TopMetal2, drawn by layout/lna_coil.tcl from the same
* four numbers: turns, trace width, spacing and outer side. The drawn path
* starts with a 10 um lead at the outer corner, its sides run d, d, d-p, d-p,
* d-2p and so on (d the outer centreline side, p the pitch), and a TopMetal1
* underpass takes the inner end out across the turns.
*
* Inductance comes from the modified Wheeler formula for a square spiral,
* L = 2.34 mu0 n^2 davg / (1 + 2.75 rho), from "Simple Accurate Expressions
* for Planar Spiral Inductances" (Mohan, del Mar Hershenson, Boyd and Lee,
* IEEE Journal of Solid-State Circuits, October 1999), section II-A. The DC
* resistance is the drawn trace at 0.011 ohm per square of TopMetal2.
*
* The loss above DC comes from a two-section skin ladder, each section a part
* of the inductance in parallel with a resistor, with corners at 3 and 12 GHz
* and the second section half the first. One scale factor sizes both so that
* the coil has exactly its inductance and Q = 10 at 6 GHz and 27 C. The loss
* then rises about as the root of frequency, like skin effect.
*
* The loss follows the TopMetal2 coefficient of 3.8e-3 per K. The DC resistor
* takes it directly. At 6 GHz the 3 GHz section loses power as its resistance
* to the power 0.6 and the 12 GHz section as the power -0.6, so the section
* resistors get 3.8e-3/0.6 per K and its negative.
*
* Capacitance to substrate uses Magic's extraction coefficients for TopMetal2
* (3.233 aF/um2, 31.175 aF/um of edge) and TopMetal1 (5.649 aF/um2, 37.383
* aF/um) over substrate. Magic shields most of an edge's fringe behind a
* neighbour. Two parallel TopMetal2 lines of one net, 400 um long, keep 3.6 %
* of it on their facing edges 2 um apart, 7.8 % at 3 um and 15.7 % at 5 um in
* Magic's extraction, so the outer and inner outlines of the spiral count as
* edge, and the facing edges count at a share taken on the line through the 2
* and 5 um figures. Half of the total sits at each end. The overlap of the
* underpass with the turns and the field between the turns join points of one
* net, so the extraction gives none of it and neither does the model.
*
* coil_rdc_scale scales the DC resistance alone and coil_cap_scale the
* substrate capacitance, both for the coil crossings.
.param coil_rdc_scale=1
.param coil_cap_scale=1

.subckt lna_coil plus minus sub turns=3.5 width=4u space=2u outer=150u

* drawn geometry
.param lead = 10u
.param pitch = {width + space}
.param ring = {turns*width + (turns - 1)*space}
.param inner = {outer - 2*ring}
.param side = {outer - width}
.param segments = {floor(4*turns + 0.5)}
.param pairs = {floor(segments/2)}
.param length = {2*pairs*side - pitch*pairs*(pairs - 1) + (segments - 2*pairs)*(side - pitch*pairs) + lead}
.param underpass = {ring + lead}

* modified Wheeler inductance and DC resistance
.param l = {2.34*4e-7*3.14159265*turns*turns*(outer + inner)/2/(1 + 2.75*(outer - inner)/(outer + inner))}
.param rdc = {0.011*length/width}

* substrate capacitance
.param cplate = {3.233e-6*width*length + 5.649e-6*width*underpass}
.param outline = {4*(outer + inner)}
.param facing = {0.036 + 0.0403*(space/1u - 2)}
.param cedge = {31.175e-12*(outline + facing*max(2*length - outline, 0)) + 2*37.383e-12*underpass}
.param csub = {coil_cap_scale*(cplate + cedge)/2}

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
csub_plus plus sub {csub}
csub_minus minus sub {csub}
.ends lna_coil
