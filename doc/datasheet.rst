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
     - substrate and signal ground, and the return of both ports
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
     - 50 ohm at RFIN and RFOUT, both returned to VSS (section What the board and the pad ring must supply), the source DC-coupled or DC-grounded. The match is made for a port at RFIN with no bond wire (section Bond wire).
   * - Wake-up after PD is released
     - CG current within 5 % after 140 ns and CS current after 267 ns at tt (power bench). At ss_cold the CS current is still rising 400 ns after the release, so the wake-up there takes longer than 400 ns.
   * - Supply current in power-down
     - Not stated. The power bench holds PD from the supply ramp and reads 6.2 to 8.3 uA from 130 to 150 ns after the supply is switched on, while the current is still falling, so the settled current is lower. PD ties IREF to VSS, so the system must turn the 100 uA reference off with PD. A reference left on keeps its 100 uA flowing into IREF.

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
     - 16.02 to 16.71 (10 samples)
     - extracted
   * - S11 maximum over the band, high gain (dB)
     - at most -7
     - -9.96
     - -8.79, ff_cold
     - -10.29 to -9.74 (10 samples)
     - extracted
   * - S11 maximum over the band, low gain (dB)
     - at most -7
     - -9.72
     - -8.57, ff_cold
     - -10.04 to -9.50 (10 samples)
     - extracted
   * - Gain step at 6 GHz (dB)
     - 8 to 12
     - 9.12
     - 8.76, ss_hot
     - 8.65 to 9.56 (10 samples)
     - extracted
   * - Gain step at the centres of UWB channels 2 / 5 / 9 (dB)
     - 8 to 12
     - 8.80 / 9.76 / 10.81
     - 8.39 / 9.37 (ss_hot) / 11.23 (ff_cold)
     - not run
     - extracted
   * - Noise figure maximum, 3.1 to 8.0 GHz, high gain (dB)
     - at most 5.0
     - 3.45
     - 4.55, ss_hot
     - not run
     - extracted
   * - Rollett K minimum, 0.1 to 30 GHz, high / low gain
     - above 1
     - 6.5 / 54
     - 4.0 / 39, ff_cold
     - 6.16 to 6.87 / 47.7 to 60.6 (10 samples)
     - extracted
   * - \|delta\| maximum, 0.1 to 30 GHz, high / low gain
     - below 1
     - 0.980 / 0.980
     - 0.986 / 0.986, ff_cold
     - 0.980 (10 samples)
     - extracted
   * - Supply power, high gain (mW)
     - at most 17 at tt
     - 14.5
     - 17.4 at ff_cold and 1.32 V, outside the limit's condition
     - not run
     - extracted
   * - IIP3 at 6 GHz, low gain (dBm)
     - at least -5 at tt
     - -3.2
     - -2.1 to -2.6 at the other corners, outside the limit's condition
     - not run
     - model. The extracted transistors read -6.75 at tt, under the limit (section Linearity), listed in signoff/pending.
   * - Model against transistors, S21 at 6 GHz, worse range (dB)
     - at most 1
     - 0.12
     - 0.20, ss_hot
     - not run
     - model and extracted
   * - Model against transistors, S21 over 3.1 to 8.0 GHz, worse range (dB)
     - at most 0.5
     - 0.30
     - 0.45, ff_cold
     - not run
     - model and extracted
   * - Transient gain at 6 GHz after PD release, high gain (dB)
     - at least 10
     - 17.1
     - 14.9, ss_hot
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
     - 0.997
     - 0.987, ss_hot, and 1.010, ss_cold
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
     - 2.0e5 / 4.0e5
     - 1.6e5 / 3.0e5, ff_cold
     - not run
     - extracted
   * - \|delta\| maximum, 30 to 100 GHz, high / low gain
     - below 1
     - 0.909 / 0.909
     - 0.911 / 0.911, ss_cold
     - not run
     - extracted
   * - mu minimum, 0.1 to 100 GHz, CG gate wiring 0.1 nH, high / low gain
     - above 1
     - 1.005 / 1.005
     - 1.0035 / 1.0035, ff_cold
     - not run
     - extracted
   * - Noise figure at tt, stretch (dB)
     - at most 4.0
     - 3.45
     -
     - not run
     - extracted
   * - S11 at tt, stretch, high / low gain (dB)
     - at most -10
     - -9.96 / -9.72 (both missed)
     -
     - not run
     - extracted

