Crossings and mismatch
======================

The locked corners pair slow transistors with a low supply and wcs passives, and fast transistors with a high supply and bcs passives. The specification's ranges allow other pairs, so we ran each block's shortest bench once at four more corners, and the whole LNA with the coils' DC resistance halved and doubled and with their capacitance 1.3 times the drawn figure, on the extracted core with the coils reattached, and 100 mismatch samples of the S-parameters at tt. Neither run is part of CI. Both were run on this revision's circuit.

Crossings
---------

Command: ``make crossings``, which runs ``signoff run crossings/lna_crossings.toml``. The configuration sits outside signoff/, so CI never runs it. It took 214 s wall on 8 cores and 23 CPU-minutes. Besides the four process crossings, it runs the whole LNA at tt and ss_hot with every coil's DC resistance halved and doubled (the corner parameter coil_rdc_scale of models/coils.lib, the skin ladder left as sized for the nominal coil), and with every coil's substrate capacitance 1.3 times its drawn figure (coil_cap_scale), for the substrate loss and the field between the turns that the extraction leaves out.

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
     - 16.33
     - 14.32
     - 12.84
     - 19.24
   * - S11 maximum, high / low gain (dB)
     - at most -7
     - -9.98 / -9.08
     - -10.71 / -9.44
     - -11.37 / -9.78
     - -8.79 / -8.20
   * - Gain step at 6 GHz (dB)
     - 8 to 12
     - 9.68
     - 10.13
     - 9.77
     - 10.42
   * - Noise figure maximum (dB)
     - at most 5.0
     - 2.91
     - 4.27
     - 4.58
     - 2.61
   * - Rollett K minimum, high / low gain
     - above 1
     - 6.2 / 83
     - 7.8 / 77
     - 9.3 / 81
     - 4.6 / 78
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
     - 17.30
     - 14.79
     - 14.98
     - 14.58
     - 11.66
     - 12.08
   * - S11 maximum, high / low gain (dB)
     - at most -7
     - -9.40 / -8.64
     - -11.01 / -9.52
     - -9.85 / -8.73
     - -10.81 / -9.69
     - -12.01 / -10.42
     - -10.52 / -9.61
   * - Gain step at 6 GHz (dB)
     - 8 to 12
     - 10.17
     - 10.78
     - 10.76
     - 9.38
     - 10.00
     - 9.96
   * - Noise figure maximum (dB)
     - at most 5.0
     - 3.21
     - 3.89
     - 3.69
     - 4.26
     - 5.19 (missed)
     - 4.91
   * - Rollett K minimum, high / low gain
     - above 1
     - 4.2 / 66
     - 11.8 / 95
     - 6.0 / 74
     - 7.1 / 94
     - 21.7 / 153
     - 10.6 / 111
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
     - 78.9
     - 79.8
     - 79.2
   * - Supply power (mW)
     - at most 17 at tt
     - 14.83
     - 13.60
     - 14.35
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

Every locked row holds with the coils' capacitance at 1.3 times the drawn figure, the noise figure at ss_hot within 0.09 dB of its limit. With every DC resistance doubled the noise figure at ss_hot misses, at 5.19 dB against 5.0 dB at 8 GHz, and the miss is listed in signoff/pending. The compact coils have 6 to 8 ohm at DC, so doubling it adds more loss than it did for the 8 um coils of the revision before (4.70 dB there), and takes Lg2's Q at 6 GHz to about 7.2. Two mends were tried at that corner alone. Lg2 drawn 4 um wide gave 5.25 dB, and Lg2 and Ld1 both 4 um wide 5.28 dB, because their capacitance moves the tanks down and costs gain at 8 GHz, where the noise figure peaks. The CG bias copies no coil drop, so M1's current follows the coils' DC resistance, from 4.66 to 3.75 mA at tt against 4.30 mA nominal.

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
     - 16.42
     - 15.80 to 16.97
     - 0.21
   * - Gain step at 6 GHz (dB)
     - 10.39
     - 9.99 to 10.86
     - 0.18
   * - S11 maximum, high gain (dB)
     - -9.97
     - -10.89 to -9.32
     - 0.28
   * - S11 maximum, low gain (dB)
     - -8.97
     - -9.55 to -8.53
     - 0.18
   * - Low-gain S21 at 6 GHz (dB)
     - 6.90
     - 5.79 to 7.86
     - 0.40
   * - Rollett K minimum, 0.1 to 30 GHz, high gain
     - 6.30
     - 5.69 to 6.98
     - 0.24
   * - High-gain ripple over the band (dB)
     - 5.15
     - 4.99 to 5.25
     - 0.06

Every sample meets the specification's rows. The stretch S11 of -10 dB, which is judged at nominal, is missed at nominal in both ranges. Some samples reach it in high gain and none in low gain.
