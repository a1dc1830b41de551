Wideband LNA, 3.1 to 8.0 GHz, datasheet
========================================

The LNA is the first stage of a UWB ranging receiver for a wearable health patch. It is built from sg13_lv MOS on IHP SG13G2 and runs from one supply of 1.08 to 1.32 V. A common-gate (CG) stage sets the 50 ohm input match and drives a cascoded, inductively degenerated common-source (CS) stage through a parallel-to-series resonant interstage network. A source follower drives the 50 ohm output. The static GAIN pin selects the high-gain or the low-gain range, and the static PD pin powers the IP down.

.. code-block:: text

               VDD ──────────┬──────────────────────┬─────────────────────┐
                            Ld1                  Ld2 ∥ Rd2                │
    RFIN ──┬── M1 source     │ X                     │ Y                  M3 (follower)
           │   (lna_cg)      ├── Cc ── Lg2 ── M2 gate (lna_cs)            ├── Cout ── RFOUT
          Ls1  gate: VBCG    │                M2 source ── Ls2 ── VSS     M4 sink (VBSF)
           │   + 5 pF        Rsh + switch (lna_gsw, closed at GAIN = 0)   │
          VSS                                                            VSS
    IREF, GAIN, PD ── lna_bias ── VBCG, VBCS (stepped by GAIN), VBSF

The five coils (Ls1 5.6 nH, Ld1 7.4 nH, Lg2 4.7 nH, Ls2 0.13 nH, Ld2 3.6 nH) are lumped models with a Q of 10 at 6 GHz and 27 C. They sit outside the drawn core and must be supplied with it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - RFIN
     - input
     - about 0.09 V DC at tt
     - 50 ohm antenna port with its DC path to VSS through Ls1. The antenna must be AC-coupled (the testbenches use 100 pF), because a DC load beside Ls1 upsets the CG bias.
   * - RFOUT
     - output
     - AC-coupled
     - 50 ohm output
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - the only supply
   * - VSS
     - ground
     - 0 V
     - substrate and signal ground
   * - IREF
     - input
     - 0.40 to 0.48 V
     - 100 uA reference current pushed into the pin
   * - GAIN
     - input
     - CMOS, static
     - 1 selects the high-gain range, 0 the low-gain range. A pull of about 1 uA holds an open pin at 1.
   * - PD
     - input
     - CMOS, static
     - 1 powers the IP down. A pull of about 1 uA holds an open pin at 1.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V, 1.2 V typical
   * - Temperature
     - -20 to 85 C
   * - Reference current
     - 100 uA into IREF
   * - Source and load
     - 50 ohm, the source AC-coupled
   * - Wake-up after PD is released
     - CG current within 5 % after 142 ns and CS current after 268 ns at tt, at most 320 ns (ss_cold)
   * - Supply current in power-down
     - 6.2 to 8.2 uA

The figures are judged at four corners: tt (1.2 V, 27 C, typical passives), ss_hot (1.08 V, 85 C, worst-case passives), ss_cold (1.08 V, -20 C, worst-case passives) and ff_cold (1.32 V, -20 C, best-case passives).

Performance
-----------

