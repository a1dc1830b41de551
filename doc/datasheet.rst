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

The five coils (Ls1 6.0 nH, Ld1 4.3 nH, Lg2 5.5 nH, Ls2 0.35 nH, Ld2 3.6 nH) are square TopMetal2 spirals. Each is drawn, and its lumped model takes its inductance, DC resistance and substrate capacitance from the drawing, with a Q of 10 at 6 GHz and 27 C (section Coils). They sit outside the drawn core and must be supplied with it. The CG load tank (Ld1 with everything at X) and the series tank into the CS gate (Cc, Lg2 and the CS input) both resonate near 5.4 GHz, and the CG stage's response splits into two conjugate-match peaks near 3.5 and 7.7 GHz (section Interstage).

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
     - 50 ohm antenna port, with the kit's 2 kV ESD diodes to VDD and VSS on the pad and a 10 pF DC block behind them, both inside the core. The antenna may be DC-grounded (a shorted monopole, a balun or an ESD shunt coil).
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
     - 1 powers the IP down. A pull of about 1 uA holds an open pin at 1. PD ties IREF to VSS, so the system must turn the 100 uA reference off with it.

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
     - 50 ohm at RFIN and RFOUT, the source DC-coupled or DC-grounded. The match is made for a port at RFIN with no bond wire (section Bond wire).
   * - Wake-up after PD is released
     - CG current within 5 % after 126 ns and CS current after 256 ns at tt, at most 314 ns (ss_cold)
   * - Supply current in power-down
     - 6.2 to 8.2 uA with the reference off. PD ties IREF to VSS, so the system must turn the 100 uA reference off with PD. A reference left on keeps its 100 uA flowing into IREF.

The figures are judged at four corners: tt (1.2 V, 27 C, typical passives), ss_hot (1.08 V, 85 C, worst-case passives), ss_cold (1.08 V, -20 C, worst-case passives) and ff_cold (1.32 V, -20 C, best-case passives).

Performance
-----------

Unless a row says otherwise, every figure below is taken from the extracted layout of the five drawn leaves, with the core's capacitors and ESD diodes, the wire loads between the leaves and the five drawn coils reattached by the top netlist. They come from the run ``signoff run signoff/lna.toml`` on this revision, which writes them to build/signoff/lna/spec/values.csv. The mismatch spread is that of the ten fixed-seed samples at tt in the same run. The 100 samples of ``make mismatch`` are recorded in Crossings and mismatch.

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
     - 16.4
     - 13.6, ss_hot
     - 16.24 to 16.97 (10 samples)
     - extracted
   * - S11 maximum over the band, high gain (dB)
     - at most -7
     - -9.97
     - -8.80, ff_cold
     - -10.34 to -9.49 (10 samples)
     - extracted
   * - S11 maximum over the band, low gain (dB)
     - at most -7
     - -8.97
     - -8.09, ff_cold
     - -9.22 to -8.66 (10 samples)
     - extracted
   * - Gain step at 6 GHz (dB)
     - 8 to 12
     - 10.39
     - 9.61, ss_hot
     - 10.10 to 10.70 (10 samples)
     - extracted
   * - Noise figure maximum, 3.1 to 8.0 GHz, high gain (dB)
     - at most 5.0
     - 3.44
     - 4.57, ss_hot
     - not run
     - extracted
   * - Rollett K minimum, 0.1 to 30 GHz, high / low gain
     - above 1
     - 6.3 / 74
     - 3.9 / 53, ff_cold
     - 5.69 to 6.52 / 67.6 to 77.5 (10 samples)
     - extracted
   * - \|delta\| maximum, 0.1 to 30 GHz, high / low gain
     - below 1
     - 0.980 / 0.980
     - 0.986 / 0.986, ff_cold
     - 0.980 (10 samples)
     - extracted
   * - Supply power, high gain (mW)
     - at most 17 at tt
     - 14.4
     - 17.2 at ff_cold and 1.32 V, outside the limit's condition
     - not run
     - extracted
   * - IIP3 at 6 GHz, low gain (dBm)
     - at least -5 at tt
     - -2.7
     - -4.9, ss_cold, outside the limit's condition
     - not run
     - model
   * - Model against transistors, S21 at 6 GHz, worse range (dB)
     - at most 1
     - 0.07
     - 0.14, ss_hot
     - not run
     - model and extracted
   * - Transient gain at 6 GHz after PD release, high gain (dB)
     - at least 10
     - 17.3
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
   * - Tank ratio, CG over series, interstage cut at Cc
     - 0.95 to 1.05
     - 0.984
     - 0.971, ss_hot
     - not run
     - extracted
   * - Kick decay at RFIN, first to last ns of 10 ns (dB)
     - at least 20
     - 118
     - 116, ff_cold
     - not run
     - extracted
   * - Rollett K minimum, 30 to 100 GHz, high / low gain
     - above 1
     - 2.3e5 / 3.0e5
     - 1.8e5 / 2.4e5, ff_cold
     - not run
     - extracted
   * - \|delta\| maximum, 30 to 100 GHz, high / low gain
     - below 1
     - 0.906 / 0.905
     - 0.908 / 0.907, ss_cold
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
     - 3.44
     -
     - not run
     - extracted
   * - S11 at tt, stretch, high / low gain (dB)
     - at most -10
     - -9.97 / -8.97 (both missed)
     -
     - not run
     - extracted

