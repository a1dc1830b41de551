Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that produced them. Scratch runs used a flat copy of the core with ideal replica bias (ideal current sources into scaled replicas), so they are marked as such.

Input band too high with the plan's tank values
-----------------------------------------------

The first cut took the tank values from the architecture budgets (Ls1 4 nH, Ld1 6.5 nH, Lg2 5 nH, f0 near 5 GHz). The scratch S-parameter run at tt gave S11 of -6.1 dB and a noise figure of 5.3 dB at 3.1 GHz, with the rest of the band fine. The cause is the lower conjugate-match frequency sitting above 3.1 GHz, with Ls1 shunting the input there. A sweep of Ls1 and Ld1 moved the lower peak down. The circuit ended with Ls1 at 5.6 nH and Ld1 at 7.4 nH. With the CG at 4.3 mA, RFIN sits at 0.07 to 0.11 V over the corners (power bench of the sign-off run), inside the architecture's 50 to 90 mV at tt (0.09 V).


Gain step too small with a 250 ohm shunt
----------------------------------------

With Rsh at 250 ohm and the CS at half current, the scratch run gave a step of 4.9 dB at 6 GHz. X is a low-impedance node at mid-band, because the series tank presents roughly omega_T times Ls2 there, so a shunt must be near 50 ohm to pull the gain down by 10 dB. At that value the switch's off capacitance (about 28 fF) is seen through only 30 to 40 ohm and cost 0.3 dB of noise figure at 8 GHz. The fix moves part of the step into the CS mirror: the low-gain range runs the CS at 0.38 of its high-gain current, and the total shunt is about 53 ohm at tt.

Source DC path at RFIN
----------------------

The first benches fed RFIN straight from a 50 ohm port, whose DC path sits beside Ls1. That raised the CG current by about 25 % over the replica's target, and the scratch optimisation had quietly used that extra current. The IP expects an AC-coupled antenna port, so the benches now carry a 100 pF board capacitor at RFIN and the bias was retargeted.

Low-gain linearity with too much gain
-------------------------------------

With a high-gain S21 of 22 dB at 6 GHz, a scratch two-tone run in the low-gain range (tones at 5.9 and 6.1 GHz, -30 dBm each) gave an IIP3 of -10 dBm against the -5 dBm limit. The follower and the CS load set it. Rd2 was lowered to about 450 ohm and the follower current raised, which brought the same estimate to about -3.5 dBm.

The finger-by-finger RF devices (see below) cut the gate resistance and raised the gain again, to 22.7 dB at 6 GHz at tt. A two-tone run of the whole schematic at tt in the low-gain range, same tones, then gave -6.1 dBm. Rd2 was lowered from 390 to 180 ohm, which flattens the CS load. The same run then gave -2.9 dBm, and high-gain S21 at 6 GHz fell to 17.4 dB at tt on the extracted core, with its minimum over the band at 13.0 dB at ss_hot. An intermediate 250 ohm gave -4.2 dBm. On the extracted core, whose gain sits about 1.5 dB above the schematic's in the low-gain range, the same run gave -4.4 dBm with 180 ohm and -3.7 dBm with 150 ohm, where the high-gain S21 minimum at ss_hot fell to 12.3 dB. The circuit keeps 180 ohm, so the margin to -5 dBm is thin. The same schematic run read the products at inner nodes too. The third-order products sit 51 dBc under the tones at X, 59 to 62 dBc at the CS gate, 60 to 67 dBc at Y and 54 to 55 dBc at RFOUT, so the follower and the CG stage set the low-gain IIP3 rather than the CS stage. More follower current is the next lever, and the supply power at tt leaves about 2.7 mW for it. These runs used a scratch two-tone deck (the whole IP started at its operating point, tones from a 50 ohm source, amplitudes from the output over 10 to 30 ns) on a copy of the project. The IIP3 row itself is judged on the Verilog-A model, which reads -4.0 dBm at tt in the sign-off run, and the transistor two-tone of the same window (``make two-tone``, tones at 5.995 and 6.005 GHz) reads -4.3 dBm.


Noise figure at ss_hot
----------------------