The channel step, model band, IREF, headroom, transient-gain, tank, kick, 30 to 100 GHz and gate-wiring mu rows are the project's own, added to the specification's. The mu rows repeat the sp bench with the CG gate wiring at the kick bench's margin (0.1 nH). Their minimum sits at 0.1 GHz, where both ports reflect nearly all of the signal. The IIP3 limit holds at tt, where the specification states it. At the other corners the model reads -2.1 dBm (ss_hot), -2.4 dBm (ss_cold) and -2.6 dBm (ff_cold). Between 30 and 100 GHz the gain is far below 0 dB, so K is large, and the Edwards-Sinsky mu stays at 1.042 to 1.049 over the corners in both ranges. The \|delta\| of 0.98 in the specification's window sits at 0.1 GHz, where the DC block with Ls1 and the output coupling reflect nearly all of the signal at both ports.

Other figures of the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 at 6 GHz, high / low gain (dB)
     - 17.1 / 8.0
     - 14.9 / 6.2
     - 17.5 / 8.4
     - 18.4 / 9.4
   * - Low-gain S21 at 3.1 / 8.0 GHz (dB)
     - 5.4 / 5.6
     - 3.7 / 3.5
     - 5.4 / 6.0
     - 6.6 / 7.1
   * - Gain step at 3.1 / 8.0 GHz (dB)
     - 14.6 / 10.8
     - 13.4 / 10.1
     - 14.3 / 10.9
     - 15.4 / 11.2
   * - S21 maximum over the band, high gain (dB)
     - 21.4
     - 18.5
     - 21.7
     - 23.7
   * - High-gain ripple over the band (dB)
     - 5.08
     - 4.97
     - 4.88
     - 5.61
   * - High-gain ripple within UWB channels 1 / 2 / 5 / 9 (dB)
     - 2.08 / 1.87 / 0.23 / 1.88
     - 1.54 / 1.67 / 0.10 / 1.93
     - 2.30 / 1.97 / 0.27 / 2.09
     - 2.77 / 2.08 / 0.36 / 1.78
   * - Band where high-gain S21 is 10 dB or more (GHz)
     - 2.55 to 9.03
     - 2.68 to 8.65
     - 2.59 to 9.01
     - 2.49 to 9.29
   * - Noise figure at 3.1 / 6.0 / 8.0 GHz, high gain (dB)
     - 2.99 / 3.07 / 3.45
     - 3.82 / 4.08 / 4.55
     - 2.53 / 2.65 / 2.93
     - 2.36 / 2.35 / 2.64
   * - Noise figure maximum, low gain (dB)
     - 5.74
     - 7.27
     - 4.99
     - 4.59
   * - CG current, in Ls1 (mA)
     - 4.30
     - 3.93
     - 3.91
     - 4.70
   * - CS current, in Ls2 (mA)
     - 3.79
     - 3.35
     - 2.83
     - 4.23
   * - Follower and bias current (mA)
     - 3.99
     - 3.69
     - 3.56
     - 4.25
   * - Total supply current, high gain (mA)
     - 12.1
     - 11.0
     - 10.3
     - 13.2
   * - M1 source DC level, behind the DC block (mV)
     - 19
     - 21
     - 14
     - 17

The ripple is the largest less the smallest high-gain S21 over the band or a 499.2 MHz UWB channel (centres 3.4944, 3.9936, 6.4896 and 7.9872 GHz), from the sp bench's 20 MHz sweep. The low-gain range covers the UWB channels. Most of its step is in the CS mirror and the rppd shunt at X is light, so the two conjugate-match peaks stay apart and the step stays at 8.4 to 11.2 dB at the centres of channels 2, 5 and 9 over the corners (section For system designers). It grows to 13 to 15 dB at 3.1 GHz, below channel 1.

For system designers
--------------------

A ranging receiver uses the IP on UWB channels 2, 5 and 9 (499.2 MHz wide, centred at 3.9936, 6.4896 and 7.9872 GHz). This section gives what its designer needs on each channel and in each range. Every figure comes from the extracted core with the coils reattached, at the nominal corner without mismatch, in the sign-off run named in section Performance. The sp bench computes the channel figures from its 20 MHz sweeps and the noise bench from its 100 MHz points, with a value at a channel centre interpolated between grid points. The group delay is -d(phase)/d(omega) of S21 with its phase unwrapped, by second-order central differences on the sweep grid. A spread within a channel is the largest less the smallest value over its 499.2 MHz, and the delay step is the low-gain less the high-gain delay, which a ranging receiver must add to its delay calibration when it changes range.