The IREF, headroom, transient-gain, tank, kick, 30 to 100 GHz and gate-wiring mu rows are the project's own, added to the specification's. The mu rows repeat the sp bench with the CG gate wiring at the kick bench's margin (0.1 nH). Their minimum sits at 0.1 GHz, where both ports reflect nearly all of the signal. The IIP3 limit holds at tt, where the specification states it. At the other corners the model reads -2.7 dBm (ss_hot), -4.9 dBm (ss_cold) and -3.0 dBm (ff_cold), so a receiver that needs -5 dBm when cold has only 0.1 dB in hand. Between 30 and 100 GHz the gain is far below 0 dB, so K is large, and the Edwards-Sinsky mu stays at 1.042 to 1.049 over the corners in both ranges. The \|delta\| of 0.98 in the specification's window sits at 0.1 GHz, where the DC block with Ls1 and the output coupling reflect nearly all of the signal at both ports.

Other figures of the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 at 6 GHz, high / low gain (dB)
     - 17.3 / 6.9
     - 15.1 / 5.5
     - 17.7 / 8.1
     - 18.6 / 8.1
   * - Low-gain S21 at 3.1 / 8.0 GHz (dB)
     - -0.7 / -2.2
     - -1.8 / -3.1
     - -0.3 / -1.4
     - 0.3 / -1.5
   * - Gain step at 3.1 / 8.0 GHz (dB)
     - 20.0 / 18.6
     - 18.3 / 16.7
     - 19.3 / 18.3
     - 21.0 / 20.0
   * - S21 maximum over the band, high gain (dB)
     - 21.5
     - 18.7
     - 21.9
     - 23.7
   * - High-gain ripple over the band (dB)
     - 5.15
     - 5.16
     - 5.11
     - 5.71
   * - High-gain ripple within UWB channels 1 / 2 / 5 / 9 (dB)
     - 1.94 / 2.07 / 0.47 / 2.70
     - 1.44 / 1.86 / 0.33 / 2.75
     - 2.19 / 2.22 / 0.56 / 3.17
     - 2.59 / 2.31 / 0.59 / 2.60
   * - Band where high-gain S21 is 10 dB or more (GHz)
     - 2.60 to 8.88
     - 2.73 to 8.52
     - 2.64 to 8.84
     - 2.53 to 9.13
   * - Noise figure at 3.1 / 6.0 / 8.0 GHz, high gain (dB)
     - 3.07 / 3.01 / 3.44
     - 3.92 / 4.01 / 4.57
     - 2.60 / 2.58 / 2.91
     - 2.43 / 2.29 / 2.60
   * - Noise figure maximum, low gain (dB)
     - 11.9
     - 12.9
     - 10.5
     - 10.8
   * - CG current, in Ls1 (mA)
     - 4.30
     - 3.93
     - 3.92
     - 4.70
   * - CS current, in Ls2 (mA)
     - 3.79
     - 3.37
     - 3.21
     - 4.23
   * - Follower and bias current (mA)
     - 3.87
     - 3.58
     - 3.46
     - 4.12
   * - Total supply current, high gain (mA)
     - 12.0
     - 10.9
     - 10.6
     - 13.1
   * - M1 source DC level, behind the DC block (mV)
     - 19
     - 21
     - 14
     - 17

