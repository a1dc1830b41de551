Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that produced them. Scratch runs used a flat copy of the core with ideal replica bias (ideal current sources into scaled replicas), so they are marked as such.

Input band too high with the plan's tank values
-----------------------------------------------

The first cut took the tank values from the architecture budgets (Ls1 4 nH, Ld1 6.5 nH, Lg2 5 nH, f0 near 5 GHz). The scratch S-parameter run at tt gave S11 of -6.1 dB and a noise figure of 5.3 dB at 3.1 GHz, with the rest of the band fine. The cause is the lower conjugate-match frequency sitting above 3.1 GHz, with Ls1 shunting the input there. A sweep of Ls1 and Ld1 moved the lower peak down. The circuit now uses Ls1 near 9 nH and Ld1 near 7.4 nH, which is larger than the architecture budget, so RFIN sits about 0.2 V above VSS rather than 50 to 90 mV.

Gain step too small with a 250 ohm shunt
----------------------------------------

With Rsh at 250 ohm and the CS at half current, the scratch run gave a step of 4.9 dB at 6 GHz. X is a low-impedance node at mid-band, because the series tank presents roughly omega_T times Ls2 there, so a shunt must be near 50 ohm to pull the gain down by 10 dB. At that value the switch's off capacitance (about 28 fF) is seen through only 30 to 40 ohm and cost 0.3 dB of noise figure at 8 GHz. The fix moves part of the step into the CS mirror: the low-gain range runs the CS at 0.38 of its high-gain current, and the total shunt is about 53 ohm at tt.

Source DC path at RFIN
----------------------

The first benches fed RFIN straight from a 50 ohm port, whose DC path sits beside Ls1. That raised the CG current by about 25 % over the replica's target, and the scratch optimisation had quietly used that extra current. The IP expects an AC-coupled antenna port, so the benches now carry a 100 pF board capacitor at RFIN and the bias was retargeted.

Low-gain linearity with too much gain
-------------------------------------

With a high-gain S21 of 22 dB at 6 GHz, a scratch two-tone run in the low-gain range (tones at 5.9 and 6.1 GHz, -30 dBm each) gave an IIP3 of -10 dBm against the -5 dBm limit. The follower and the CS load set it. Rd2 was lowered to about 450 ohm and the follower current raised, which brings the same estimate to about -3.5 dBm. The IIP3 row itself is judged on the Verilog-A model, which is not built yet.

Bias wake-up slower than the first power window
-----------------------------------------------

The power bench first averaged the supply current from 100 to 120 ns after power-down release, and read 1.1 mA where about 13 mA flows once settled. The bias settles in about 250 ns: the 5 pF CG-gate bypass charges from the mirror, and the CS gate follows VBCS through the 35 kohm gate feed and the interstage capacitance. The power and function benches now measure from 340 ns on, and the datasheet states the wake-up time.

CG mirror headroom with the coil drop
-------------------------------------

Once the Ls1 drop grew to about 0.2 V, VBCG reached 0.95 to 1.03 V at ss, 1.08 V, so a cascoded PMOS mirror had no room. The CG line lost its cascode, and the CG device was widened so that VBCG stays near 0.9 V at ss_cold.

Replica resistor temperature coefficient
----------------------------------------

With an rppd replica resistor (nearly flat with temperature) against the TopMetal2 coil (+3.8e-3 per K), the block bench put M1 at +7.0 % at -20 C and -6.8 % at 85 C. The CG replica resistor is now rsil (+3.1e-3 per K), which leaves +3.5 % and -2.9 %, at the cost of the rsil sheet spread (about 6 % of M1 current between wcs and bcs).