.. list-table::
   :header-rows: 1

   * - Figure at tt (high / low gain)
     - Channel 2, 3.9936 GHz
     - Channel 5, 6.4896 GHz
     - Channel 9, 7.9872 GHz
   * - S21 at the centre (dB)
     - 18.23 / 9.42
     - 17.33 / 7.57
     - 16.41 / 5.60
   * - Noise figure at the centre (dB)
     - 2.66 / 4.07
     - 3.13 / 5.36
     - 3.44 / 5.74
   * - Group delay at the centre (ps)
     - 172 / 242
     - 148 / 147
     - 206 / 168
   * - Group delay spread within the channel (ps)
     - 85 / 78
     - 12 / 2
     - 15 / 6
   * - S11, worst within the channel (dB)
     - -10.9 / -11.4
     - -10.1 / -9.7
     - -12.3 / -11.4
   * - S22, worst within the channel (dB)
     - -7.2 / -7.4
     - -10.1 / -11.0
     - -11.7 / -11.6
   * - S12, worst within the channel (dB)
     - -52.7 / -53.9
     - -68.4 / -69.8
     - -70.5 / -68.8
   * - Gain step at the centre, and its spread within the channel (dB)
     - 8.80 (1.75)
     - 9.76 (0.70)
     - 10.81 (0.66)
   * - Delay step, low less high gain (ps)
     - 70
     - 0
     - -38

The same figures at every corner:

.. list-table::
   :header-rows: 1

   * - Figure (channels 2 / 5 / 9)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 at the centre, high gain (dB)
     - 18.23 / 17.33 / 16.41
     - 16.02 / 15.03 / 13.65
     - 18.22 / 17.73 / 16.93
     - 19.63 / 18.74 / 18.41
   * - S21 at the centre, low gain (dB)
     - 9.42 / 7.57 / 5.60
     - 7.63 / 5.65 / 3.52
     - 9.72 / 7.96 / 6.03
     - 10.82 / 9.02 / 7.18
   * - Gain step at the centre (dB)
     - 8.80 / 9.76 / 10.81
     - 8.39 / 9.37 / 10.13
     - 8.50 / 9.77 / 10.90
     - 8.81 / 9.73 / 11.23
   * - Gain step spread within the channel (dB)
     - 1.75 / 0.70 / 0.66
     - 1.58 / 0.65 / 0.71
     - 1.69 / 0.77 / 0.86
     - 1.95 / 0.76 / 0.57
   * - Noise figure at the centre, high gain (dB)
     - 2.66 / 3.13 / 3.44
     - 3.49 / 4.16 / 4.54
     - 2.24 / 2.70 / 2.92
     - 2.04 / 2.40 / 2.63
   * - Noise figure at the centre, low gain (dB)
     - 4.07 / 5.36 / 5.74
     - 5.12 / 6.77 / 7.26
     - 3.44 / 4.77 / 4.99
     - 3.27 / 4.29 / 4.58
   * - Group delay at the centre, high gain (ps)
     - 172 / 148 / 206
     - 178 / 151 / 199
     - 170 / 153 / 221
     - 165 / 144 / 215
   * - Group delay at the centre, low gain (ps)
     - 242 / 147 / 168
     - 242 / 149 / 168
     - 248 / 153 / 180
     - 244 / 146 / 168
   * - Group delay spread within the channel, high gain (ps)
     - 85 / 12 / 15
     - 86 / 11 / 14
     - 90 / 12 / 20
     - 84 / 13 / 14
   * - Group delay spread within the channel, low gain (ps)
     - 78 / 2 / 6
     - 75 / 3 / 7
     - 91 / 3 / 10
     - 81 / 1 / 5
   * - Delay step at the centre (ps)
     - 70 / 0 / -38
     - 63 / -2 / -32
     - 78 / 0 / -42
     - 79 / 2 / -47
   * - S11, worst within the channel, high gain (dB)
     - -10.9 / -10.1 / -12.3
     - -12.7 / -11.6 / -12.5
     - -11.0 / -10.1 / -12.7
     - -9.6 / -8.9 / -11.9
   * - S11, worst within the channel, low gain (dB)
     - -11.4 / -9.7 / -11.4
     - -13.3 / -11.2 / -12.7
     - -11.5 / -9.8 / -11.6
     - -9.9 / -8.6 / -10.1

