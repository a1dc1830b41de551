Design review
=============

The architecture was reviewed before any design work, by reviewers who had no part in it and who worked concrete cases through it by hand. Each finding below was checked against the architecture, which was then changed. No limit was eased. The last column names the bench, test or recorded run that now covers the case. Where that part of the design is not built yet, the column says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The two conjugate-match peaks multiply to f0 squared. With both tanks centred at 6 GHz the upper peak lands near 9.7 GHz and S21 at 3.1 GHz falls to about 8.5 dB at tt.
     - high
     - Both tanks and Ls1 are centred near the geometric band centre. The gain split is checked at 3.1 GHz, f0 and 8.0 GHz.
     - sp bench, rows s21_hg at every corner; band edges printed by ``lna.sp`` (band_low_ghz, band_high_ghz)
   * - 2
     - The CS output current falls as omega_T/omega, so a CS load centred near 6 GHz with a Q near 1 leaves S21 at 8 GHz about 3 dB under its 6 GHz value.
     - high
     - Ld2 resonates with the capacitance at Y near 8 GHz and Rd2 sets the rise across the band.
     - sp bench, row s21_hg, and the band edges
   * - 3
     - Noise figure at ss_hot and 3.1 GHz. Coil loss was missing from the budget, and hand models gave 5.1 to 5.5 dB against 5.0 dB.
     - high
     - The CG runs at a higher current with 1/(gm + gmb) under 50 ohm, and the interstage loading completes the match. Noise is budgeted at ss_hot and both band edges.
     - noise bench, row nf_hg at every corner, stretch row nf_hg_stretch
   * - 4
     - With gm + gmb of 20 mS, 1/gm alone is 50 ohm and the loading term can only add to it.
     - medium
     - As in 3, 1/gm is set below 50 ohm.
     - sp bench, rows s11_hg and s11_lg
   * - 5
     - Rsh and the halved CS current act on one divider at X, so the step came out near 8.4 dB at tt and 7.3 to 7.8 dB at ss_hot.
     - high
     - Rsh is sized in the low-gain state with the CS at its low current, for 10 dB at tt.
     - sp bench, rows gain_step at every corner and gain_step_mismatch
   * - 6
     - A switch of a few ohm puts about 190 fF on X, and a small one spreads the step from 8.0 to 11.6 dB over corners.
     - medium-high
     - The switch sits at the AC-ground end of Rsh, behind a cap_cmim block, so its off capacitance is seen through Rsh. Its on-resistance is part of Rsh.
     - sp bench, rows s21_hg and gain_step at ss_cold and ff_cold; gain-switch block bench (benches/blocks/gsw.sp)
   * - 7
     - The model was compared in the high-gain range only, while the IIP3 row comes from the low-gain model.
     - medium-high
     - The model is fitted and compared in both ranges, and a transistor two-tone run at tt in the low-gain range is recorded beside it.
     - model bench, row model_s21. Not built yet, so the row is listed in signoff/pending.
   * - 8
     - The coil's series R acts at DC, so a replica referred to VSS gives M1 only 70 to 80 % of its current.
     - medium
     - The replicas carry a source resistor scaled from the coil's DC resistance.
     - power bench, i_cg_ma and i_cs_ma at every corner; bias block bench (benches/blocks/bias.sp)
   * - 9
     - The sg13_lv wrapper defaults to rfmode=0, with no gate resistance, NQS or substrate network.
     - medium
     - M1, M2, M2c and M3 use rfmode=1.
     - tests/test_netlist.py checks rfmode=1 on these devices in the netlisted cells
   * - 10
     - Two stacked diodes at IREF sit at 1.2 to 1.4 V at ss_cold, above the supply.
     - medium
     - A single diode at IREF. The cascode gates are biased from separate branches.
     - power bench, v_iref at every corner
   * - 11
     - An open PD or GAIN pin floats its inverter to mid-rail, which draws crowbar current and half-opens the power-down switches.
     - low-medium
     - A weak pull of about 1 uA on each pin, PD to power-down and GAIN to high gain.
     - open-pins bench (benches/open_pins.sp), supply current and bias lines with both pins undriven
   * - 12
     - The locked rows might never run on the extracted core.
     - none
     - Not a fault. A layout key on a cell makes kind models simulate its extraction.
     - the table that signoff writes, once the core is drawn

Review of the first cut
-----------------------