The ripple is the largest less the smallest high-gain S21 over the band or a 499.2 MHz UWB channel (centres 3.4944, 3.9936, 6.4896 and 7.9872 GHz), from the sp bench's 20 MHz sweep. The low-gain range is narrow-band. Its S21 peaks near 5.5 GHz, and the step row at 6 GHz holds, but the step grows to 17 to 21 dB at the band edges. The shunt at X pulls the CG tank's resistance under the CS input resistance, so the two conjugate-match peaks merge.

Channels and group delay
------------------------

The sp bench also prints the gain step and the group delay of S21 on UWB channels 2, 5 and 9, and the largest S22 and S12 over the band, all from the 20 MHz sweeps. The group delay is -d(phase)/d(omega) of S21 with its phase unwrapped. We take it by second-order central differences on the sweep grid, one-sided at the two ends of the sweep. A value at a channel centre is interpolated between grid points, and a spread within a channel is the largest less the smallest value over its 499.2 MHz. The delay step is the low-gain less the high-gain delay, which a ranging receiver must add to its delay calibration when it changes range. No row judges these figures. The values below come from ``make views`` on this revision, at the nominal corners without mismatch.

.. list-table::
   :header-rows: 1

   * - Figure (channels 2 / 5 / 9)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 at the centre, high gain (dB)
     - 18.37 / 17.71 / 16.49
     - 16.15 / 15.42 / 13.63
     - 18.38 / 18.17 / 16.94
     - 19.77 / 19.09 / 18.61
   * - S21 at the centre, low gain (dB)
     - 3.48 / 5.13 / -2.15
     - 2.55 / 3.88 / -3.05
     - 4.28 / 6.25 / -1.35
     - 4.26 / 6.16 / -1.40
   * - Gain step at the centre (dB)
     - 14.89 / 12.58 / 18.64
     - 13.60 / 11.54 / 16.68
     - 14.10 / 11.93 / 18.29
     - 15.51 / 12.93 / 20.01
   * - Gain step spread within the channel (dB)
     - 4.33 / 2.58 / 0.40
     - 4.07 / 2.27 / 0.44
     - 4.66 / 2.74 / 0.69
     - 4.55 / 2.84 / 0.36
   * - Group delay at the centre, high gain (ps)
     - 178.8 / 155.2 / 219.0
     - 185.6 / 159.2 / 210.3
     - 176.5 / 160.7 / 232.4
     - 172.2 / 150.1 / 231.1
   * - Group delay spread within the channel, high gain (ps)
     - 100.3 / 19.5 / 39.8
     - 100.2 / 18.7 / 39.0
     - 107.2 / 20.3 / 56.5
     - 99.8 / 19.7 / 39.7
   * - Group delay at the centre, low gain (ps)
     - 158.1 / 171.1 / 98.3
     - 167.8 / 170.8 / 103.4
     - 165.2 / 178.9 / 101.4
     - 150.4 / 172.0 / 94.6
   * - Group delay spread within the channel, low gain (ps)
     - 19.9 / 31.1 / 16.3
     - 17.8 / 26.8 / 16.1
     - 20.5 / 32.7 / 17.2
     - 20.2 / 35.1 / 16.3
   * - Delay step at the centre (ps)
     - -20.7 / 15.9 / -120.7
     - -17.8 / 11.6 / -106.9
     - -11.3 / 18.1 / -131.0
     - -21.8 / 21.9 / -136.5

