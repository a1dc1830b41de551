Crossings and mismatch
======================

The locked corners pair slow transistors with a low supply and wcs passives, and fast transistors with a high supply and bcs passives. The specification's ranges allow other pairs, so we ran each block's shortest bench once at four more corners, on the extracted core with the coils reattached, and 100 mismatch samples of the S-parameters at tt. Neither run is part of CI. Both were run on this revision's circuit.

Crossings
---------

Command: ``make crossings``, which runs ``signoff run crossings/lna_crossings.toml``. The configuration sits outside signoff/, so CI never runs it. It took 31 s on 8 cores.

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

The LNA's rows use its sp, noise and headroom benches. The block rows are those of each leaf's own configuration, on its block bench.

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
     - 14.76
     - 13.85
     - 11.67
     - 18.03
   * - S11 maximum, high / low gain (dB)
     - at most -7
     - -10.55 / -10.29
     - -11.42 / -10.93
     - -13.01 / -12.24
     - -8.82 / -8.59
   * - Gain step at 6 GHz (dB)
     - 8 to 12
     - 8.96
     - 9.51
     - 9.22
     - 9.66
   * - Noise figure maximum (dB)
     - at most 5.0
     - 2.46
     - 3.62
     - 4.00
     - 2.12
   * - Rollett K minimum, high / low gain
     - above 1
     - 5.3 / 79
     - 9.6 / 91
     - 12.0 / 99
     - 3.5 / 65
   * - \|delta\| maximum, high / low gain
     - below 1
     - 0.67 / 0.67
     - 0.60 / 0.59
     - 0.58 / 0.58
     - 0.69 / 0.69
   * - Smallest vds less vdsat (mV)
     - at least 50
     - 81.4
     - 87.9
     - 67.8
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
     - 17.85
     - 18.63
     - 20.73
     - 12.24
   * - lna_bias: CG current (mA)
     - 3.85 to 4.75
     - 3.97
     - 4.22
     - **3.72**
     - **4.94**

Every row of the specification holds at the crossings. Two findings came out of them.

The first run, with R_pcas at 33 um, gave a smallest margin of 47.4 mV at ss_bcs, in MP_sf of the follower line. The bcs resistor lowers the drop that sets the cascode gate, and so the vds of the lower device. R_pcas went to 37 um, which shares the drop between MP_sf and its cascode over both passive extremes. The margin is now 67.8 mV there and 79 mV at ss_hot.

The CG current leaves the bias block's own window of 3.85 to 4.75 mA at ss_bcs (3.72 mA) and ff_wcs (4.94 mA). The replica copies the coil's DC drop with an rsil resistor, whose sheet resistance moves with the resistor corner while the coil's does not. The input match, which this current sets, still holds there (S11 of -8.8 dB at ff_wcs against -7 dB). The case is listed in signoff/pending. A resistor corner cannot be added to the rows of signoff/lna.toml without changing the locked corners, so it stays in this record.

Mismatch
--------

Command: ``make mismatch``, which runs ``signoff sim signoff/lna.toml sp --corner tt --samples 100`` on the extracted core. It took 2 minutes on 8 cores. CI keeps its ten samples in the rows s21_hg_mismatch and gain_step_mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Range over 100 samples
     - Sigma
   * - S21 minimum, 3.1 to 8.0 GHz, high gain (dB)
     - 15.33
     - 14.68 to 16.11
     - 0.25
   * - Gain step at 6 GHz (dB)
     - 9.71
     - 9.02 to 10.36
     - 0.25
   * - S11 maximum, high gain (dB)
     - -10.53
     - -10.97 to -10.02
     - 0.21
   * - S11 maximum, low gain (dB)
     - -10.17
     - -10.54 to -9.73
     - 0.17
   * - Low-gain S21 at 6 GHz (dB)
     - 7.67
     - 6.42 to 9.30
     - 0.53

Every sample meets the specification's rows. The stretch S11 of -10 dB, which is judged at nominal, holds in every sample in the high-gain range and is missed by some in the low-gain range.