Over the four corners the group delay at a channel centre spreads by 6 to 22 ps, and the delay step by 4 to 16 ps. The high-gain delay peaks near 3.3 GHz, at the lower of the split interstage peaks, which is why it varies by about 85 ps within channel 2. ``make views`` writes the group delay of every corner and its spread over the corners to build/views/group_delay.txt, beside the Touchstone files.

.. list-table::
   :header-rows: 1

   * - Figure (high / low gain), 3.1 to 8.0 GHz
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Group delay, smallest (ps)
     - 131 / 147
     - 135 / 148
     - 132 / 152
     - 127 / 146
   * - Group delay, largest (ps)
     - 526 / 310
     - 481 / 307
     - 561 / 330
     - 590 / 314
   * - S22 maximum (dB)
     - -7.22 / -7.01
     - -8.21 / -7.83
     - -7.55 / -7.33
     - -6.32 / -6.31
   * - S12 maximum (dB)
     - -43.7 / -49.7
     - -45.6 / -50.8
     - -44.9 / -50.8
     - -41.7 / -48.8

Compression and IIP3 come from the Verilog-A model in the model bench of the same run. The compression points are read from a single 6.5 GHz tone stepped in level, against the small-signal gain of the same sweep. The IIP3 is the two-tone at 5.995 and 6.005 GHz of section Linearity, run in both ranges. The specification's IIP3 limit applies to the low-gain range at tt alone.

.. list-table::
   :header-rows: 1

   * - Figure, model
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Input 1 dB compression at 6.5 GHz, high / low gain (dBm)
     - -24.1 / -13.6
     - -22.8 / -12.7
     - -25.4 / -14.8
     - -24.8 / -14.4
   * - Output 1 dB compression at 6.5 GHz, high / low gain (dBm)
     - -7.6 / -7.2
     - -8.7 / -8.2
     - -8.6 / -8.1
     - -6.9 / -6.4
   * - IIP3 at 6 GHz, high / low gain (dBm)
     - -14.4 / -3.2
     - -12.9 / -2.1
     - -16.2 / -2.4
     - -15.2 / -2.6

What the board and the pad ring must supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Item
     - What the benches assume
     - Supplied by
   * - Coils
     - the five drawn spirals of section Coils, reattached by netlist/lna_top.spice with their inductance, DC resistance and substrate capacitance
     - the chip, beside the core, or coils of the same values
   * - Supply feed
     - an ideal 1.08 to 1.32 V source behind 1 nH and 1 ohm of package, into 4 x 4.8 pF of decoupling inside the core
     - the board and package. A wider feed changes the supply node, which the model carries (r_supply and l_supply).
   * - Reference
     - 100 uA pushed into IREF, the pin at 0.40 to 0.48 V
     - the system, turned off with PD
   * - GAIN and PD
     - CMOS levels through 1 kohm
     - the system. A pin left open reads 1.
   * - VSS
     - one node with the grounds of the RFIN source and the RFOUT load
     - the chip and the board. The rows hold only with no inductance shared between VSS and the grounds of both ports. With both ports on the board and VSS behind a package ground, the high-gain range loses its input match and K falls under 1.
   * - RFIN
     - 50 ohm with 30 fF of routing, returned to VSS, the kit's 2 kV diodes and the 10 pF DC block inside the core. S11 and the noise figure behind 0.5 and 1 nH of bond wire with a 50 fF pad are in section Bond wire.
     - the board. With 1 nH of wire it must add 0.35 pF across the port.
   * - RFOUT
     - 50 ohm with 30 fF, AC-coupled inside the core, returned to VSS
     - the board, or a next stage on the same die
   * - ESD on VDD, VSS, RFOUT, IREF, GAIN and PD
     - none
     - the pad ring. No bench carries its clamps or their capacitance, which adds to the 30 fF at RFOUT.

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
     - 5.45, 5.46
     - 5.38, 5.46
     - 5.46, 5.41
     - 5.51, 5.48
   * - R1, R2 (ohm)
     - 623, 57
     - 556, 57
     - 677, 50
     - 706, 57
   * - Q1, Q2
     - 3.8, 3.3
     - 3.3, 3.3
     - 4.1, 3.8
     - 4.3, 3.4
   * - Split peaks, Section III (GHz)
     - 3.55, 8.39
     - 3.51, 8.36
     - 3.53, 8.36
     - 3.58, 8.43
   * - Split peaks, simulated (GHz)
     - 3.48, 7.86
     - 3.46, 7.82
     - 3.46, 7.86
     - 3.52, 7.90
   * - Fraction of available power at the peaks
     - 0.96, 0.93
     - 0.93, 0.95
     - 0.97, 0.95
     - 0.98, 0.92
   * - Transfer at the centre (dB)
     - -5.3
     - -4.9
     - -6.0
     - -5.7

