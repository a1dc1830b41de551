Wideband LNA, 3.1 to 8.0 GHz, datasheet
========================================

The LNA is the first stage of a UWB ranging receiver for a wearable health patch. It is built from sg13_lv MOS on IHP SG13G2 and runs from one supply of 1.08 to 1.32 V. A common-gate (CG) stage sets the 50 ohm input match and drives a cascoded, inductively degenerated common-source (CS) stage through a parallel-to-series resonant interstage network. A source follower drives the 50 ohm output. The static GAIN pin selects the high-gain or the low-gain range, and the static PD pin powers the IP down.

.. code-block:: text

                     VDD ──────────┬──────────────────────┬─────────────────────┐
                                  Ld1                  Ld2 ∥ Rd2                │
    RFIN ── 10 pF ──┬── M1 source  │ X                     │ Y                  M3 (follower)
                    │   (lna_cg)   ├── Cc ── Lg2 ── M2 gate (lna_cs)            ├── Cout ── RFOUT
                   Ls1  gate: 4 ohm│               M2 source ── Ls2 ── VSS      M4 sink (VBSF)
                    │   to VBCG, 5 pF  Rsh + switch (lna_gsw, closed at GAIN = 0)│
                   VSS                                                         VSS
    IREF, GAIN, PD ── lna_bias ── VBCG, VBCS (stepped by GAIN), VBSF

The five coils (Ls1 6.0 nH, Ld1 4.6 nH, Lg2 5.5 nH, Ls2 0.25 nH, Ld2 3.6 nH) are lumped models of square TopMetal2 spirals, with a drawn coil's DC resistance and a Q of 10 at 6 GHz and 27 C (section Coils). They sit outside the drawn core and must be supplied with it. The CG load tank (Ld1 with everything at X) and the series tank into the CS gate (Cc, Lg2 and the CS input) both resonate near 5.3 GHz, and the CG stage's response splits into two conjugate-match peaks near 3.4 and 7.6 GHz (section Interstage).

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
     - DC-blocked
     - 50 ohm antenna port behind a 10 pF DC block inside the core. The antenna may be DC-grounded (a shorted monopole, a balun or an ESD shunt coil).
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
     - 50 ohm, the source DC-coupled or DC-grounded
   * - Wake-up after PD is released
     - CG current within 5 % after 126 ns and CS current after 255 ns at tt, at most 313 ns (ss_cold)
   * - Supply current in power-down
     - 6.2 to 8.2 uA

The figures are judged at four corners: tt (1.2 V, 27 C, typical passives), ss_hot (1.08 V, 85 C, worst-case passives), ss_cold (1.08 V, -20 C, worst-case passives) and ff_cold (1.32 V, -20 C, best-case passives).

Performance
-----------