Unless a row says otherwise, every figure below is taken from the extracted layout of the five drawn leaves, with the core's capacitors, the wire loads between the leaves and the five coils reattached by the top netlist. They come from the run ``signoff run signoff/lna.toml`` on this revision, which writes them to build/signoff/lna/spec/values.csv. The mismatch spread is that of the ten fixed-seed samples at tt in the same run, and of the 100 samples of ``make mismatch`` recorded in Crossings and mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical (tt)
     - Worst, corner
     - Mismatch spread at tt
     - Source
   * - S21 minimum, 3.1 to 8.0 GHz, high gain (dB)
     - at least 10
     - 15.3
     - 13.0, ss_hot
     - 15.07 to 15.58 (10 samples), 14.68 to 16.11 (100)
     - extracted
   * - S11 maximum over the band, high gain (dB)
     - at most -7
     - -10.5
     - -9.6, ff_cold
     - -10.97 to -10.02 (100 samples)
     - extracted
   * - S11 maximum over the band, low gain (dB)
     - at most -7
     - -10.2
     - -9.3, ff_cold
     - -10.54 to -9.73 (100 samples)
     - extracted
   * - Gain step at 6 GHz (dB)
     - 8 to 12
     - 9.71
     - 8.89, ss_cold
     - 9.54 to 9.94 (10 samples), 9.02 to 10.36 (100)
     - extracted
   * - Noise figure maximum, 3.1 to 8.0 GHz, high gain (dB)
     - at most 5.0
     - 2.87
     - 3.79, ss_hot
     - not run
     - extracted
   * - Rollett K minimum, 0.1 to 30 GHz, high / low gain
     - above 1
     - 6.1 / 77
     - 2.7 / 44, ff_cold
     - not run
     - extracted
   * - \|delta\| maximum, 0.1 to 30 GHz, high / low gain
     - below 1
     - 0.64 / 0.64
     - 0.68 / 0.68, ff_cold
     - not run
     - extracted
   * - Supply power, high gain (mW)
     - at most 17 at tt
     - 14.3
     - 16.8 at ff_cold and 1.32 V, outside the limit's condition
     - not run
     - extracted
   * - IIP3 at 6 GHz, low gain (dBm)
     - at least -5 at tt
     - -4.0
     - -6.3, ss_cold, outside the limit's condition
     - not run
     - model
   * - Model against transistors, S21 at 6 GHz, worse range (dB)
     - at most 1
     - 0.33
     - 0.45, ff_cold
     - not run
     - model and extracted
   * - Transient gain at 6 GHz after PD release, high gain (dB)
     - at least 10
     - 17.4
     - 15.1, ss_hot
     - not run
     - extracted
   * - IREF pin voltage (V)
     - at most 0.85
     - 0.43
     - 0.48, ss_cold
     - not run
     - extracted
   * - Smallest vds less vdsat of the conducting MOS (mV)
     - at least 50
     - 119
     - 79, ss_hot
     - not run
     - extracted
   * - Noise figure at tt, stretch (dB)
     - at most 4.0
     - 2.87
     -
     - not run
     - extracted
   * - S11 at tt, stretch, high / low gain (dB)
     - at most -10
     - -10.5 / -10.2
     -
     - not run
     - extracted

The IREF, headroom and transient-gain rows are the project's own, added to the specification's. The IIP3 limit holds at tt, where the specification states it. At the other corners the model reads -3.9 dBm (ss_hot), -6.3 dBm (ss_cold) and -4.4 dBm (ff_cold), so a receiver that needs -5 dBm when cold must allow for it.

Other figures of the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 at 6 GHz, high / low gain (dB)
     - 17.4 / 7.7
     - 15.1 / 6.1
     - 17.8 / 8.9
     - 18.7 / 8.9
   * - Low-gain S21 at 3.1 / 8.0 GHz (dB)
     - -3.6 / -0.8
     - -4.8 / -1.5
     - -2.8 / 0.1
     - -2.5 / -0.2
   * - Gain step at 3.1 / 8.0 GHz (dB)
     - 21.8 / 19.6
     - 19.6 / 17.3
     - 21.3 / 19.1
     - 22.9 / 21.0
   * - S21 maximum over the band, high gain (dB)
     - 20.2
     - 17.3
     - 20.9
     - 22.1
   * - Band where high-gain S21 is 10 dB or more (GHz)
     - 2.24 to 9.06
     - 2.41 to 8.73
     - 2.23 to 9.00
     - 2.15 to 9.27
   * - CG current, in Ls1 (mA)
     - 4.28
     - 4.15
     - 4.15
     - 4.42
   * - CS current, in Ls2 (mA)
     - 3.78
     - 3.34
     - 3.19
     - 4.22
   * - Follower and bias current (mA)
     - 3.82
     - 3.52
     - 3.42
     - 4.09
   * - Total supply current, high gain (mA)
     - 11.9
     - 11.0
     - 10.8
     - 12.7

The low-gain range is narrow-band. Its S21 peaks near 6 GHz, where the step is specified, and the step grows to about 20 dB at both band edges. The shunt at X pulls the CG tank's resistance under the CS input resistance, so the two conjugate-match peaks merge.

Linearity
---------

The IIP3 row is judged on the Verilog-A model, in a two-tone transient at 5.995 and 6.005 GHz, each tone -30 dBm available from a 50 ohm source, over a 200 ns window that holds whole cycles of both tones and both third-order products. A second level of -40 dBm checks the slope of the products. The same two-tone on the extracted transistors at tt is recorded outside CI, because it takes about 32 minutes with one ngspice run on each level.

