Crossings and mismatch
======================

The locked corners pair slow transistors with a low supply and wcs passives, and fast transistors with a high supply and bcs passives. The specification's ranges allow other pairs, so we ran each block's shortest bench once at four more corners, and the whole LNA with the coils' DC resistance halved and doubled, on the extracted core with the coils reattached, and 100 mismatch samples of the S-parameters at tt. Neither run is part of CI. Both were run on this revision's circuit.

Crossings
---------

Command: ``make crossings``, which runs ``signoff run crossings/lna_crossings.toml``. The configuration sits outside signoff/, so CI never runs it. Its rows took 80 s on 8 cores. Besides the four process crossings, it runs the whole LNA at tt and ss_hot with every coil's DC resistance halved and doubled (the corner parameter coil_rdc_scale of models/coils.lib), with the skin ladder left as sized for the nominal coil.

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
     - 16.31
     - 15.00
     - 13.48
     - 19.35
   * - S11 maximum, high / low gain (dB)
     - at most -7
     - -10.03 / -10.08
     - -11.15 / -10.70
     - -11.97 / -11.52
     - -8.90 / -8.70
   * - Gain step at 6 GHz (dB)
     - 8 to 12
     - 9.61
     - 10.16
     - 9.76
     - 10.37
   * - Noise figure maximum (dB)
     - at most 5.0
     - 2.67
     - 3.97
     - 4.26
     - 2.39
   * - Rollett K minimum, high / low gain
     - above 1
     - 3.9 / 76
     - 4.7 / 68
     - 5.7 / 71
     - 2.7 / 70
   * - \|delta\| maximum, high / low gain
     - below 1
     - 0.982 / 0.982
     - 0.977 / 0.977
     - 0.981 / 0.981
     - 0.979 / 0.979
   * - Smallest vds less vdsat (mV)
     - at least 50
     - 81.4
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
     - 17.84
     - 18.62
     - 20.72
     - 12.23
   * - lna_bias: CG current (mA)
     - 3.85 to 4.75
     - 3.94
     - 4.27
     - 3.95
     - 4.71

Every row holds at the process crossings. Two findings came out of earlier runs of them.

The first run, with R_pcas at 33 um, gave a smallest margin of 47.4 mV at ss_bcs, in MP_sf of the follower line. The bcs resistor lowers the drop that sets the cascode gate, and so the vds of the lower device. R_pcas went to 37 um, which shares the drop between MP_sf and its cascode over both passive extremes.

The CG current used to leave the bias block's own window at ss_bcs (3.72 mA) and ff_wcs (4.94 mA), because the replica copied the coil's DC drop with an rsil resistor whose sheet resistance moves with the resistor corner while the coil's does not. The replica now sits on VSS with no resistor, and the current stays inside the window at every crossing (3.94 to 4.71 mA).

Coil resistance
---------------

Every coil's DC resistance halved and doubled, from the same run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, half
     - tt, double
     - ss_hot, half
     - ss_hot, double
   * - S21 minimum, high gain (dB)
     - at least 10
     - 17.28
     - 16.05
     - 14.85
     - 12.94
   * - S11 maximum, high / low gain (dB)
     - at most -7
     - -9.66 / -9.37
     - -11.48 / -10.95
     - -11.25 / -10.99
     - -13.64 / -12.68
   * - Gain step at 6 GHz (dB)
     - 8 to 12
     - 10.29
     - 10.55
     - 9.55
     - 9.82
   * - Noise figure maximum (dB)
     - at most 5.0
     - 3.01
     - 3.50
     - 4.04
     - 4.70
   * - Rollett K minimum, high / low gain
     - above 1
     - 2.9 / 60
     - 6.2 / 81
     - 5.0 / 88
     - 11.3 / 128
   * - \|delta\| maximum, high / low gain
     - below 1
     - 0.986 / 0.986
     - 0.970 / 0.970
     - 0.981 / 0.981
     - 0.958 / 0.958
   * - Smallest vds less vdsat (mV)
     - at least 50
     - 119.3
     - 119.3
     - 79.2
     - 79.2
   * - Supply power (mW)
     - at most 17 at tt
     - 14.83
     - 13.59
     -
     -
   * - CG current, in Ls1 (mA)
     -
     - 4.66
     - 3.75
     -
     -

Every locked row holds. The CG bias copies no coil drop, so M1's current follows the coils' DC resistance, from 4.66 to 3.75 mA at tt against 4.30 mA nominal. Doubled resistance costs the most at ss_hot, where the noise figure reaches 4.70 dB against 5.0 dB.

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
     - 16.87
     - 16.24 to 17.44
     - 0.22
   * - Gain step at 6 GHz (dB)
     - 10.38
     - 9.97 to 10.87
     - 0.18
   * - S11 maximum, high gain (dB)
     - -10.28
     - -11.41 to -9.53
     - 0.33
   * - S11 maximum, low gain (dB)
     - -9.94
     - -10.97 to -9.21
     - 0.31
   * - Low-gain S21 at 6 GHz (dB)
     - 7.28
     - 6.13 to 8.26
     - 0.41
   * - Rollett K minimum, 0.1 to 30 GHz, high gain
     - 3.84
     - 3.40 to 4.31
     - 0.16

Every sample meets the specification's rows. The stretch S11 of -10 dB, which is judged at nominal, is missed by some samples in both ranges.