The first cut of the whole circuit was read as netlists, schematics and waveforms, with runs on a copy at the four corners. Each finding held in those runs. The fixes below are in the circuit, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With rfmode=1 the kit's model adds its 40 ohm gate-resistance offset once per instance, whatever the finger count, while the extraction simulates every drawn finger as its own device. The schematic, with M1 in two instances and M2 in one, read 5.34 dB of noise figure at ss_hot, so it did not predict the drawn core.
     - high
     - Every RF device is written finger by finger, as an xschem instance array of one-finger devices (M1 two halves of 26, M2 34, M2c 51, M3 44). The noise figure at ss_hot is 3.73 dB on the extracted core (see the failure notes for the side-by-side figures).
     - noise bench, row nf_hg on the extracted core; tests/test_netlist.py checks the finger form
   * - 14
     - At 1.08 V the follower sink was 90 mV out of saturation at ss_hot, M2 had 41 to 45 mV, the lower PMOS mirror devices 2 to 5 mV and the CG mirror 36 mV.
     - high
     - A wider follower and sink, a wider cascode M2c, a bias block with a plain diode reference and single-device CS copies, a cascode only on the follower line, and a wider M1 at a lower current density so that VBCG leaves room for its PMOS. The smallest margin is now 79 mV (ss_hot) on the extracted core.
     - headroom bench (``lna.headroom``), project row headroom at every corner; crossings
   * - 15
     - The low-gain range is narrow-band, with a step of about 20 dB at both band edges against 10 dB at 6 GHz.
     - medium
     - Not changed. The row is stated at 6 GHz and holds. The low-gain S21 and the step at 3.1, 6.0 and 8.0 GHz are printed by ``lna.sp`` and stated in the README.
     - sp bench figures s21_lg_3g1_db, step_3g1_db, s21_lg_8g_db, step_8g_db
   * - 16
     - The leaf schematics showed no topology, and lna_bias was a grid of devices tied by labels, written by a schematic generator.
     - medium
     - Each leaf is a wired xschem drawing, the .sch files are the source and the generator is gone. The netlists are the same circuit apart from the repairs of findings 13 and 14, checked by comparing sorted device lines.
     - LVS of each drawn leaf against its schematic, in its own configuration

Review of the drawn core
------------------------