Unless a row says otherwise, every figure below is taken from the extracted layout of the five drawn leaves, with the core's capacitors, the wire loads between the leaves and the five coils reattached by the top netlist. They come from the run ``signoff run signoff/lna.toml`` on this revision, which writes them to build/signoff/lna/spec/values.csv. The mismatch spread is that of the ten fixed-seed samples at tt in the same run. The 100 samples of ``make mismatch`` are recorded in Crossings and mismatch.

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
     - 16.9
     - 14.2, ss_hot
     - 16.62 to 17.44 (10 samples)
     - extracted
   * - S11 maximum over the band, high gain (dB)
     - at most -7
     - -10.3
     - -9.0, ff_cold
     - -10.73 to -9.74 (10 samples)
     - extracted
   * - S11 maximum over the band, low gain (dB)
     - at most -7
     - -9.9
     - -8.7, ff_cold
     - -10.38 to -9.42 (10 samples)
     - extracted
   * - Gain step at 6 GHz (dB)
     - 8 to 12
     - 10.38
     - 9.57, ss_cold
     - 10.08 to 10.70 (10 samples)
     - extracted
   * - Noise figure maximum, 3.1 to 8.0 GHz, high gain (dB)
     - at most 5.0
     - 3.18
     - 4.26, ss_hot
     - not run
     - extracted
   * - Rollett K minimum, 0.1 to 30 GHz, high / low gain
     - above 1
     - 3.8 / 67
     - 2.2 / 48, ff_cold
     - 3.40 to 4.00 / 60.7 to 69.7 (10 samples)
     - extracted
   * - \|delta\| maximum, 0.1 to 30 GHz, high / low gain
     - below 1
     - 0.980 / 0.980
     - 0.985 / 0.985, ff_cold
     - 0.980 (10 samples)
     - extracted
   * - Supply power, high gain (mW)
     - at most 17 at tt
     - 14.3
     - 17.2 at ff_cold and 1.32 V, outside the limit's condition
     - not run
     - extracted
   * - IIP3 at 6 GHz, low gain (dBm)
     - at least -5 at tt
     - -3.5
     - -5.6, ss_cold, outside the limit's condition
     - not run
     - model
   * - Model against transistors, S21 at 6 GHz, worse range (dB)
     - at most 1
     - 0.57
     - 0.78, ff_cold
     - not run
     - model and extracted
   * - Transient gain at 6 GHz after PD release, high gain (dB)
     - at least 10
     - 17.7
     - 15.5, ss_hot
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
   * - Tank ratio, CG over series, interstage cut at Cc
     - 0.95 to 1.05
     - 0.978
     - 0.964, ss_hot
     - not run
     - extracted
   * - Kick decay at RFIN, first to last ns of 10 ns (dB)
     - at least 20
     - 121
     - 118, ff_cold
     - not run
     - extracted
   * - Rollett K minimum, 30 to 100 GHz, high / low gain
     - above 1
     - 5.5e6 / 1.1e7
     - 4.7e6 / 1.0e7, ff_cold
     - not run
     - extracted
   * - \|delta\| maximum, 30 to 100 GHz, high / low gain
     - below 1
     - 0.825 / 0.820
     - 0.830, ff_cold / 0.824, ss_cold
     - not run
     - extracted
   * - mu minimum, 0.1 to 100 GHz, CG gate wiring 0.1 nH, high / low gain
     - above 1
     - 1.005 / 1.005
     - 1.004 / 1.004, ff_cold
     - not run
     - extracted
   * - Noise figure at tt, stretch (dB)
     - at most 4.0
     - 3.18
     -
     - not run
     - extracted
   * - S11 at tt, stretch, high / low gain (dB)
     - at most -10
     - -10.3 / -9.9 (low gain missed)
     -
     - not run
     - extracted

The IREF, headroom, transient-gain, tank, kick, 30 to 100 GHz and gate-wiring mu rows are the project's own, added to the specification's. The mu rows repeat the sp bench with the CG gate wiring at the kick bench's margin (0.1 nH). Their minimum sits at 0.1 GHz, where both ports reflect nearly all of the signal. The IIP3 limit holds at tt, where the specification states it. At the other corners the model reads -3.4 dBm (ss_hot), -5.6 dBm (ss_cold) and -3.8 dBm (ff_cold), so a receiver that needs -5 dBm when cold must allow for it. Between 30 and 100 GHz the gain is far below 0 dB, so K is large, and the Edwards-Sinsky mu stays at 1.042 to 1.049 over the corners in both ranges. The \|delta\| of 0.98 in the specification's window sits at 0.1 GHz, where the DC block with Ls1 and the output coupling reflect nearly all of the signal at both ports.

Other figures of the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 at 6 GHz, high / low gain (dB)
     - 17.7 / 7.3
     - 15.5 / 5.9
     - 18.0 / 8.4
     - 18.9 / 8.5
   * - Low-gain S21 at 3.1 / 8.0 GHz (dB)
     - -0.4 / -2.0
     - -1.4 / -2.9
     - -0.1 / -1.2
     - 0.5 / -1.3
   * - Gain step at 3.1 / 8.0 GHz (dB)
     - 22.8 / 19.2
     - 20.7 / 17.1
     - 22.0 / 18.8
     - 24.2 / 20.7
   * - S21 maximum over the band, high gain (dB)
     - 23.4
     - 20.3
     - 23.5
     - 25.9
   * - Band where high-gain S21 is 10 dB or more (GHz)
     - 2.51 to 8.92
     - 2.62 to 8.57
     - 2.56 to 8.87
     - 2.46 to 9.16
   * - Noise figure at 3.1 / 6.0 / 8.0 GHz, high gain (dB)
     - 2.87 / 2.87 / 3.18
     - 3.64 / 3.84 / 4.26
     - 2.44 / 2.46 / 2.68
     - 2.28 / 2.18 / 2.38
   * - CG current, in Ls1 (mA)
     - 4.30
     - 3.93
     - 3.91
     - 4.69
   * - CS current, in Ls2 (mA)
     - 3.78
     - 3.36
     - 3.20
     - 4.22
   * - Follower and bias current (mA)
     - 3.88
     - 3.59
     - 3.47
     - 4.13
   * - Total supply current, high gain (mA)
     - 12.0
     - 10.9
     - 10.6
     - 13.0
   * - M1 source DC level, behind the DC block (mV)
     - 19
     - 21
     - 14
     - 17