.. list-table::
   :header-rows: 1

   * - Figure (high / low gain), 3.1 to 8.0 GHz
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Group delay, smallest (ps)
     - 131 / 98
     - 136 / 103
     - 132 / 101
     - 127 / 94
   * - Group delay, largest (ps)
     - 538 / 218
     - 494 / 212
     - 580 / 226
     - 602 / 223
   * - S22 maximum (dB)
     - -7.17 / -6.66
     - -8.18 / -7.54
     - -7.50 / -7.05
     - -6.26 / -5.92
   * - S12 maximum (dB)
     - -43.4 / -60.9
     - -45.4 / -61.6
     - -44.5 / -61.8
     - -41.5 / -59.7

The high-gain delay peaks near 3.3 GHz with the lower of the split interstage peaks (538 ps at tt), so it changes by about 100 ps across channel 2. Above channel 2 it stays between 131 and 232 ps at tt. A change of range moves the delay by 11 to 22 ps at the centres of channels 2 and 5, and by 107 to 136 ps at the centre of channel 9 (4 cm of light travel at ff_cold), where the narrow low-gain response has already rolled off. Across the ten mismatch samples at tt the delay step moves by at most 5 ps on every channel.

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
     - 5.38, 5.46
     - 5.30, 5.46
     - 5.38, 5.41
     - 5.46, 5.48
   * - R1, R2 (ohm)
     - 690, 57
     - 609, 57
     - 770, 50
     - 792, 57
   * - Q1, Q2
     - 4.6, 3.3
     - 4.1, 3.3
     - 5.3, 3.8
     - 5.4, 3.4
   * - Split peaks, Section III (GHz)
     - 3.59, 8.17
     - 3.56, 8.12
     - 3.58, 8.13
     - 3.63, 8.23
   * - Split peaks, simulated (GHz)
     - 3.54, 7.68
     - 3.50, 7.64
     - 3.52, 7.68
     - 3.56, 7.74
   * - Fraction of available power at the peaks
     - 0.98, 0.84
     - 0.95, 0.87
     - 0.98, 0.86
     - 0.99, 0.82
   * - Transfer at the centre (dB)
     - -5.6
     - -5.2
     - -6.5
     - -6.1

The lower peak agrees with Section III within 2 % and the upper one sits 6 % under it. Q1 exceeds Q2, while the conjugate match of Section III needs them equal, and the coils' inductance falls by about 6 % from 3 to 8 GHz. The CS stage's gain is highest at the lower peak, where the CS gate voltage is about sqrt(R1/4R2) omega0/omega above its value at the centre, so the high-gain S21 peaks near 3.4 GHz (21.6 dB at tt) and runs 16.4 to 18.3 dB from 4 to 8 GHz.

Coils
-----