The signed-off drawn core was read as netlists, schematics, layout scripts and run folders, and tried on copies as an IP user would fit it: the interstage against Lo and Kiang's equations, coils with a drawn coil's DC resistance, a DC-grounded antenna, a bond wire with wiring at the CG gate, the model across the band, and the README's commands from a fresh clone. The figures in the fix column come from ``signoff run signoff/lna.toml`` on this revision unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - With the interstage cut at Cc, the CG tank resonated at 4.04 GHz and the series tank at 5.85 GHz, 45 % apart, so neither split peak was a full conjugate match (0.52 and 0.74 of the available power).
     - high
     - Ld1 4.6 nH, Lg2 5.5 nH and Ls2 0.25 nH put both tanks near 5.3 GHz (ratio 0.964 to 0.992 over the corners). The split peaks sit at 3.42 and 7.62 GHz at tt with 0.93 and 0.89 of the available power, against 3.49 and 8.11 GHz predicted from R1/R2 and Q by Section III.
     - tank bench (``lna.tank``), project row tank_ratio at every corner
   * - 18
     - The CG bias copied a DC drop that only the coil model had. With Ls1 at 3 ohm DC, M1 ran at 7.3 mA, the supply power reached 17.9 mW at tt and S11 -6.8 dB at ff_cold.
     - high
     - The coil model has a drawn TopMetal2 coil's DC resistance and a skin ladder for Q = 10 at 6 GHz. The CG replica lost its rsil and sits on VSS. M1 runs at 3.91 to 4.69 mA over the corners, and every locked row holds with the coils' DC resistance halved and doubled.
     - power and sp benches; ``make crossings`` at tt and ss_hot with the DC resistance halved and doubled (Crossings and mismatch); tests/test_coils.py
   * - 19
     - A DC-grounded antenna (1 ohm at RFIN) put M1 at 8.1 mA, 18.8 mW at tt and S11 at -6.9 dB.
     - medium
     - A 10 pF cap_cmim DC block sits inside the core at RFIN, and the benches drive RFIN without a board capacitor.
     - ``make grounded-antenna`` (22 nH shunt coil at RFIN, sp and power at tt, recorded below)
   * - 20
     - With 0.1 nH between M1's gate and its bypass and 1 nH at the source, a kick grew into a 49 GHz oscillation.
     - high
     - The 5 pF bypass moved into lna_cg beside M1, and a 4 ohm rsil damps the gate. At twice the drawn wiring estimate (0.1 nH, the floor) the kick decays by 117.7 to 124.4 dB in 10 ns, and K stays above 4.7e6 with mu above 1.04 from 30 to 100 GHz.
     - kick bench, project row kick at every corner; rows k_hg_hf, k_lg_hf, delta_hg_hf, delta_lg_hf; planted fault cg_gate_damping; ``make kick-wiring`` with 0.3 nH
   * - 21
     - ``make sp`` failed from a fresh clone, the README had no set-up line, and the Touchstone reader accepted a 75 ohm file and an unknown frequency unit.
     - medium
     - ``make sp`` builds the layout first and runs the noise bench too. The README opens Use with the set-up command. The reader refuses any reference other than 50 ohm and any unit but Hz, kHz, MHz and GHz, and reads UTF-8 comments.
     - tests/test_readers.py; a fresh clone with an empty HOME running the README's commands
   * - 22
     - The low-gain range is usable near 6 GHz only. Its step was 21.8 and 19.6 dB at 3.1 and 8.0 GHz at tt.
     - medium
     - Most of the step moved into the CS mirror (18 of 104 units in low gain, with a two-finger replica for matching), and the rppd shunt is about 333 ohm behind the DC block, whose bottom plate sits on X so that the open switch leaves no loss at X in high gain. Ld1 grew to 4.63 nH to keep both tanks at one centre. The step at the centres of UWB channels 2, 5 and 9 is 8.39 to 11.23 dB over the four corners (8.80, 9.76 and 10.81 dB at tt), and the step at 6 GHz stays 8.23 to 9.68 dB over every corner's ten mismatch samples. The low-gain noise figure is at most 7.27 dB (ss_hot). Three attempts are in the design failure notes.
     - sp bench rows step_ch2, step_ch5 and step_ch9 at every corner, and gain_step_mismatch; noise bench figures nf_lg_ch2_db, nf_lg_ch5_db and nf_lg_ch9_db
   * - 23
     - The model holds at 6 GHz only. Over the band its S21 was off by up to 0.77 dB and its phase by up to 19 degrees.
     - medium
     - The bench fits the model over 3.1 to 8.0 GHz (datasheet, section The model). On this revision its S21 agrees with the transistors within 0.46 dB and 5.4 degrees over the band at every corner, and within 0.14 dB at 6 GHz.
     - model bench, figures s21_band_error_db and s21_phase_error_deg, row model_s21

Review of the retuned interstage
--------------------------------