The lower peak agrees with Section III within 2 % and the upper one sits 6 % under it. Q1 exceeds Q2, while the conjugate match of Section III needs them equal, and the coils' inductance falls by about 6 % from 3 to 8 GHz. The CS stage's gain is highest at the lower peak, where the CS gate voltage is about sqrt(R1/4R2) omega0/omega above its value at the centre, so the high-gain S21 peaks near 3.3 GHz (21.4 dB at tt) and is flatter above it.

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
     - 123 x 143
     - 2024
     - 4.63
     - 6.39
     - 27.0
     - 61.1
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

The kit's 2 kV ESD diodes (diodevdd_2kv to VDD and diodevss_2kv to VSS) sit on RFIN, on the pad side of the DC block, and every row above is simulated with them. Together they add about 55 fF at RFIN (53 to 58 fF over the corners, model bench). The 10 pF DC block is two 5 pF cap_cmim units, since the kit's generator draws 8 pF at most, and sits inside the core between RFIN and M1's source. Ls1 hangs on the source side, so the port takes a DC-grounded antenna. With a 22 nH shunt coil from RFIN to ground (``make grounded-antenna``, tt) S11 is -10.19 dB in high gain and -9.94 dB in low gain, and the supply power stays at 14.49 mW.

The 5 pF gate bypass sits inside lna_cg beside M1, its bottom plate on M1's guard ring, and a 4 ohm rsil resistor between M1's gate bus and the bypass damps the gate. Extraction carries no inductance, so the core netlist joins the gate bus to the resistor through 0.035 nH, the drawn 35 um from the farthest gate finger to the bypass at about 1 nH per mm. The kick bench puts 1 nH and 50 ohm in front of RFIN, doubles the gate wiring with a floor of 0.1 nH, kicks RFIN with 40 fC in 20 ps and compares the first and the last nanosecond of 10 ns. With 0.3 nH of gate wiring (``make kick-wiring``) the kick decays by 118.8 dB at tt and 121.1 dB at ss_cold. The resistor costs about 0.2 dB of noise figure (scratch noise runs of the design failure notes).

Bond wire
---------

The match is made for a 50 ohm port at RFIN itself, as with a bump or a very short wire. A bond wire and its pad change it, so the sp bench also gives S11 behind 0.5 and 1 nH of wire with 50 fF of pad on the chip side, cascaded from its 20 MHz sweeps, and the noise bench simulates the noise figure behind them. With 1 nH the board must add a shunt capacitor of 0.35 pF across the port at the far end of the wire, which brings S11 back under -9.8 dB at every corner. The figures are those of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S11 maximum, 0.5 nH, high / low gain (dB)
     - -8.99 / -8.69
     - -10.49 / -10.14
     - -8.91 / -8.68
     - -7.89 / -7.62
   * - S11 maximum, 1 nH, high / low gain (dB)
     - -5.91 / -5.55
     - -6.80 / -6.37
     - -5.81 / -5.52
     - -5.23 / -4.92
   * - S11 maximum, 1 nH and 0.35 pF on the board, high / low gain (dB)
     - -12.25 / -11.01
     - -13.86 / -12.53
     - -11.79 / -10.85
     - -10.85 / -9.84
   * - Noise figure maximum, 0.5 nH, high / low gain (dB)
     - 3.05 / 5.61
     - 4.09 / 7.10
     - 2.56 / 4.86
     - 2.39 / 4.48
   * - Noise figure maximum, 1 nH, high / low gain (dB)
     - 3.10 / 5.99
     - 4.01 / 7.48
     - 2.64 / 5.21
     - 2.46 / 4.86

With 0.5 nH the match holds -7 dB at every corner in both ranges. The bare input sits near 27 ohm in the middle of the band, so the wire and the board's capacitor form an L-section that raises it toward 50 ohm, and S11 with both is better than with no wire at all. The noise figure with the board's capacitor was not simulated.

Linearity
---------

