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

Recorded runs
-------------

Finding 11 is covered by a run outside CI, ``make open-pins``, which powers the IP up with PD and GAIN undriven (200 fF of board trace on each) and reads the bench 380 to 400 ns later. At tt it gave PD at 1.16 V and GAIN at 1.16 V, so the IP is powered down, with a supply current of 0.57 uA, all three bias lines under 30 uV and the IREF pin at 34 mV.