.. list-table::
   :header-rows: 1

   * - Run
     - IIP3 (dBm)
     - Product slope (dB/dB)
     - Tone gain (dB)
     - Command
   * - Model, tt
     - -4.02
     - 3.03
     - 7.61
     - ``signoff run signoff/lna.toml`` (model bench)
   * - Extracted transistors, tt
     - -4.32
     - 3.01
     - 7.61
     - ``make two-tone``

The two agree within 0.3 dB, and both sit 0.7 to 1 dB above the limit. The margin is thin because a smaller CS load, which would raise the low-gain IIP3, also lowers the high-gain S21 at ss_hot (with Rd2 at 150 ohm, -3.7 dBm and 12.3 dB in scratch runs of the design failure notes).

.. image:: plot_two_tone.png

The model
---------

models/lna.va holds the small-signal circuit of the whole IP between RFIN and RFOUT, with the bias nodes at AC ground. Each coil is its inductance and series resistance. The CG, CS and follower transconductors carry linear, square and cubic terms (i = gm v + gm2 v^2 + gm3 v^3), and the CS stage has its gate resistance, gate capacitances and the phase of its transconductance. Rd2 is the CS load beside Ld2, and the gain switch is a conductance and a capacitance at X that change with the range, as do the CS figures. Each transconductor has its channel noise (4kT gamma gm, gamma taken as 1 and not fitted) and each resistance its thermal noise. The model's noise is not judged by any row.

At every corner, the model bench (``python3 -m lna.model``) first finds the operating point of the transistors in both ranges. It then simulates each block alone at that point: admittances at 6 GHz of lna_cg, lna_cs (in both ranges), lna_sf, lna_gsw (both states) and the two coupling capacitors, and a DC sweep of each stage's output current over 60 mV either side of its bias, fitted with a fifth-order polynomial. Node capacitances add the wire loads of the core netlist and the coils' substrate capacitance. The bench compares the model's S21 at 6 GHz in ngspice with the transistors' in both ranges. The table holds the figures of the model bench in the sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, high / low gain (dB)
     - Model, high / low gain (dB)
     - Worse error (dB)
   * - tt
     - 17.38 / 7.67
     - 17.71 / 7.68
     - 0.33
   * - ss_hot
     - 15.08 / 6.08
     - 15.32 / 6.06
     - 0.24
   * - ss_cold
     - 17.81 / 8.92
     - 18.09 / 8.90
     - 0.28
   * - ff_cold
     - 18.70 / 8.94
     - 19.15 / 8.96
     - 0.45

Plots
-----

The plots are written by ``make plots`` (doc/plots.py) from the run folders of the last sign-off run. All S-parameter and noise curves are of the extracted core.

.. image:: plot_s21.png

.. image:: plot_s11.png

.. image:: plot_nf.png

.. image:: plot_stability.png

Area
----

The five leaves are drawn in Magic and each has its own sign-off with zero DRC errors and an LVS match. The areas are the LVS figure of each leaf's sign-off.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Contents
     - Area (um2)
   * - lna_cg
     - M1, two mirrored halves of 26 fingers
     - 279
   * - lna_cs
     - M2 under M2c, Rd2, the gate and cascode feeds
     - 769
   * - lna_sf
     - M3 over M4
     - 560
   * - lna_gsw
     - Rsh, its 2 pF block, the switch and its gate filter
     - 3861
   * - lna_bias
     - mirrors, replicas, power-down and gain logic
     - 6032
   * - Drawn core
     - the five leaves
     - 11501

Not drawn: the coupling, bypass and decoupling capacitors of the core (cap_cmim, about 21400 um2 at 1.5 fF/um2), the wiring between the leaves (estimated as capacitors in the core netlist) and the five coils.

.. image:: layout_lna_gsw.png

The other leaves are in layout_lna_cg.png, layout_lna_cs.png, layout_lna_sf.png and layout_lna_bias.png, written by ``make layout-png``.

Views
-----

``make views`` writes Touchstone files of both ranges at each corner, build/views/lna_RANGE_CORNER.s2p (RANGE hg or lg), from the extracted core, 0.1 to 30 GHz in 300 points, referred to 50 ohm with the 100 pF source coupling and 30 fF of pad capacitance at each port. They are not committed.