The IIP3 row is judged on the Verilog-A model, in a two-tone transient at 5.995 and 6.005 GHz, each tone -30 dBm available from a 50 ohm source, over a 200 ns window that holds whole cycles of both tones and both third-order products. A second level of -40 dBm checks the slope of the products. The model bench runs the same two-tone in the high-gain range, and a single 6.5 GHz tone stepped by 1 dB in both ranges, whose fundamental over a whole number of cycles gives the input and output 1 dB compression points against the small-signal gain of the same sweep. The same runs on the extracted transistors at tt are recorded outside CI, because each two-tone takes about half an hour: ``make two-tone`` for the low-gain two-tone and ``make compression`` for the compression points and the high-gain two-tone.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Model
     - Extracted transistors
   * - IIP3 at 6 GHz, low gain (dBm), and the slope of the products (dB/dB)
     - -3.20, 2.90
     - -6.75, 2.35
   * - IIP3 at 6 GHz, high gain (dBm), and the slope of the products (dB/dB)
     - -14.40, 3.17
     - -13.28, 3.10
   * - Input / output 1 dB compression at 6.5 GHz, high gain (dBm)
     - -24.1 / -7.6
     - -22.9 / -6.6
   * - Input / output 1 dB compression at 6.5 GHz, low gain (dBm)
     - -13.6 / -7.2
     - -11.1 / -4.5

The model's figures come from the sign-off run of section Performance, and its other corners are in section For system designers. In high gain the model reads 1 to 1.3 dB low against the transistors, on the safe side. In low gain it does not hold: the transistors' two-tone (``make two-tone``, 2458 s wall) reads -6.75 dBm with a product slope of only 2.35 dB/dB, 3.5 dB under the model and under the specification's -5 dBm, which the row judges on the model. Since the gain step was reworked the CS runs at 17 % of its high-gain current in low gain, where its transfer curve bends more than the model's fifth-order fit over 60 mV follows, and the lighter shunt lets X swing further. This is open and listed in signoff/pending. The model fitted at 6 GHz alone read -3.07 dBm on the revision with the drawn coils, where the transistors read -2.50 dBm, and before the interstage was first retuned the transistors read -4.32 dBm (design review, finding 18). The plot is of the model's products, from the sign-off run.

.. image:: plot_two_tone.png

The model
---------

models/lna.va holds the small-signal circuit of the whole IP between M1's source and RFOUT, one gain range for each parameter set. The bench puts the fitted DC block and the pad capacitance, with the ESD diodes' capacitance at the corner's operating point, between the port and the model. Each coil is the same ladder as the coil model, a series resistance and inductance followed by two skin rungs (an inductance beside a resistor), so its loss follows the coil model over the band. The on-chip supply is a node of its own, carrying the decoupling and the coils' substrate capacitance at VDD, and is fed through the bench's package (1 nH and 1 ohm). Ld1, Ld2, Rd2 and the follower's drain sit on it. With VDD held at AC ground, the model's high-gain S21 was off by about 2 dB near the lower peak.

The CG, CS and follower transconductors carry linear, square and cubic terms (i = gm v + gm2 v^2 + gm3 v^3). The CG has a drain-to-source capacitance and a phase on its transconductance. The CS has its gate resistance, its gate capacitance to the source, to Y and to ground, the body effect, and the cascode, which delays the channel current on its way to Y (tau_cs, about 5 ps). Rd2 is the CS load beside Ld2. The gain switch is Rsh in series with its DC block as seen at X (about 418 ohm and 33 fF in high gain, 415 ohm and 2.0 pF in low gain at tt), with a small capacitance beside them. Each transconductor has its channel noise (4kT gamma gm) and each resistor its thermal noise.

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