The low-gain range is narrow-band. Its S21 peaks near 5.5 GHz, and the step row at 6 GHz holds, but the step grows to about 20 dB at both band edges. The shunt at X pulls the CG tank's resistance under the CS input resistance, so the two conjugate-match peaks merge.

Interstage
----------

The tank bench (``python3 -m lna.tank``) cuts Cc from X in a copy of the core netlist, drives X and the cut end of Cc with test currents in turn, and reads the impedance of the CG tank (Ld1, M1's output, the gain switch and the wiring at X) and of the series tank (Cc, Lg2 and the CS input). Each tank's resonance is where its reactance passes zero, and R1 and R2 are the tanks' resistance there. The fraction of the CG stage's available power that the series tank draws, 4 Re(Zp) Re(Zs) / \|Zp + Zs\|^2, peaks at the two conjugate-match frequencies. Lo and Kiang, Section III, predicts them from w/w0 - w0/w = +-sqrt(R1/R2 - 1)/Q for two tanks at one centre w0 with equal Q, taken here as the geometric mean of the two loaded Q.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - CG tank, series tank (GHz)
     - 5.26, 5.38
     - 5.18, 5.38
     - 5.27, 5.35
     - 5.35, 5.39
   * - R1, R2 (ohm)
     - 701, 48
     - 626, 49
     - 780, 42
     - 800, 46
   * - Q1, Q2
     - 4.5, 4.0
     - 4.0, 3.9
     - 5.1, 4.6
     - 5.2, 4.2
   * - Split peaks, Section III (GHz)
     - 3.49, 8.11
     - 3.45, 8.08
     - 3.49, 8.08
     - 3.53, 8.16
   * - Split peaks, simulated (GHz)
     - 3.42, 7.62
     - 3.38, 7.60
     - 3.42, 7.62
     - 3.46, 7.68
   * - Fraction of available power at the peaks
     - 0.93, 0.89
     - 0.90, 0.90
     - 0.94, 0.91
     - 0.96, 0.87
   * - Transfer at the centre (dB)
     - -6.4
     - -6.0
     - -7.3
     - -7.0

The lower peak agrees with Section III within 2 % and the upper one sits 6 % under it. Q1 exceeds Q2, while the conjugate match of Section III needs them equal, and the coils' inductance falls by about 6 % from 3 to 8 GHz. The CS stage's gain is highest at the lower peak, where the CS gate voltage is about sqrt(R1/4R2) omega0/omega above its value at the centre, so the high-gain S21 peaks near 3.2 GHz (22.4 dB at 3.1 GHz at tt) and runs 16.9 to 19.2 dB from 4 to 8 GHz.

Coils
-----

Each coil is a square TopMetal2 spiral, 8 um wide with 2 um spacing, 3.5 turns unless the top netlist says otherwise (Ls2 one turn, Ld2 three). Its trace length comes from the modified Wheeler formula for its inductance and turns, and its DC resistance from the 0.011 ohm per square of TopMetal2. A two-section skin ladder (corners 3 and 12 GHz) sizes the loss above DC so that the coil has its inductance and Q = 10 at 6 GHz and 27 C. The substrate capacitance is 10 fF per nH, split between the ends. models/coils.lib holds the model, and tests/test_coils.py runs it in ngspice.

.. list-table::
   :header-rows: 1

   * - Figure, 5.6 nH of 3.5 turns
     - Value
   * - Outer size, trace length
     - 253 um, 3.08 mm
   * - DC resistance at 27 / 85 C (ohm)
     - 4.23 / 5.16
   * - Q at 3.1 / 6.0 / 8.0 GHz, 27 C
     - 8.6 / 10.0 / 11.0
   * - 6 GHz loss at 85 C and -20 C, against 27 C
     - +19 %, -20 %

The board or package must supply coils of these inductances, with a DC resistance near the model's. Every locked row holds with every coil's DC resistance halved and doubled at tt and ss_hot (Crossings and mismatch, section Coil resistance). The CG bias copies no coil drop, so M1's current moves with that resistance.

Input and gate
--------------

A 10 pF cap_cmim DC block sits inside the core between RFIN and M1's source, and Ls1 hangs on the source side, so the port takes a DC-grounded antenna. With a 22 nH shunt coil from RFIN to ground (``make grounded-antenna``, tt) S11 is -9.88 dB in high gain and -10.10 dB in low gain, and the supply power stays at 14.34 mW.

The 5 pF gate bypass sits inside lna_cg beside M1, its bottom plate on M1's guard ring, and a 4 ohm rsil resistor between M1's gate bus and the bypass damps the gate. Extraction carries no inductance, so the core netlist joins the gate bus to the resistor through 0.035 nH, the drawn 35 um from the farthest gate finger to the bypass at about 1 nH per mm. The kick bench puts 1 nH and 50 ohm in front of RFIN, doubles the gate wiring with a floor of 0.1 nH, kicks RFIN with 40 fC in 20 ps and compares the first and the last nanosecond of 10 ns. With 0.3 nH of gate wiring (``make kick-wiring``) the kick decays by 122.4 dB at tt and 125.4 dB at ss_cold. The resistor costs about 0.2 dB of noise figure (scratch noise runs of the design failure notes).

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
     - -3.50
     - 3.03
     - 7.28
     - ``signoff run signoff/lna.toml`` (model bench)
   * - Extracted transistors, tt
     - -2.91
     - 2.98
     - 7.22
     - ``make two-tone``

The two agree within 0.6 dB, with the model on the low side, and both sit 1.5 to 2.1 dB above the limit. Before the interstage was retuned, the transistors read -4.32 dBm, and -5.06 dBm with Ls1 at 3 ohm of DC resistance (design review, finding 18). The plot is of the model's products, from the sign-off run.

.. image:: plot_two_tone.png

The model
---------

models/lna.va holds the small-signal circuit of the whole IP between M1's source and RFOUT, with the bias nodes at AC ground. The bench puts the fitted DC block and the pad capacitance between the port and the model. Each coil is its inductance and its series resistance at 6 GHz, taken from the coil model's Q of 10 and the TopMetal2 coefficient, so the model holds the coils' loss near 6 GHz only. The CG, CS and follower transconductors carry linear, square and cubic terms (i = gm v + gm2 v^2 + gm3 v^3), and the CS stage has its gate resistance, gate capacitances and the phase of its transconductance. Rd2 is the CS load beside Ld2, and the gain switch is a conductance and a capacitance at X that change with the range, as do the CS figures. Each transconductor has its channel noise (4kT gamma gm, gamma taken as 1 and not fitted) and each resistance its thermal noise. The model's noise is not judged by any row.

At every corner, the model bench (``python3 -m lna.model``) first finds the operating point of the transistors in both ranges. It then simulates each block alone at that point: admittances at 6 GHz of lna_cg (its gate bus joined to the damping resistor, the bypass held), lna_cs (in both ranges), lna_sf, lna_gsw (both states), the DC block and the two coupling capacitors, and a DC sweep of each stage's output current over 60 mV either side of its bias, fitted with a fifth-order polynomial. Node capacitances add the wire loads of the core netlist and the coils' substrate capacitance. The bench compares the model's S21 at 6 GHz in ngspice with the transistors' in both ranges. The table holds the figures of the model bench in the sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, high / low gain (dB)
     - Model, high / low gain (dB)
     - Worse error (dB)
   * - tt
     - 17.66 / 7.28
     - 18.23 / 7.34
     - 0.57
   * - ss_hot
     - 15.49 / 5.85
     - 15.83 / 5.83
     - 0.34
   * - ss_cold
     - 18.00 / 8.44
     - 18.55 / 8.41
     - 0.55
   * - ff_cold
     - 18.94 / 8.52
     - 19.73 / 8.50
     - 0.78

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
     - M1, two mirrored halves of 26 fingers, its 5 pF gate bypass and 4 ohm gate resistor
     - 5590
   * - lna_cs
     - M2 under M2c, Rd2, the gate and cascode feeds
     - 769
   * - lna_sf
     - M3 over M4
     - 560
   * - lna_gsw
     - Rsh, its 2 pF block, the switch and its gate filter
     - 3871
   * - lna_bias
     - mirrors, replicas, power-down and gain logic
     - 5715
   * - Drawn core
     - the five leaves
     - 16505

Not drawn: the DC block, coupling, bypass and decoupling capacitors of the core (cap_cmim, about 24700 um2 at 1.5 fF/um2), the wiring between the leaves (estimated as capacitors in the core netlist, and the CG gate wiring as an inductance) and the five coils.

.. image:: layout_lna_gsw.png

The other leaves are in layout_lna_cg.png, layout_lna_cs.png, layout_lna_sf.png and layout_lna_bias.png, written by ``make layout-png``.

Views
-----

``make views`` writes Touchstone files of both ranges at each corner, build/views/lna_RANGE_CORNER.s2p (RANGE hg or lg), from the extracted core, 0.1 to 100 GHz in 1000 points, referred to 50 ohm with 30 fF of pad capacitance at each port and the IP's own DC block at RFIN. They are not committed.
