Crossings and mismatch
======================

The locked corners pair slow transistors with a low supply and wcs passives, and fast transistors with a high supply and bcs passives. The specification's ranges allow other pairs, so we ran each block's shortest bench once at four more corners, and the whole LNA with the coils' DC resistance halved and doubled and with their capacitance 1.3 times the drawn figure, on the extracted core with the coils reattached, and 100 mismatch samples of the S-parameters at tt. Neither run is part of CI. Both were run on this revision's circuit.

Crossings
---------

Command: ``make crossings``, which runs ``signoff run crossings/lna_crossings.toml``. The configuration sits outside signoff/, so CI never runs it. It took 298 s wall on 8 cores, with two long transistor runs on the machine beside it, and 19 CPU-minutes. Besides the four process crossings, it runs the whole LNA at tt and ss_hot with every coil's DC resistance halved and doubled (the corner parameter coil_rdc_scale of models/coils.lib, the skin ladder left as sized for the nominal coil), and with every coil's substrate capacitance 1.3 times its drawn figure (coil_cap_scale), for the substrate loss and the field between the turns that the extraction leaves out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_typ
     - ss
     - 1.08 V
     - -20 C
     - typical
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - ss_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - -20 C
     - wcs

The LNA's rows use its sp, noise and headroom benches. The block rows are those of each leaf's own configuration, on its block bench, judged at the four process crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_typ
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - S21 minimum, high gain (dB)
     - at least 10
     - 16.34
     - 14.31
     - 12.77
     - 19.18
   * - S11 maximum, high / low gain (dB)
     - at most -7
     - -9.97 / -9.77
     - -10.70 / -10.43
     - -11.36 / -11.05
     - -8.78 / -8.58
   * - Gain step at 6 GHz (dB)
     - 8 to 12
     - 9.14
     - 8.74
     - 8.93
     - 8.89
   * - Noise figure maximum (dB)
     - at most 5.0
     - 2.93
     - 4.27
     - 4.59
     - 2.63
   * - Rollett K minimum, high / low gain
     - above 1
     - 6.5 / 58
     - 8.1 / 59
     - 9.6 / 76
     - 4.9 / 39
   * - \|delta\| maximum, high / low gain
     - below 1
     - 0.982 / 0.982
     - 0.977 / 0.977
     - 0.981 / 0.981
     - 0.979 / 0.979
   * - Smallest vds less vdsat (mV)
     - at least 50
     - 81.7
     - 87.9
     - 67.7
     - 170.5
   * - lna_cg: gm + gmb at 4.3 mA (mS)
     - at least 28
     - 40.99
     - 37.24
     - 36.27
     - 41.21
   * - lna_cs: gain into 200 ohm (dB)
     - at least 3.3
     - 3.97
     - 8.01
     - 4.07
     - 9.71
   * - lna_sf: gain into 50 ohm (dB)
     - at least -8
     - -7.35
     - -5.23
     - -6.79
     - -4.72
   * - lna_gsw: switch on-resistance (ohm)
     - at most 30
     - 21.07
     - 21.91
     - 24.88
     - 14.23
   * - lna_bias: CG current (mA)
     - 3.85 to 4.75
     - 3.94
     - 4.27
     - 3.95
     - 4.72

Every row holds at the process crossings. Two findings came out of earlier runs of them.

The first run, with R_pcas at 33 um, gave a smallest margin of 47.4 mV at ss_bcs, in MP_sf of the follower line. The bcs resistor lowers the drop that sets the cascode gate, and so the vds of the lower device. R_pcas went to 37 um, which shares the drop between MP_sf and its cascode over both passive extremes.

The CG current used to leave the bias block's own window at ss_bcs (3.72 mA) and ff_wcs (4.94 mA), because the replica copied the coil's DC drop with an rsil resistor whose sheet resistance moves with the resistor corner while the coil's does not. The replica now sits on VSS with no resistor, and the current stays inside the window at every crossing (3.94 to 4.72 mA).

Coil resistance and capacitance
-------------------------------