The noise figure row missed at ss_hot in the first cut, where gm is lowest, the coils are lossiest and every thermal source runs at 358 K. About 40 % of the noise came from M1, 25 to 30 % from the CS stage (M2, M2c and Rd2) and 8 to 11 % from the follower. Three attempts were recorded before the cause was found.

1. The architecture's currents (CG 4.0 mA, CS 3.5 mA, follower 4.5 mA) with the retuned tanks gave 5.53 dB at ss_hot (scratch run, ideal replica bias, no wire loads).
2. A search over the tanks, device widths and the split of about 13 mA between the stages gave 4.91 dB at ss_hot (same scratch set-up). That design was rejected: it ran the CG near 6 mA from a 50 ohm DC path that the product does not have, put 22 dB of gain in front of the follower so that the low-gain IIP3 estimate fell to -10 dBm, and needed VBCG at 1.03 V at ss, 1.08 V, where no mirror fits.
3. The same search with three more bounds (a low-gain IIP3 estimate of at least -3.5 dBm, VBCG at most 0.90 V at ss_cold, the estimated wire loads in place) gave 5.36 dB in scratch, and the circuit as built gave 5.34 dB at ss_hot in the sign-off run (4.33 dB at tt).

The cause was the device model's gate resistance, described in the next note. Written finger by finger, the same circuit gave 3.72 dB at ss_hot, and the row is now met at every corner.


Bias wake-up slower than the first power window
-----------------------------------------------

The power bench first averaged the supply current from 100 to 120 ns after power-down release, and read 1.1 mA where about 13 mA flows once settled. In the first cut the CS current reached 95 % of its final value 270 ns after the release and the CG current after 135 ns (power bench at tt). The 5 pF CG-gate bypass charges from the mirror, and the CS gate follows VBCS through the 39 kohm gate feed and the interstage capacitance. The power and function benches measure at least 320 ns after the release. The power bench now prints both wake-up times at every corner, and the README states them at tt.


CG mirror headroom with the coil drop
-------------------------------------

Once the Ls1 drop grew to about 0.2 V, VBCG reached 0.95 to 1.03 V at ss, 1.08 V, so a cascoded PMOS mirror had no room. The CG line lost its cascode, and the CG device was widened so that VBCG stays near 0.9 V at ss_cold. The headroom note below takes this further.


Mirror noise on the bias lines
------------------------------

The first noise run of the whole circuit read 0.27 dB above the scratch copy at tt. The PMOS mirror of the CG line (2.3 % of the output noise at 3.1 GHz) and the gain inverter, whose output drives the switch gate and couples to X through the switch (2 %), were new contributors. The CG and follower lines now pass through 2 kohm and 5 kohm after their replicas, which with the bypass capacitors sets corners near 16 MHz, and the switch gate has a 20 kohm and 0.5 pF filter.

Estimated wire loads
--------------------

The scratch copy had no wire loads. Adding the estimates (25 fF at X, 10 fF at the interstage node, the CS gate and Y, 20 fF at the follower source and at RFIN) detuned the tanks and cost 0.3 dB of noise figure at ss_hot. The tanks were searched again with the loads in place.

Replica resistor temperature coefficient
----------------------------------------

With an rppd replica resistor (nearly flat with temperature) against the TopMetal2 coil (+3.8e-3 per K), the block bench put M1 at +7.0 % at -20 C and -6.8 % at 85 C. The CG replica resistor is now rsil (+3.1e-3 per K), which left +3.5 % and -2.9 % in the same block bench with the earlier device sizes, at the cost of the rsil sheet spread (about 6 % of M1 current between wcs and bcs). The temperature sweep was not repeated for the final sizes.

Gate resistance of the RF devices
---------------------------------

With rfmode=1 the kit's model adds a gate-resistance offset of 40 ohm once per instance, whatever the finger count. The first cut wrote M1 as two instances and M2, M2c and M3 as one each, so M1 saw about 22 ohm and M2 about 44 ohm in series with its gate. The extraction, however, simulates every drawn finger as its own device, so the drawn core has far less gate resistance than that schematic. Every RF device is now written finger by finger, as an xschem instance array of one-finger devices in the form in which it is drawn (M1 two halves of 26, M2 34, M2c 51 and M3 44 fingers of 2 um).

