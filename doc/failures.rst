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

Noise figure at ss_hot
----------------------

The noise figure row misses at ss_hot, where gm is lowest, the coils are lossiest and every thermal source runs at 358 K. The worst point is 8 GHz, but the curve is within 0.5 dB of it across the band. About 40 % of the noise comes from M1, 25 to 30 % from the CS stage (M2, M2c and Rd2) and 8 to 11 % from the follower. Three attempts are recorded.

1. The architecture's currents (CG 4.0 mA, CS 3.5 mA, follower 4.5 mA) with the retuned tanks gave 5.53 dB at ss_hot (scratch run, ideal replica bias, no wire loads).
2. A search over the tanks, device widths and the split of about 13 mA between the stages gave 4.91 dB at ss_hot (same scratch set-up). That design was rejected: it ran the CG near 6 mA from a 50 ohm DC path that the product does not have, put 22 dB of gain in front of the follower so that the low-gain IIP3 estimate fell to -10 dBm, and needed VBCG at 1.03 V at ss, 1.08 V, where no mirror fits.
3. The same search with three more bounds: a low-gain IIP3 estimate of at least -3.5 dBm, VBCG at most 0.90 V at ss_cold, and the estimated wire loads in place. It gave 5.36 dB in scratch, and the circuit as built gives 5.34 dB at ss_hot in the sign-off run (4.33 dB at tt). The input match at ff_cold (S11 near -9 dB) and the VBCG headroom stop the CG gm from rising further, and more gain in the CS stage costs low-gain linearity. The estimated wire loads alone cost 0.3 dB.

The row stays open. A CG current that rises with temperature would keep the match at ff_cold, but 30 % more CG current at ss_hot lowers the figure by only 0.2 dB (scratch), so the CS stage noise must come down as well.

Bias wake-up slower than the first power window
-----------------------------------------------

The power bench first averaged the supply current from 100 to 120 ns after power-down release, and read 1.1 mA where about 13 mA flows once settled. In the circuit as built the CS current reaches 95 % of its final value 270 ns after the release and the CG current after 135 ns (power bench at tt). The 5 pF CG-gate bypass charges from the mirror, and the CS gate follows VBCS through the 39 kohm gate feed and the interstage capacitance. The power and function benches now measure at least 330 ns after the release, and the README states the wake-up time.

CG mirror headroom with the coil drop
-------------------------------------

Once the Ls1 drop grew to about 0.2 V, VBCG reached 0.95 to 1.03 V at ss, 1.08 V, so a cascoded PMOS mirror had no room. The CG line lost its cascode, and the CG device was widened so that VBCG stays near 0.9 V at ss_cold.

Mirror noise on the bias lines
------------------------------

The first noise run of the whole circuit read 0.27 dB above the scratch copy at tt. The PMOS mirror of the CG line (2.3 % of the output noise at 3.1 GHz) and the gain inverter, whose output drives the switch gate and couples to X through the switch (2 %), were new contributors. The CG and follower lines now pass through 2 kohm and 5 kohm after their replicas, which with the bypass capacitors sets corners near 16 MHz, and the switch gate has a 20 kohm and 0.5 pF filter.

Estimated wire loads
--------------------

The scratch copy had no wire loads. Adding the estimates (25 fF at X, 10 fF at the interstage node, the CS gate and Y, 20 fF at the follower source and at RFIN) detuned the tanks and cost 0.3 dB of noise figure at ss_hot. The tanks were searched again with the loads in place.

Replica resistor temperature coefficient
----------------------------------------

With an rppd replica resistor (nearly flat with temperature) against the TopMetal2 coil (+3.8e-3 per K), the block bench put M1 at +7.0 % at -20 C and -6.8 % at 85 C. The CG replica resistor is now rsil (+3.1e-3 per K), which left +3.5 % and -2.9 % in the same block bench with the earlier device sizes, at the cost of the rsil sheet spread (about 6 % of M1 current between wcs and bcs). The temperature sweep was not repeated for the final sizes.

Headroom at ss_cold
-------------------

At ss, 1.08 V, -20 C the follower output sits at 0.21 V and M2's drain at 0.28 V (power bench, node voltages read from its deck). M4 has left saturation there and M2 is at its edge, so the CS current is 12 % under its tt value (3.24 against 3.67 mA) and the follower current drops by a similar share. Every row still holds at ss_cold, with S21 at 14.5 dB and a noise figure of 3.8 dB, so this is not fixed yet. A cascode gate above VDD is not available, and a wider M4 or M2c would buy some of the margin back.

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
     - 5.1, 3.7, 3.2 mA
   * - Supply power at tt
     - 14.9 mW
     - 14.9 mW
   * - Ls1 and its DC drop
     - 50 to 90 mV
     - 5.6 nH, about 0.11 V
   * - Low-gain CS current
     - half
     - 0.38 of the high-gain current
   * - Total shunt Rsh at tt
     - not set
     - about 44 ohm, with a 2 pF block and a 44 um switch
   * - Cascode gate of M2c
     - from the bias block
     - VDD through 5.6 kohm, decoupled in the core, because the bias block has no headroom for it
   * - CG bias line
     - cascode mirror
     - plain PMOS mirror, because VBCG sits near 0.9 V at ss_cold