Every coil's DC resistance halved and doubled, and every coil's substrate capacitance 1.3 times its drawn figure, from the same run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, half
     - tt, double
     - tt, C x 1.3
     - ss_hot, half
     - ss_hot, double
     - ss_hot, C x 1.3
   * - S21 minimum, high gain (dB)
     - at least 10
     - 17.20
     - 14.81
     - 15.30
     - 14.58
     - 11.79
     - 12.51
   * - S11 maximum, high / low gain (dB)
     - at most -7
     - -9.39 / -9.18
     - -11.00 / -10.70
     - -9.85 / -9.62
     - -10.80 / -10.57
     - -12.62 / -12.22
     - -11.28 / -11.00
   * - Gain step at 6 GHz (dB)
     - 8 to 12
     - 9.12
     - 9.10
     - 9.29
     - 8.77
     - 8.72
     - 8.94
   * - Noise figure maximum (dB)
     - at most 5.0
     - 3.24
     - 3.87
     - 3.66
     - 4.26
     - 5.12 (missed)
     - 4.82
   * - Rollett K minimum, high / low gain
     - above 1
     - 4.4 / 43
     - 12.0 / 79
     - 6.2 / 53
     - 7.5 / 61
     - 22.2 / 122
     - 11.1 / 78
   * - \|delta\| maximum, high / low gain
     - below 1
     - 0.986 / 0.986
     - 0.970 / 0.970
     - 0.980 / 0.980
     - 0.981 / 0.981
     - 0.958 / 0.958
     - 0.973 / 0.973
   * - Smallest vds less vdsat (mV)
     - at least 50
     - 119.3
     - 119.4
     - 119.3
     - 78.8
     - 79.7
     - 79.2
   * - Supply power (mW)
     - at most 17 at tt
     - 14.97
     - 13.74
     - 14.49
     -
     -
     -
   * - CG current, in Ls1 (mA)
     -
     - 4.66
     - 3.75
     - 4.30
     -
     -
     -

Every locked row holds with the coils' capacitance at 1.3 times the drawn figure, the noise figure at ss_hot within 0.18 dB of its limit. With every DC resistance doubled the noise figure at ss_hot misses, at 5.12 dB against 5.0 dB at 8 GHz, and the miss is listed in signoff/pending. It read 5.19 dB on the revision before the gain step was reworked, where the open switch still left a loss at X. The compact coils have 6 to 8 ohm at DC, so doubling it adds more loss than it did for the 8 um coils of the revision before (4.70 dB there), and takes Lg2's Q at 6 GHz to about 7.2. Two mends were tried at that corner alone. Lg2 drawn 4 um wide gave 5.25 dB, and Lg2 and Ld1 both 4 um wide 5.28 dB, because their capacitance moves the tanks down and costs gain at 8 GHz, where the noise figure peaks. The CG bias copies no coil drop, so M1's current follows the coils' DC resistance, from 4.66 to 3.75 mA at tt against 4.30 mA nominal.

On the revision before, the headroom rows of these corners ran on the nominal coils, because the headroom bench included the corner's header ahead of the coil model's own defaults (design failure notes, section Corner parameters in the command benches). They now take the corner's coils.

Mismatch
--------

Command: ``make mismatch``, which runs ``signoff sim signoff/lna.toml sp --corner tt --samples 100`` on the extracted core. CI keeps its ten samples in the rows s21_hg_mismatch and gain_step_mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Range over 100 samples
     - Sigma
   * - S21 minimum, 3.1 to 8.0 GHz, high gain (dB)
     - 16.37
     - 15.80 to 16.82
     - 0.18
   * - Gain step at 6 GHz (dB)
     - 9.12
     - 8.49 to 9.79
     - 0.26
   * - S11 maximum, high gain (dB)
     - -9.96
     - -10.71 to -9.23
     - 0.31
   * - S11 maximum, low gain (dB)
     - -9.72
     - -10.43 to -9.03
     - 0.30
   * - Low-gain S21 at 6 GHz (dB)
     - 7.99
     - 6.72 to 8.94
     - 0.42
   * - Rollett K minimum, 0.1 to 30 GHz, high gain
     - 6.50
     - 6.02 to 7.14
     - 0.20
   * - High-gain ripple over the band (dB)
     - 5.08
     - 4.95 to 5.25
     - 0.06

Every sample meets the specification's rows. The stretch S11 of -10 dB, which is judged at nominal, is missed at nominal in both ranges. Some samples reach it in both ranges. The gain step's spread is wider than on the revision before (sigma 0.26 against 0.18 dB), because the CS mirror now carries most of the step and its replica's mismatch moves the low-gain current, and its lowest sample keeps 0.49 dB to the 8 dB limit at tt.