Each coil is a square spiral on TopMetal2, with a TopMetal1 underpass that takes the inner end out across the turns. layout/lna_coil.tcl draws it from its own line in netlist/lna_top.spice (turns, trace width, spacing and outer side), ``make layout`` builds the five cells into build/gds/coils/, and ``make layout-png`` draws Ld1 (layout_lna_ld1.png). The lumped model in models/coils.lib takes everything from the same four numbers. The inductance comes from the modified Wheeler formula for a square spiral (Mohan, del Mar Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral Inductances", section II-A), and the DC resistance from the drawn trace at 0.011 ohm per square. The capacitance to substrate uses Magic's TopMetal2 and TopMetal1 coefficients, with the outer and inner outlines counted as edge and the facing edges between turns at the share of fringe that Magic keeps there (3.6 % at 2 um, 15.7 % at 5 um, from two parallel lines). Half of it sits at each end. A two-section skin ladder (corners 3 and 12 GHz) brings the loss to Q = 10 at 6 GHz and 27 C.

tests/test_coils.py draws each coil, extracts it with Magic and holds the model's capacitance within 20 % of the extraction. The model reads 7 to 14 % under it. Magic's DRC, run once on each drawn coil, reports no error. Every coil's DC resistance is 19 to 40 % of its 6 GHz loss, so Q = 10 leaves room for the crowding between the turns and the substrate loss.

.. list-table::
   :header-rows: 1

   * - Coil
     - Turns, width, spacing (um)
     - Drawn size (um)
     - Trace (um)
     - L (nH)
     - DC resistance at 27 C (ohm)
     - Capacitance per end, model (fF)
     - Capacitance, Magic, whole coil (fF)
   * - Ls1
     - 5, 8, 5
     - 224 x 234
     - 3160
     - 6.01
     - 4.35
     - 77.8
     - 166.7
   * - Ld1
     - 5.5, 3.5, 2
     - 118.5 x 138.5
     - 1935
     - 4.31
     - 6.08
     - 25.8
     - 58.5
   * - Lg2
     - 6, 3, 2
     - 122 x 132
     - 2206
     - 5.47
     - 8.09
     - 26.2
     - 60.6
   * - Ls2
     - 2, 12, 5
     - 95 x 105
     - 470
     - 0.352
     - 0.43
     - 21.1
     - 46.1
   * - Ld2
     - 5.5, 3.5, 2
     - 108 x 128
     - 1704
     - 3.59
     - 5.36
     - 22.9
     - 52.3

The drawn size includes the 10 um leads. Ls1 and Ls2 are wider than the rest and spaced 5 um, as TopMetal2 wider than 5 um must be. Ls1 carries M1's current, and the CG bias copies no coil drop, so Ls1 is drawn wide to keep M1 at 4.3 mA. A 4.6 nH coil of the model has Q of 7.8 at 3.1 GHz and 11.3 at 8.0 GHz, and its 6 GHz loss rises by 19.5 % at 85 C and falls by 19.2 % at -20 C (tests/test_coils.py).

The board or package must supply these coils, or coils of the same inductance, DC resistance and capacitance. The extraction leaves out the substrate's loss and the field between the turns, so ``make crossings`` also runs tt and ss_hot with every coil's capacitance 1.3 times its drawn figure, and with every DC resistance halved and doubled (Crossings and mismatch).

Input and gate
--------------

The kit's 2 kV ESD diodes (diodevdd_2kv to VDD and diodevss_2kv to VSS) sit on RFIN, on the pad side of the DC block, and every row above is simulated with them. Together they add about 55 fF at RFIN (53 to 58 fF over the corners, model bench). The 10 pF DC block is two 5 pF cap_cmim units, since the kit's generator draws 8 pF at most, and sits inside the core between RFIN and M1's source. Ls1 hangs on the source side, so the port takes a DC-grounded antenna. With a 22 nH shunt coil from RFIN to ground (``make grounded-antenna``, tt) S11 is -10.20 dB in high gain and -9.18 dB in low gain, and the supply power stays at 14.35 mW.

The 5 pF gate bypass sits inside lna_cg beside M1, its bottom plate on M1's guard ring, and a 4 ohm rsil resistor between M1's gate bus and the bypass damps the gate. Extraction carries no inductance, so the core netlist joins the gate bus to the resistor through 0.035 nH, the drawn 35 um from the farthest gate finger to the bypass at about 1 nH per mm. The kick bench puts 1 nH and 50 ohm in front of RFIN, doubles the gate wiring with a floor of 0.1 nH, kicks RFIN with 40 fC in 20 ps and compares the first and the last nanosecond of 10 ns. With 0.3 nH of gate wiring (``make kick-wiring``) the kick decays by 119.5 dB at tt and 121.9 dB at ss_cold. The resistor costs about 0.2 dB of noise figure (scratch noise runs of the design failure notes).

Bond wire
---------

The match is made for a 50 ohm port at RFIN itself, as with a bump or a very short wire. A bond wire and its pad change it, so the sp bench also gives S11 behind 0.5 and 1 nH of wire with 50 fF of pad on the chip side, cascaded from its 20 MHz sweeps, and the noise bench simulates the noise figure behind them. With 1 nH the board must add a shunt capacitor of 0.35 pF across the port at the far end of the wire, which brings S11 back under -9.2 dB at every corner. The figures are those of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S11 maximum, 0.5 nH, high / low gain (dB)
     - -9.04 / -7.85
     - -10.56 / -9.04
     - -8.96 / -7.99
     - -7.92 / -6.96
   * - S11 maximum, 1 nH, high / low gain (dB)
     - -6.01 / -4.82
     - -6.92 / -5.52
     - -5.91 / -4.89
     - -5.30 / -4.30
   * - S11 maximum, 1 nH and 0.35 pF on the board, high / low gain (dB)
     - -11.88 / -10.53
     - -13.80 / -12.32
     - -11.31 / -10.62
     - -10.17 / -9.27
   * - Noise figure maximum, 0.5 nH, high / low gain (dB)
     - 3.10 / 12.0
     - 4.11 / 12.9
     - 2.63 / 10.6
     - 2.46 / 11.0
   * - Noise figure maximum, 1 nH, high / low gain (dB)
     - 3.18 / 12.8
     - 4.04 / 13.7
     - 2.71 / 11.4
     - 2.53 / 11.9

With 0.5 nH the match holds -7 dB except in low gain at ff_cold (-6.96 dB). The bare input sits near 27 ohm in the middle of the band, so the wire and the board's capacitor form an L-section that raises it toward 50 ohm, and S11 with both is better than with no wire at all. The noise figure with the board's capacitor was not simulated.

Linearity
---------

The IIP3 row is judged on the Verilog-A model, in a two-tone transient at 5.995 and 6.005 GHz, each tone -30 dBm available from a 50 ohm source, over a 200 ns window that holds whole cycles of both tones and both third-order products. A second level of -40 dBm checks the slope of the products. The same two-tone on the extracted transistors at tt is recorded outside CI, because it takes about 36 minutes with one ngspice run on each level (2188 s wall on this revision).

.. list-table::
   :header-rows: 1

   * - Run
     - IIP3 (dBm)
     - Product slope (dB/dB)
     - Tone gain (dB)
     - Command
   * - Model, tt
     - -2.67
     - 3.02
     - 6.77
     - ``signoff run signoff/lna.toml`` (model bench)
   * - Extracted transistors, tt
     - -2.50
     - 2.98
     - 6.84
     - ``make two-tone``

The two agree within 0.2 dB, with the model on the low side, and both sit 2.3 to 2.5 dB above the limit. The model fitted at 6 GHz alone read -3.07 dBm on the revision before. Before the interstage was first retuned, the transistors read -4.32 dBm, and -5.06 dBm with Ls1 at 3 ohm of DC resistance (design review, finding 18). On the revision before the coils were drawn, the model read -3.50 dBm and the transistors -2.91 dBm. The larger Ls2 lowers the low-gain S21 at 6 GHz by about 0.4 dB, and the IIP3 rises by about as much. The plot is of the model's products, from the sign-off run.

.. image:: plot_two_tone.png

The model
---------

models/lna.va holds the small-signal circuit of the whole IP between M1's source and RFOUT, one gain range for each parameter set. The bench puts the fitted DC block and the pad capacitance, with the ESD diodes' capacitance at the corner's operating point, between the port and the model. Each coil is the same ladder as the coil model, a series resistance and inductance followed by two skin rungs (an inductance beside a resistor), so its loss follows the coil model over the band. The on-chip supply is a node of its own, carrying the decoupling and the coils' substrate capacitance at VDD, and is fed through the bench's package (1 nH and 1 ohm). Ld1, Ld2, Rd2 and the follower's drain sit on it. With VDD held at AC ground, the model's high-gain S21 was off by about 2 dB near the lower peak.

The CG, CS and follower transconductors carry linear, square and cubic terms (i = gm v + gm2 v^2 + gm3 v^3). The CG has a drain-to-source capacitance and a phase on its transconductance. The CS has its gate resistance, its gate capacitance to the source, to Y and to ground, the body effect, and the cascode, which delays the channel current on its way to Y (tau_cs, about 5 ps). Rd2 is the CS load beside Ld2. The gain switch is Rsh in series with its DC block as seen at X (about 42 ohm and 67 fF in high gain, 54 ohm and 2.0 pF in low gain at tt), with a small capacitance beside them. Each transconductor has its channel noise (4kT gamma gm) and each resistor its thermal noise.

At every corner, the model bench (``python3 -m lna.model``) first finds the operating point of the transistors in both ranges. It then simulates each part alone at that point in one ac sweep of 11 points from 3.1 to 8.0 GHz, and fits the model's parameters by least squares over the band:

.. list-table::
   :header-rows: 1

   * - Part
     - Simulation
     - Fit
   * - Coils
     - each coil line of lna_top.spice with the coil model, each end driven
     - the ladder, on the series impedance in parts of its own resistance and reactance
   * - lna_cg
     - source and drain driven, the gate bus joined to its damped bypass
     - six elements, linear in the four admittances
   * - lna_cs, both ranges
     - gate, Y and source driven, the cascode gate on the core's bypass units
     - gate network from the gate impedance, then each element at every frequency, averaged
   * - lna_sf
     - gate and output driven
     - seven elements, linear in the four admittances
   * - lna_gsw, both states
     - X driven
     - series resistance and capacitance with one beside them
   * - DC block, Cc, Cout, decoupling, ESD cells
     - each end driven
     - capacitance on the susceptance

VBCG and VCASC are held at DC only, through 1 Mohm, so that their bypass capacitors set their AC level as in the core (the 5 pF inside lna_cg, and the core's units on VCASC, which lna_cs ties to VDD itself). With both held by ideal sources the high-gain S21 error at tt was 0.74 dB, and 0.44 dB with VCASC alone held so, against 0.29 dB now. VBCS and VBSF come from lna_bias, whose output impedance the model does not carry, so they are held by ideal sources. The square and cubic terms come from a DC sweep of each stage's output current over 60 mV either side of its bias, fitted with a fifth-order polynomial, and the CS gate's bias resistor from the slope of its gate current in the same sweep. Node capacitances add the wire loads of the core netlist and the coils' substrate capacitance at each end.

The noise of each stage comes from a .noise run of the same copies, with the output held through a noiseless 1 ohm probe. The short-circuit noise current over 4kT gm, averaged over the band, is the stage's gamma. The CS probe also carries the noise of Rd2, which is taken out, and the follower's gamma includes its current source, so it is near 1.9.

The bench compares the model with the transistors in both ranges: S21 at 6 GHz (row model_s21), S21 and S11 from 3.1 to 8.0 GHz in 50 points (the largest difference in dB, and for S21 also in degrees), and the high-gain noise figure at 3.1, 6.0 and 8.0 GHz from .noise runs of both, computed as the noise bench does. The table holds the figures of the model bench at each corner on this revision (``signoff sim signoff/lna.toml model --corner CORNER``). The model fitted at 6 GHz alone, on the revision before, was off at tt by 4.6 dB in the high-gain S21 over the band, 2.4 dB in the low-gain S21, 22 degrees and 6.2 dB in S11.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 at 6 GHz, transistors, high / low gain (dB)
     - 17.29 / 6.90
     - 15.11 / 5.50
     - 17.68 / 8.06
     - 18.59 / 8.05
   * - S21 at 6 GHz, model, high / low gain (dB)
     - 17.34 / 6.82
     - 15.12 / 5.36
     - 17.70 / 7.94
     - 18.67 / 8.03
   * - S21 error at 6 GHz, worse range (dB, row model_s21)
     - 0.07
     - 0.14
     - 0.13
     - 0.09
   * - S21 error over the band, high / low gain (dB)
     - 0.29 / 0.17
     - 0.17 / 0.27
     - 0.27 / 0.23
     - 0.46 / 0.08
   * - S21 phase error over the band, both ranges (degrees)
     - 3.4
     - 1.8
     - 3.0
     - 5.4
   * - S11 error over the band, high / low gain (dB)
     - 0.98 / 0.15
     - 0.88 / 0.16
     - 1.00 / 0.16
     - 1.18 / 0.14
   * - Noise figure at 3.1 GHz, high gain, model / transistors (dB)
     - 2.70 / 3.07
     - 3.11 / 3.92
     - 2.60 / 2.60
     - 2.41 / 2.43
   * - Noise figure at 6.0 GHz, high gain, model / transistors (dB)
     - 2.94 / 3.01
     - 3.47 / 4.01
     - 2.91 / 2.58
     - 2.59 / 2.29
   * - Noise figure at 8.0 GHz, high gain, model / transistors (dB)
     - 3.25 / 3.44
     - 3.85 / 4.57
     - 3.16 / 2.91
     - 2.83 / 2.60
   * - gamma of the CG, CS (high / low gain) and follower
     - 0.97, 0.90 / 0.92, 1.85
     - 0.99, 0.96 / 0.94, 1.86
     - 0.92, 0.91 / 0.90, 1.82
     - 0.95, 0.89 / 0.91, 1.86
   * - IIP3 at 6 GHz, low gain (dBm)
     - -2.67
     - -2.67
     - -4.93
     - -3.01

The S21 errors stay within 0.46 dB over the band at every corner, the largest at ff_cold and 8.0 GHz in high gain. The S11 error peaks at the high-gain notch near 3.5 GHz, where S11 falls to -17 dB and a small shift reads as a large error in dB. The model's noise figure is within 0.4 dB of the transistors' at tt, ss_cold and ff_cold, and 0.5 to 0.8 dB low at ss_hot. It holds no noise of the bias networks and no induced gate noise.

Using the model
~~~~~~~~~~~~~~~

``make model`` compiles models/lna.va with OpenVAF into build/lna.osdi, which ngspice loads with ``pre_osdi build/lna.osdi`` in its control section. ``make views`` runs the model bench at each corner and writes build/views/lna_model_RANGE_CORNER.inc (RANGE hg or lg) beside the Touchstone files. Each include sets the parameters lna_c_block and lna_c_pad and holds one ``.model lna_RANGE lna_model`` card with every fitted value. The model has three pins (rfin, rfout and vss), and rfin is M1's source, so the DC block and the pad capacitance must be placed between the port and rfin. For example:

.. code-block:: none

   .include build/views/lna_model_hg_tt.inc
   vport1 pad 0 dc 0 ac 1 portnum 1 z0 50
   cpad pad 0 {lna_c_pad}
   cblock pad rfin {lna_c_block}
   nlna rfin rfout 0 lna_hg

models/lna_model_example.sp is a whole deck, which sweeps the S-parameters from 3.1 to 8.0 GHz and writes build/lna_model_example.s2p (``ngspice -b models/lna_model_example.sp`` from the repository's root, after ``make model`` and ``make views``). Every run of the model bench also leaves the fitted values in its run folder, as model_hg.txt and model_lg.txt and as the includes model_hg.inc and model_lg.inc. The defaults in models/lna.va are placeholders and are not a fit of any corner. The model is fitted from 3.1 to 8.0 GHz only, and its supply feed is the bench's package, so r_supply and l_supply should be set to the board's own feed.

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
   * - Coils
     - Ls1, Ld1, Lg2, Ls2 and Ld2, each the bounding box of its drawn cell (section Coils)
     - 108731

Not drawn yet: the DC block, coupling, bypass and decoupling capacitors of the core (cap_cmim, about 24700 um2 at 1.5 fF/um2), the two ESD diodes, and the wiring between the leaves (estimated as capacitors in the core netlist, and the CG gate wiring as an inductance). The leaves, those capacitors and the coils add up to about 0.15 mm2 for the IP with its coils, before the ESD diodes, the wiring and the spacing that the coils need from each other and from the core.

.. image:: layout_lna_gsw.png

The other leaves are in layout_lna_cg.png, layout_lna_cs.png, layout_lna_sf.png and layout_lna_bias.png, and Ld1 in layout_lna_ld1.png, written by ``make layout-png``.

Views
-----

``make views`` writes Touchstone files of both ranges at each corner from the extracted core, referred to 50 ohm with 30 fF of pad capacitance at each port and the IP's own DC block at RFIN. build/views/lna_RANGE_CORNER.s2p (RANGE hg or lg) runs from 0.1 to 100 GHz in 1000 points, and lna_RANGE_fine_CORNER.s2p from 3.1 to 8.3 GHz in 20 MHz steps. Beside them it writes the noise figures of the noise bench at each corner (lna_nf_CORNER.txt) and the fitted model of each range and corner, build/views/lna_model_RANGE_CORNER.inc (section Using the model). The target then runs ``python3 -m lna.views build/views``, which reads the fine sweeps of every corner and writes group_delay.txt. It holds the group delay of each range at the centres of channels 2, 5 and 9 at each corner, the delay step (low gain less high gain), and the spread of each row over the corners. It fails if a corner's file is missing or garbled. The files are not committed.