The bench compares the model with the transistors in both ranges: S21 at 6 GHz (row model_s21), S21 and S11 from 3.1 to 8.0 GHz in 50 points (the largest difference in dB, and for S21 also in degrees), and the high-gain noise figure at 3.1, 6.0 and 8.0 GHz from .noise runs of both, computed as the noise bench does. The table holds the figures of the model bench at each corner in the sign-off run of section Performance. The model fitted at 6 GHz alone, on the revision before, was off at tt by 4.6 dB in the high-gain S21 over the band, 2.4 dB in the low-gain S21, 22 degrees and 6.2 dB in S11.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 at 6 GHz, transistors, high / low gain (dB)
     - 17.11 / 7.99
     - 14.91 / 6.15
     - 17.47 / 8.41
     - 18.43 / 9.39
   * - S21 at 6 GHz, model, high / low gain (dB)
     - 17.16 / 7.88
     - 14.92 / 5.95
     - 17.49 / 8.21
     - 18.52 / 9.33
   * - S21 error at 6 GHz, worse range (dB, row model_s21)
     - 0.12
     - 0.20
     - 0.20
     - 0.09
   * - S21 error over the band, high / low gain (dB)
     - 0.29 / 0.30
     - 0.16 / 0.41
     - 0.25 / 0.41
     - 0.45 / 0.20
   * - S21 phase error over the band, both ranges (degrees)
     - 3.5
     - 1.9
     - 2.9
     - 5.6
   * - S11 error over the band, high / low gain (dB)
     - 1.05 / 0.66
     - 0.99 / 0.64
     - 1.03 / 0.78
     - 1.41 / 0.63
   * - Noise figure at 3.1 GHz, high gain, model / transistors (dB)
     - 2.63 / 2.99
     - 3.03 / 3.82
     - 2.53 / 2.53
     - 2.34 / 2.36
   * - Noise figure at 6.0 GHz, high gain, model / transistors (dB)
     - 3.02 / 3.07
     - 3.56 / 4.08
     - 2.99 / 2.65
     - 2.66 / 2.35
   * - Noise figure at 8.0 GHz, high gain, model / transistors (dB)
     - 3.29 / 3.45
     - 3.86 / 4.55
     - 3.19 / 2.93
     - 2.89 / 2.64
   * - gamma of the CG, CS (high / low gain) and follower
     - 0.97, 0.90 / 1.04, 1.85
     - 0.99, 0.96 / 1.06, 1.86
     - 0.92, 0.91 / 1.05, 1.82
     - 0.95, 0.89 / 1.01, 1.86
   * - IIP3 at 6 GHz, low gain (dBm)
     - -3.20
     - -2.11
     - -2.35
     - -2.61

The S21 errors stay within 0.45 dB over the band at every corner (row model_s21_band, at most 0.5 dB), the largest at ff_cold in high gain. The S11 error peaks at the high-gain notch near 3.5 GHz, where S11 falls to -17 dB and a small shift reads as a large error in dB. The model's noise figure is within 0.4 dB of the transistors' at tt, ss_cold and ff_cold, and 0.5 to 0.8 dB low at ss_hot. It holds no noise of the bias networks and no induced gate noise.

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
     - 3705
   * - lna_bias
     - mirrors, replicas, power-down and gain logic
     - 7517
   * - Drawn core
     - the five leaves
     - 18141
   * - Coils
     - Ls1, Ld1, Lg2, Ls2 and Ld2, each the bounding box of its drawn cell (section Coils)
     - 109908

Not drawn yet: the DC block, coupling, bypass and decoupling capacitors of the core (cap_cmim, about 24700 um2 at 1.5 fF/um2), the two ESD diodes, and the wiring between the leaves (estimated as capacitors in the core netlist, and the CG gate wiring as an inductance). The leaves, those capacitors and the coils add up to about 0.15 mm2 for the IP with its coils, before the ESD diodes, the wiring and the spacing that the coils need from each other and from the core.

.. image:: layout_lna_gsw.png

The other leaves are in layout_lna_cg.png, layout_lna_cs.png, layout_lna_sf.png and layout_lna_bias.png, and Ld1 in layout_lna_ld1.png, written by ``make layout-png``.

Views
-----

``make views`` writes Touchstone files of both ranges at each corner from the extracted core, referred to 50 ohm with 30 fF of pad capacitance at each port and the IP's own DC block at RFIN. build/views/lna_RANGE_CORNER.s2p (RANGE hg or lg) runs from 0.1 to 100 GHz in 1000 points, and lna_RANGE_fine_CORNER.s2p from 3.1 to 8.3 GHz in 20 MHz steps. Beside them it writes the noise figures of the noise bench at each corner (lna_nf_CORNER.txt) and the fitted model of each range and corner, build/views/lna_model_RANGE_CORNER.inc (section Using the model). The target then runs ``python3 -m lna.views build/views``, which reads the fine sweeps of every corner and writes group_delay.txt. It holds the group delay of each range at the centres of channels 2, 5 and 9 at each corner, the delay step (low gain less high gain), and the spread of each row over the corners. It fails if a corner's file is missing or garbled. The files are not committed.