The revision with both tanks at one centre, coils with a drawn coil's DC resistance, the DC block at RFIN and the damped CG gate was reviewed again on copies of its sign-off decks, together with the run time of its CI. Findings 24 to 30 are repaired and 31 is partly repaired. Unless a row says otherwise, the figures of the fixes come from ``signoff run signoff/lna.toml`` on a clean clone of the revision that repaired them, and the later rework of the gain step (finding 22) moved some of them by a few tenths of a dB.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The tanks were tuned on 10 fF per nH from each coil to substrate, a figure that no drawing gave. Counting every edge of the 8 um spirals that the model described with the kit's TopMetal2 coefficients gave 24 to 50 fF per nH, and 2.5 times the modelled capacitance dropped S21 to 8.2 dB and raised NF to 5.09 dB at tt.
     - high
     - Each coil is drawn (layout/lna_coil.tcl, a square TopMetal2 spiral with a TopMetal1 underpass, from its own line in the top netlist) and the coil model computes its inductance (modified Wheeler), DC resistance (drawn trace) and substrate capacitance (kit coefficients, with the share of fringe that Magic keeps between turns) from the same geometry. The formula reads 7 to 14 % under Magic's extraction of each drawn coil, 11 to 14 fF per nH for the compact coils. Ld1 moved from 4.63 to 4.31 nH and Ls2 from 0.249 to 0.352 nH, and Ls1 is drawn 8 um wide to keep its 4.3 ohm. The tanks sit at 5.38 and 5.46 GHz at tt, and every locked and project row holds on the drawn coils (S21 at least 13.55 dB at ss_hot, NF at most 4.57 dB). With every coil's capacitance 1.3 times its drawn figure (``make crossings``), every locked row still holds at tt and ss_hot, with S21 at least 12.08 dB and NF at most 4.91 dB at ss_hot.
     - tests/test_coils.py (the model within 20 % of Magic on each drawn coil, DC resistance at most half of the 6 GHz loss); every row of the sign-off; ``make crossings`` at tt and ss_hot with coil_cap_scale = 1.3
   * - 25
     - RFIN had no ESD protection, and the DC block's MIM plate was the pad.
     - medium
     - The kit's diodevdd_2kv and diodevss_2kv sit at RFIN on the pad side of the DC block in the core netlist, about 55 fF together at tt (model bench). Every locked row holds with them. S11 at tt is -9.97 dB in high gain and -8.97 dB in low gain, so both stretch S11 rows are missed and listed as pending. NF is 3.44 dB at tt and 4.57 dB at ss_hot.
     - every row of the sign-off, on the core netlist with the diodes
   * - 26
     - The match assumed a port with no bond wire, and no document said so. With 1 nH and a 50 fF pad S11 was -6.10 dB at tt.
     - medium
     - The datasheet states that the match is made at RFIN with no bond wire (a bump or a very short wire). The sp bench prints S11 behind 0.5 and 1 nH with a 50 fF pad, cascaded from its 20 MHz sweeps, and the noise bench simulates NF behind them. With 1 nH S11 is -6.01 and -4.82 dB at tt (high and low gain). A 0.35 pF shunt capacitor across the port at the board end of the wire brings it to -11.88 and -10.53 dB at tt and at most -9.27 dB over the corners.
     - figures of the sp and noise benches at every corner
   * - 27
     - CI was close to its time on a smaller machine. A clean clone passed in 80 minutes on 8 cores with other work running and used 258 CPU-minutes. The planted gate-damping fault made the kick oscillate, and ngspice then took 12 to 27 minutes a corner. The function bench's 350 ns wake-up at 10 ps steps took up to 23 minutes a corner.
     - medium
     - Two project rows hold the Edwards-Sinsky mu above 1 from 0.1 to 100 GHz in both ranges, from the sp bench with the CG gate wiring at the kick bench's margin (0.1 nH), and the gate-damping fault is aimed at the high-gain row. With the damping shorted, mu falls to -1.16 at 46.3 GHz at tt and -1.18 at ff_cold. The function bench runs the wake-up at the steps that accuracy sets and caps them at 10 ps only from 10 ns before the tone. Its gain moved by at most 0.002 dB at every corner. A clean clone with an empty HOME ran ``.ci/run`` in 537 s wall on 8 cores, with 45 CPU-minutes in the sign-off. On the revision with the drawn coils it ran in 771 s wall, with 66 CPU-minutes in the sign-off.
     - project rows mu_hg_gate and mu_lg_gate at every corner, planted fault cg_gate_damping; the function bench's row at every corner; the wall and CPU time that ``.ci/run`` prints
   * - 28
     - The 10 pF DC block and the two 9.6 pF decoupling capacitors were larger than the 8 pF that the kit's MIM generator draws.
     - low
     - The DC block is two 5 pF units and the decoupling four 4.8 pF units in the core netlist.
     - the drawn core's DRC and LVS, once the core is drawn
   * - 29
     - The power-down current left out the 100 uA reference, which keeps flowing into IREF while PD ties it to VSS.
     - low
     - The datasheet's power-down row says that the system must turn the reference off with PD.
     - the datasheet's power-down row
   * - 30
     - The model drifts from the transistors away from 6 GHz. Over 3.1 to 8.0 GHz its high-gain S21 was off by up to 6.2 dB and its S11 by up to 9.8 dB at tt, and the low-gain S21 by up to 3.0 dB, against 0.57 dB at 6 GHz.
     - medium
     - The coils follow the coil model's skin ladder, the supply and the CG and cascode gates' bypasses are in the fit, and every part is fitted over the band. On this revision the S21 error over the band is at most 0.46 dB in either range and the S11 error at most 1.2 dB, at the high-gain notch near 3.5 GHz.
     - model bench, figures s21_band_error_db and s11_band_error_db
   * - 31
     - The high-gain response is not flat. At tt S21 ran from 16.9 to 23.4 dB over the band and varied by 3.45 dB within UWB channel 1.
     - medium
     - Partly repaired. The sp bench prints the ripple over the band and within channels 1, 2, 5 and 9 from a 20 MHz sweep. The larger Ls2 took the band ripple at tt to 5.15 dB (16.4 to 21.5 dB), and within the channels it is 1.94, 2.07, 0.47 and 2.70 dB. Three attempts are in the design failure notes. Moving the tanks up by 5 % flattened channels 1 and 9 but left the gain step at ss_hot 0.75 dB above its floor.
     - figures of the sp bench at every corner
   * - 32
     - The datasheet and README misstated the ss_cold wake-up, power-down current and transistors' low-gain IIP3, and did not say that the match and stability rows assume both ports returned to VSS.
     - medium
     - Stated as run.
     - the datasheet and README
   * - 33
     - In lna_sf the follower sink's gate bar ran 0.185 to 0.21 um beside a Metal1 line 1.79 um wide, under M1.e's 0.22 um. The installed KLayout deck did not flag it.
     - low
     - The wide line is gone. The ring side stays 0.16 um wide and Via1 ties each source strip to it.
     - nothing in CI: the sign-off's DRC runs that deck, which passed the old drawing too