Noise figure at ss_hot, the worst corner:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Noise figure at ss_hot
     - Run
   * - First cut, RF devices as one or two instances
     - 5.34 dB
     - sign-off run of the first cut
   * - First-cut sizes, written finger by finger
     - 3.72 dB
     - scratch run of the schematic netlists
   * - Final circuit, schematic
     - 3.77 dB
     - ``signoff sim signoff/lna.toml noise --corner ss_hot --schematic``
   * - Final circuit, extracted core with the coils
     - 3.79 dB
     - ``signoff run signoff/lna.toml``

The per-finger form also raised the gain by 3 to 4 dB, which the low-gain linearity note deals with. It multiplies the devices of the netlist, and the function bench became slow, as the next note but one says.

Headroom at 1.08 V
------------------

In the first cut the follower sink M4 was 90 mV out of saturation at ss_hot, M2 had 41 to 45 mV, the lower PMOS devices of the bias mirror 2 to 5 mV and the CG mirror 36 mV (vds less vdsat, from a transient after settling). The headroom bench now prints the smallest margin of every conducting MOS and names the device, and a project row holds it to 50 mV at every corner. Three attempts are recorded, with schematic runs of the headroom bench.

1. M3 from 44 to 88 um (a lower vgs lifts the follower output), M4 from 48 to 144 um at 0.2 um (a lower vdsat), and M2c from 68 to 102 um (a lower vgs lifts M2's drain). The follower and CS devices then had at least 73 mV at ss_hot, but the lower PMOS mirror devices still had 2 to 6 mV.
2. A longer R_pcas (21 to 23 um) to share the drop between the lower PMOS devices and their cascodes, and then M2 at 51 fingers with the CS copies cut to two thirds to lower VBCS. The best was 15 to 17 mV at ss_hot. The reason is that the PMOS vdsat does not fall below 0.13 to 0.14 V at 85 C however wide the device (a sweep from 92 to 1472 um at 109 uA gave 0.172 to 0.128 V), while the reference's vsg of 0.40 V had to hold both its lower device and its cascode, and VBCS at 0.76 V left 0.32 V for two PMOS devices.
3. The bias was rebuilt for the 1.08 V supply. The PMOS reference is a plain diode, the CS copies are single devices and the gain switch acts on the switched copy's gate, and only the follower line keeps its cascode, with R_pcas at 37 um. M1 grew to 2 x 26 fingers with a 2.5 um replica and the CG copy fell to 41 fingers, so M1 runs at 4.3 mA and a lower current density, and VBCG leaves room for its PMOS. A cascoded CS replica (a copy of M2c over the replica, to put the replica's drain where M2's sits) was tried too and dropped, because at 1.32 V VBCS sits below M2's drain and the replica cascode left saturation (-116 mV at ff_cold). The extracted core now has at least 79 mV at every corner (MP_sf at ss_hot), and 47 mV at the ss crossing with bcs passives led to R_pcas at 37 rather than 33 um.

The CS replica therefore still sits at VBCS (0.6 to 0.76 V) while M2's drain sits at 0.4 V at 1.08 V and 0.8 V at 1.32 V. The CS current is 3.2 to 4.2 mA over the corners (power bench of the sign-off run).

Function bench run time
-----------------------

With every RF finger a device, the extracted core holds about 600 devices, and the function bench at tt ran for over 11 minutes without finishing. Two things set the step count. ngspice caps every time step at the print step unless a maximum step is given, so the 4 ps print step forced 87,500 steps through the whole wake-up. The behavioural mixers that formed the quadrature products in the deck also made each step about six times slower. The products are now formed from the saved output after the run, and the step is capped at 10 ps. The bench takes about 5 minutes a corner and reads 22.76 dB on an earlier extracted core, where 25 ps gave 22.97 dB and S21 at 6 GHz from the sp bench was 22.77 dB.


Bias layout too large
---------------------

The first drawing of lna_bias put the PMOS mirror in one row about 190 um long and ran every output net on its own Metal3 track across the whole cell. It passed DRC and LVS but took 242 x 80 um (18666 um2) with 2.2 pF of wiring. The mirror is now four interdigitated rows of two-finger units with a dummy at each row end, every device spread over all four rows so that its centroid sits within 0.5 um of the array centre (measured from the GDS), and each net's track spans only its own terminals. The cell is 6032 um2 with 976 fF of wiring (LVS and extraction figures of its own sign-off run), and the CG current row reads the same at every corner. Two traps met on the way are worth knowing. End fingers of a comb tied as dummies on a signal net were kept by LVS as extra devices, so the dummies are separate units tied wholly to the ring. And the Makefile left an old GDS in place when Magic failed, so a broken script once passed on the stale file. The rule now deletes the target first.

Model linearity without the square term
----------------------------------------

The first Verilog-A model gave each transconductor a linear and a cubic term only (i = gm1 v + gm3 v^3), fitted from a DC sweep of each block's output current. Its two-tone at tt in the low-gain range (the model bench run by hand on the extracted netlist of a sign-off run at tt) read an IIP3 of +1.0 dBm with a clean 3.0 dB/dB slope, against about -4.4 dBm from the scratch transistor run of the low-gain linearity note. So the cubic terms of the three stages leave out most of the product. It comes from second-order mixing: the square term of each stage makes products at the tone spacing (10 MHz) and near 12 GHz, and the square term mixes them back onto 2f1 - f2 and 2f2 - f1. The model now carries gm2 of each stage from the same fifth-order fit of the same sweep, and reads -4.0 dBm at tt (model bench of the sign-off run), against -4.3 dBm from the transistor two-tone of the same window (``make two-tone``).

Coil form in the Verilog-A model
--------------------------------

The model first wrote each coil as a voltage contribution on a named branch, V(coil) <+ l ddt(I(coil)). That worked until a resistor from G2 to ground was added for the CS gate's DC path. From then on ngspice's AC analysis gave 55 dB of S21, and the CS transconductance had no effect on it at all, although the operating point was zero everywhere and every parameter was read. Each coil current is now the voltage of its own internal node (1 A per V), with the inductor's equation written as a current balance on that node. With the same parameters S21 read 17.71 dB at tt against 17.38 dB from the transistors, in the same hand runs of the model bench.

The first transient of the model also grew without bound. The CS gate had no DC path then, so the operating point was singular at the inner gate, and the fit had left the transconductance's own phase out of the source admittance, which put -67 fF at S2. With the gate feed of the block (its 1 MHz gate conductance) and the corrected fit, S2 carries +67 fF and the two-tone settles.

Interstage tanks 45 % apart
---------------------------

The design review found the CG tank at 4.04 GHz and the series tank at 5.85 GHz on the extracted core at tt, with the interstage cut at Cc, so neither split peak was a full conjugate match (0.52 and 0.74 of the available power). Our tank bench (``lna.tank``) reads the same figures on that revision. Moving both tanks to one centre took four attempts, each a scratch run on a flat copy of the extracted leaves at tt, with the cell and coil changes described in the next notes.

1. Both tanks near 5.0 GHz (Ld1 4.9 to 5.2 nH, Lg2 6.0 to 6.4 nH, the first coil model below). The tanks sat within 5 %, but S21 peaked at 27.7 dB at 3.1 GHz, the step at 6 GHz rose to 12.8 to 15.2 dB, and the noise figure at 8 GHz and ss_hot reached 5.1 dB. The cause is the CS gain at the split peaks. At the lower peak the CS gate voltage is sqrt(R1/4R2) times omega0/omega above its value at the centre, about 11 dB with R1/R2 near 20, and the upper peak had moved in to 7.0 GHz.
2. Ls2 from 0.13 to 0.25 to 0.4 nH, which raises R2 (omega_T Ls2), and a larger Cc. The 3.1 GHz peak fell by about 2 dB only, and a larger Cc with the same Lg2 moved the series tank 15 % above the CG tank.
3. The centre raised to 5.3 to 5.6 GHz (Ld1 4.2 to 4.6 nH, Lg2 5.0 to 5.5 nH). The 8 GHz edge recovered (noise figure 4.1 to 4.2 dB at ss_hot), but at ff_cold S11 reached -7.0 dB at 3.1 GHz and Rollett K fell to 1.02 at 3.2 GHz, where S21 was 29 dB and S12 -36 dB.
4. The first coil model with a real DC resistance had a single skin branch, which left Q at 12.2 at 3.1 GHz and 8.7 at 8.0 GHz. That low-frequency Q, unlike the loss of a real spiral that rises about as the root of frequency, sharpened the lower peak. The coil model now has a two-section ladder (Q 8.6 at 3.1 GHz, 11.0 at 8.0 GHz), and with the centre near 5.3 GHz (Ld1 4.6 nH, Lg2 5.5 nH, Ls2 0.25 nH, Ls1 6.0 nH) and Rsh 1.2 um long the scratch run gave S21 of 16.9 to 23.4 dB, K of at least 2.2 at ff_cold, a step of 10.4 dB and a tank ratio of 0.98 at tt. That was the circuit before the coils were drawn.

Coil drop copied by the CG replica
----------------------------------

The coil model used to put its 6 GHz loss (21 ohm for Ls1) at DC too, and the CG replica carried an rsil resistor to copy that drop. With a drawn coil's DC resistance of about 4 ohm, the same bias gave M1 7.19 mA in place of 4.28 mA and S11 of -7.3 dB at tt (scratch run). The rsil is gone and the replica's source sits on VSS, with the replica at 2.3 um so that M1 runs at 4.3 mA with the coil's real drop. Without the copy, M1's current follows the coil's DC resistance: the scratch runs gave 4.66 and 3.75 mA at tt with the resistance halved and doubled. The temperature compensation of the note "Replica resistor temperature coefficient" went with the rsil.

DC-grounded antenna
-------------------

Behind a DC path at RFIN the CG bias collapsed (design review, finding 19). A 10 pF cap_cmim block now sits inside the core between RFIN and M1's source, and Ls1 hangs on the source side. A 5 pF block cost 0.3 dB of S11 at tt and brought the low-frequency \|delta\| to 0.992, so the block is 10 pF (scratch runs). The bench's 100 pF board capacitor is gone. \|delta\| at 0.1 GHz is now 0.98, since the block and Ls1 reflect nearly all of a 100 MHz signal at the input while the output coupling does the same at the output.

CG gate oscillation
-------------------

With 0.1 nH between M1's gate and its 5 pF bypass and 1 nH in front of RFIN, a 40 fC kick at RFIN grew (-10.5 dB from the first to the last nanosecond of 10 ns) and 0.3 nH held a steady oscillation (scratch kick runs at tt). A series gate resistor between the gate bus and the bypass damps the loop. 2 ohm decayed the kick by more than 95 dB with 0.1 to 0.3 nH at tt, but at 0.3 nH with the final tanks it still grew at tt, ss_cold and ff_cold (-8 to -10 dB), and the sp bench read \|S11\| of 1.26 at 28 GHz. 4 ohm decays 0.3 nH by 117 dB or more at tt and ff_cold, and is the value built (rsil 4 um by 1 um in lna_cg). Its noise cost, from scratch noise runs with 0.06 nH of wiring, is 0.1 dB for 2 ohm and about 0.24 dB for 5 ohm at tt, and the same at ss_hot. The bypass now sits inside lna_cg beside M1, its bottom plate on M1's guard ring.

Floating node in the tank bench
-------------------------------

The first tank bench cut Cc from X and drove the cut plate with an AC current source only, so the plate had no DC path. The operating point fell back to a transient one, which failed with a time step too small. A 1 Gohm resistor now holds the plate at DC, which leaves the series tank's impedance (about 50 ohm at resonance) unchanged.

Coil capacitance of the drawn spirals
-------------------------------------

The coil model used to put 10 fF per nH from the spiral to substrate, a figure that no drawing gave. The design review counted 24 to 50 fF per nH for the 8 um wide spirals that the model then described, by the kit's TopMetal2 coefficients with every edge counted. Each coil is now drawn (layout/lna_coil.tcl) and its capacitance comes from the drawn geometry. Magic shields an edge's fringe almost fully behind a neighbour 2 um away (two parallel TopMetal2 lines 2 um apart keep 3.6 % of the fringe on their facing edges), so a compact spiral of 5 to 6 turns, 3 to 3.5 um wide, extracts at 11 to 14 fF per nH, and the model's formula reads 7 to 14 % under Magic's figure on the five coils as built. Retuning on the drawn coils took three attempts, each a sign-off bench at one corner in a scratch copy of the project.

1. The five coils drawn at the inductances of the old circuit (Ls1 5.98, Ld1 4.63, Lg2 5.47, Ls2 0.249 and Ld2 3.59 nH), without the ESD diodes. At tt the CG tank sat at 5.19 GHz and the series tank at 5.41 GHz (tank ratio 0.959, limit 0.95), with S21 of at least 16.63 dB, S11 of -11.38 and -10.94 dB and NF 3.32 dB.
2. Ld1 down to 4.31 nH (outer side 118.5 um) with the ESD diodes in. The tanks moved to 5.39 and 5.41 GHz (ratio 0.995) at tt, and every locked row held at the four corners (S21 at least 13.94 dB at ss_hot, S11 at most -9.06 dB at ff_cold, NF at most 4.54 dB at ss_hot). But the bias block's own bench then gave M1 3.80 mA at tt against its 3.85 to 4.75 mA window. Ls1, 3 um wide, had 8.6 ohm at DC against 4.5 ohm before, and the CG bias copies no coil drop.
3. Ls1 redrawn 8 um wide with 5 um spacing (5 turns, 224 um, 6.01 nH, 4.34 ohm). M1 is back at 4.32 mA at tt. The larger capacitance at S1 and the restored current cost about 1 dB of S11 (-9.88 and -9.07 dB at tt), so the high-gain S11 stretch row was missed too. The larger Ls2 of the next note brought it to -10.01 dB. The formula then counted the facing edges at 3.6 % for every spacing, which left this coil, at 5 um spacing, 18 % under Magic's 167 fF. With the share taken from two lines 5 um apart (15.7 %), Ls1 has 78 fF per end in place of 68 fF and reads 7 % under Magic, and S11 at tt is -9.97 dB in high gain and -8.97 dB in low gain. Both stretch S11 rows are missed at tt, and every locked row holds (S11 at most -8.09 dB, at ff_cold in low gain). This is the circuit as built.

The extraction leaves out the loss of the substrate and the field between the turns, so ``make crossings`` also runs tt and ss_hot with every coil's capacitance 1.3 times its drawn figure.

Flatness of the high-gain response
----------------------------------

The high-gain S21 peaks near 3.3 GHz, at the lower split peak, and dips near 5 GHz between the peaks. Three changes were tried at tt on the circuit above (S21 ripple from the 100 MHz points of the sp bench, 5.51 dB over the band as built).

1. Ld2 at 2.90, 3.20, 4.21 and 4.81 nH in place of 3.59 nH. The band ripple was 5.62, 5.53, 6.72 and 7.69 dB, and the lower values of Ld2 cost 0.7 to 1.7 dB of gain.
2. Both tanks moved up by 5 % (Ld1 3.97 nH, Lg2 5.05 nH, tanks at 5.63 and 5.66 GHz). The band ripple stayed at 5.52 dB. The ripple within UWB channels 1 and 9 fell from 2.12 and 2.43 dB to 1.53 and 0.95 dB, but channel 2 rose to 2.25 dB, the gain step at ss_hot fell to 8.75 dB against its 8 dB floor and S11 at ff_cold rose to -8.07 dB. Moving the tanks down by 5 % raised the band ripple to 7.34 dB.
3. Ls2 from 0.249 to 0.352 nH (outer side 82 to 95 um), which raises R2 (omega_T Ls2) and brings the split peaks closer. The band ripple fell to 5.09 dB, the ripple within channels 1, 2, 5 and 9 to 1.63, 1.63, 0.38 and 2.21 dB, and S11 in high gain to -10.01 dB at tt. S21 at 8 GHz fell by about 0.5 dB (at least 16.44 dB at tt and 13.58 dB at ss_hot) and NF at ss_hot rose to 4.53 dB. Raising Lg2 to 5.60 nH to bring the series tank back to the CG tank (tank ratio 0.984 to 0.997 at tt) cost another 0.24 dB at 8 GHz and raised the ripple to 5.27 dB, so Lg2 stays at 5.47 nH and Ls2 is built at 0.352 nH.

Planted CS load fault no longer caught
--------------------------------------

The planted fault cs_load_length draws Rd2 1.6 um long in place of 1.2 um, in the schematic and the layout alike. On the revision before the coils were drawn it took the model's low-gain IIP3 at tt to -5.31 dBm, under the -5 dBm limit. With Ls2 at 0.352 nH the low-gain S21 at 6 GHz is about 0.4 dB lower, the IIP3 at tt was -3.07 dBm, and the fault took it to -4.83 dBm, which meets the limit (faults of the clean-clone sign-off run). The model fitted over the band read -2.67 dBm, and -4.70 dBm with the fault (model bench at tt on a patched copy). Since the gain step was reworked (Low-gain step across the UWB channels) the fault moves the IIP3 the other way, from -3.20 to -1.76 dBm at tt, while both ranges gain about 1.8 dB (faults of the sign-off run). The patch stays as it is and the miss is listed in signoff/pending, so the LNA's sign-off ends OPEN. A second planted fault, cs_low_units, draws the CS mirror's always-on part with 14 units in place of 18 and takes the model's low-gain IIP3 at tt to -6.58 dBm, which the IIP3 row catches.

Low-gain step across the UWB channels
-------------------------------------

The low-gain range used to be usable near 6 GHz only. Its step met the row at 6 GHz (10.4 dB at tt) but grew to 14.9, 12.6 and 18.6 dB at the centres of UWB channels 2, 5 and 9, because the 57 ohm shunt pulled X under the CS input resistance and merged the two conjugate-match peaks. The CS mirror step alone is nearly flat (4.6 dB), so we moved most of the step into the mirror and made the shunt lighter. Each attempt below was a scratch sweep at tt and then at the other corners, on a copy of the sign-off deck with the extracted leaves edited by hand (shunt length, switch fingers, mirror units), unless it says otherwise.

1. A lighter rppd shunt in the old order (R_shunt on X, the DC block's bottom plate on the switch), 2.5 um wide, with the CS at 10 of 52 mirror units in low gain. The step came to 9.57, 9.60 and 11.71 dB at tt, but 12.32 dB on channel 9 at ff_cold. In high gain the switch is open, and X then sees the tail (72 fF of switch, bottom plate and wiring) through R_shunt. With a few ohms in front that is a plain capacitance, but with 250 ohm it is a loss, which took the high-gain S21 minimum from 16.42 to 14.86 dB at tt. A 6-finger switch cut that loss (16.09 dB) but would have sat far over the gain switch's 30 ohm row, and a 16-finger switch raised the noise figure at ss_hot from 4.57 to 4.79 dB.
2. The shunt at the CS gate (G2) in place of X. Its step was flat (9.70, 8.72 and 8.86 dB at tt with about 600 ohm and 10 of 52 units), because a shunt there weighs on the lower peak while one at X weighs on the upper. But its off-state capacitance detuned the series tank, high-gain S21 fell to 14.9 dB and S11 to -9.6 dB, and Lg2 would have had to be redrawn, so it was set aside. The reversed order at X (block, switch, then R_shunt to ground) kept the high gain whole but gave 14 dB on channel 9, since the tail's capacitance bypasses R_shunt at 8 GHz.
3. The block's bottom plate on X and R_shunt between its top plate and the switch. The plate's 22 fF to substrate now loads the tank directly as a lossless capacitance, and only the switch's own off capacitance sits behind R_shunt. With R_shunt 2.5 by 3.5 um (about 333 ohm), a 16-finger switch (15 to 24 ohm, gain switch bench) and the CS at 9 of 52 units, the scratch runs gave steps of 8.66 to 11.58 dB over the three centres and four corners, a noise figure of 4.47 dB at ss_hot and a model IIP3 of -2.95 dBm at tt.

The sign-off sp bench at ss_hot then showed the gain_step_mismatch row missed: 7.76 to 9.61 dB over its ten samples (8.69 dB without mismatch). At 17 % of its high-gain current the CS runs at a high gm/I, so the threshold mismatch of its replica, one 2 um finger, moves the low-gain current by several per cent. A replica of two fingers with twice the mirror current (18 of 104 units in low gain, R_cs halved) gave 8.30 to 9.34 dB in ten scratch samples at ss_hot, and one of four fingers 8.35 to 9.14 dB. The four-finger replica doubled the bias cell (11198 um2) and its block bench failed at ss_cold (time step too small), so the two-finger one is built. 17 of 104 units would add 0.3 dB to every step but takes the model's low-gain IIP3 from -2.96 to -4.03 dBm at tt, so the CS stays at 18.

The lighter load on X raised the CG tank, and the tank ratio missed at ss_cold (1.051). Ld1 is drawn 123 um in place of 118.5 um (4.63 nH), which puts the ratio at 0.987 to 1.010 over the corners (tank bench).

As built, the sp bench of each corner (``signoff sim``, the decks of the sign-off run) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Step at channels 2 / 5 / 9 (dB)
     - 8.80 / 9.76 / 10.81
     - 8.39 / 9.37 / 10.13
     - 8.50 / 9.77 / 10.90
     - 8.81 / 9.73 / 11.23
   * - Step at 6 GHz, ten mismatch samples (dB)
     - 8.65 to 9.56
     - 8.23 to 9.27
     - 8.43 to 9.68
     - 8.59 to 9.47

The thinnest margins are the step's 0.23 dB at ss_hot under mismatch and channel 2's 0.39 dB at ss_hot. The low-gain noise figure fell from 10.5 to 12.9 dB to 4.6 to 7.3 dB over the corners, since the lighter shunt adds less noise at X.

Corner parameters in the command benches
----------------------------------------

The tank, headroom and model benches write their own decks, which included the corner's header before the netlists. ngspice keeps the last .param of a name, so the defaults of models/coils.lib overrode a corner's coil_rdc_scale or coil_cap_scale. A tank run with coil_cap_scale = 1.3 gave exactly the nominal figures, and the headroom rows of the earlier coil-resistance crossings ran on the nominal coils. The header now comes last in each of these decks.

Wide Metal1 beside the follower sink's gate bar
-----------------------------------------------

In lna_sf a Metal1 bus 1.79 um wide took M4's sources down to the VSS pin and merged with the lower side of M4's guard ring. The gate bar above it runs 41.8 um along the ring at 0.185 to 0.21 um, which the kit's rule M1.e forbids beside a line wider than 0.3 um (0.22 um). The installed KLayout deck passed the cell, because the via pads notch the gate bar's edge into runs shorter than 1 um. The ring side is now left as the generator draws it, 0.16 um wide and 0.21 um at the via pads, and each source strip is tied to it by Via1 where it crosses it. The change reads the same sf_gain, -7.35 dB at ss_cold, in the leaf's own sign-off run.

Where the circuit differs from the architecture
-----------------------------------------------

The budgets of the architecture were targets for the first cut. The circuit differs from them as follows, and the reasons are those above.

.. list-table::
   :header-rows: 1

   * - Item
     - Architecture
     - Circuit
   * - CG, CS, follower current at tt
     - 4.0, 3.5, 4.5 mA
     - 4.3, 3.8, 3.5 mA (the last with the bias block's 0.49 mA, 4.0 mA together)
   * - Supply power at tt
     - 14.9 mW
     - 14.5 mW
   * - Ls1 and its DC drop
     - 50 to 90 mV
     - 6.0 nH behind a 10 pF DC block, 4.3 ohm at DC, 19 mV at tt
   * - Interstage centre
     - near 5.0 GHz
     - near 5.4 GHz for both tanks, because a lower centre brought the upper peak in to 7 GHz and cost the 8 GHz edge
   * - Low-gain CS current
     - half
     - 18 of 104 mirror units, 0.17 of the high-gain current
   * - Total shunt Rsh at tt
     - not set
     - about 350 ohm, a 333 ohm rppd behind the 2 pF block, with a 32 um switch
   * - Cascode gate of M2c
     - from the bias block
     - VDD through 5.6 kohm, decoupled in the core, because the bias block has no headroom for it
   * - Bias mirror
     - cascode mirror
     - NMOS cascode turnaround, a plain PMOS diode reference, and a PMOS cascode on the follower line only, because the CG and CS lines have no room for two PMOS devices at 1.08 V
   * - RF devices
     - many short fingers
     - 2 um fingers, each written as its own RF device
   * - Model transconductance
     - cubic
     - linear, square and cubic terms, because second-order mixing sets most of the low-gain IIP3