Recorded runs
-------------

Finding 11 is covered by a run outside CI, ``make open-pins``, which powers the IP up with PD and GAIN undriven (200 fF of board trace on each) and reads the bench 380 to 400 ns later, on the extracted core. At tt it gave PD at 1.15 V and GAIN at 1.15 V, so the IP is powered down, with a supply current of 0.58 uA, all three bias lines under 30 uV and the IREF pin at 34 mV. On the revision with the drawn coils it gave the same levels and 0.57 uA, and on the revision with the reworked gain step PD at 1.15 V, GAIN at 1.15 V and 0.59 uA.

The redrawn schematics of finding 16 were checked against the first cut by netlisting the first cut's schematics again with xschem and comparing sorted device lines, with each finger array folded into one line. 41 device lines are identical. The others differ only by the repairs.

- The wire-load capacitors of every leaf are gone, and the loads between leaves now sit in the core netlist.
- M1, M2, M2c and M3 are finger arrays (finding 13). M1 is 104 um wide in place of 84 um, M2c 102 um in place of 68 um, M3 88 um in place of 44 um and M4 144 um in place of 48 um (finding 14).
- Rd2 is 1.2 um long in place of 2.73 um, for the low-gain linearity.
- In lna_bias the cascodes of the reference and of both CS copies are gone, the reference is a diode, the gain switch drives the switched CS copy's gate (pgate_gain in place of pcas_gain), the CG copy has 41 fingers in place of 46, the CG replica is 2.5 um wide, the follower replica 3 um, and R_pcas is 37 um long (finding 14).

Finding 19 is covered by ``make grounded-antenna``, which runs the sp and power benches at tt with a 22 nH shunt coil (1 ohm at DC) from RFIN to ground. It gave S11 of -9.88 dB (high gain) and -10.10 dB (low gain), a high-gain S21 minimum of 16.89 dB, a step of 10.37 dB and a supply power of 14.34 mW, the same as without the coil, since the DC block keeps the coil off the CG bias. On the revision with the drawn coils and the ESD diodes it gave S11 of -10.20 and -9.18 dB, an S21 minimum of 16.46 dB, a step of 10.39 dB and 14.35 mW. On the revision with the reworked gain step it gave -10.19 and -9.94 dB, 16.39 dB, 9.11 dB and 14.49 mW.

Finding 20 is also covered by ``make kick-wiring``, the kick bench with 0.3 nH of CG gate wiring in place of the drawn estimate. The kick decayed by 122.4 dB at tt and 125.4 dB at ss_cold, on the revision with the drawn coils by 119.5 dB at tt and 121.9 dB at ss_cold, and on the revision with the reworked gain step by 118.8 dB at tt and 121.1 dB at ss_cold. The planted fault cg_gate_damping, which leaves the gate loop undamped, grew the kick by 11.6 dB at tt and 13.8 dB at ff_cold and decayed it by only 11.6 dB at ss_cold, with 0.1 nH, in the faults of an earlier sign-off run. At ss_hot it still decayed by 124 dB. Since finding 27 the fault is caught by the gate-wiring mu row, and the kick is no longer run on it.

After the change of finding 18, ``make two-tone`` read an IIP3 of -2.91 dBm at tt in the low-gain range on the extracted transistors (slope 2.98), beside -3.50 dBm from the model in the sign-off run. On the revision with the drawn coils it read -2.50 dBm (slope 2.98), beside -3.07 dBm from the model. On the revision with the reworked gain step it read -6.75 dBm (slope 2.35), beside -3.20 dBm from the model, which is open and listed in signoff/pending.

Finding 21 is covered by a fresh clone of this revision with an empty HOME, which ran ``python3 -m pip install -r requirements.txt`` and ``make sp`` in 85 s and printed the S-parameter and noise figures at tt.

The crossings and the long mismatch run are recorded in Crossings and mismatch.
