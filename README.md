# Wideband LNA, 3.1 to 8.0 GHz, IHP SG13G2

This is a low-noise amplifier for the UWB ranging receiver of a wearable health patch. It is built from sg13_lv MOS on IHP SG13G2 and runs from one supply of 1.08 to 1.32 V. A common-gate (CG) stage sets the 50 ohm input match and drives an inductively degenerated, cascoded common-source (CS) stage through a parallel-to-series resonant interstage network, and a source follower drives the 50 ohm output. The CG load tank and the CS input tank resonate at one centre frequency, which splits the CG gain into two conjugate-match peaks either side of it, while the CS gain fills the dip between them (Lo and Kiang, "Design of Wideband LNAs Using Parallel-to-Series Resonant Matching Network Between Common-Gate and Common-Source Stages", Sections III and IV). A static GAIN pin selects one of two gain ranges and a static PD pin powers the IP down.

```
                  VDD ──────────┬─────────────────────┬────────────────────┐
                               Ld1                 Ld2 ∥ Rd2                │
 RFIN ── 10 pF ──┬── M1 source  │ X                    │ Y                  M3 (follower)
                 │   (lna_cg)   ├── Cc ── Lg2 ── M2 gate (lna_cs)           ├── Cout ── RFOUT
                Ls1  gate: 4 ohm│               M2 source ── Ls2 ── VSS     M4 sink (VBSF)
                 │   to VBCG, 5 pF  Rsh + switch (lna_gsw, GAIN=0)              │
                VSS                                                        VSS
 IREF, GAIN, PD ── lna_bias ── VBCG, VBCS (stepped by GAIN), VBSF
```

## Results

The datasheet, doc/datasheet.rst, states every figure with its source, the plots and the model. Every figure below, except the two model rows, comes from the extracted layout of the five drawn leaves, with the core's capacitors and ESD diodes, the wire loads between the leaves and the five drawn coils reattached by netlist/lna_top.spice, in the run `signoff run signoff/lna.toml` on this revision. The run writes them to build/signoff/lna/spec/table.md, and each bench's own figures sit in its run folder there. Corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with the passives at their matching extremes.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| S21 minimum, 3.1 to 8.0 GHz, high gain (dB) | at least 10 | 16.4 | 13.6 | 16.9 | 18.1 | met |
| S11 maximum over the band, high gain (dB) | at most -7 | -9.96 | -11.45 | -9.98 | -8.79 | met |
| S11 maximum over the band, low gain (dB) | at most -7 | -9.72 | -11.17 | -9.79 | -8.57 | met |
| Gain step at 6 GHz (dB) | 8 to 12 | 9.1 | 8.8 | 9.1 | 9.0 | met |
| Gain step at UWB channels 2 / 5 / 9 (dB) | 8 to 12 | 8.8 / 9.8 / 10.8 | 8.4 / 9.4 / 10.1 | 8.5 / 9.8 / 10.9 | 8.8 / 9.7 / 11.2 | met |
| Noise figure maximum, 3.1 to 8.0 GHz, high gain (dB) | at most 5.0 | 3.45 | 4.55 | 2.93 | 2.64 | met |
| Rollett K minimum, 0.1 to 30 GHz, high / low gain | above 1 | 6.5 / 54 | 11 / 79 | 7.1 / 58 | 4.0 / 39 | met |
| \|delta\| maximum, 0.1 to 30 GHz, high / low gain | below 1 | 0.980 / 0.980 | 0.973 / 0.973 | 0.978 / 0.978 | 0.986 / 0.986 | met |
| Supply power, high gain (mW) | at most 17 at tt | 14.5 | 11.9 | 11.1 | 17.4 | met (tt only) |
| Transient gain at 6 GHz after PD release (dB) | at least 10 | 17.1 | 14.9 | 16.9 | 18.5 | met |
| IIP3 at 6 GHz, low gain, model (dBm) | at least -5 at tt | -3.2 | -2.1 | -2.4 | -2.6 | met on the model, missed on the transistors (listed) |
| Model against transistors, S21 at 6 GHz (dB) | at most 1 | 0.12 | 0.20 | 0.20 | 0.09 | met |
| Model against transistors, S21 over 3.1 to 8.0 GHz (dB) | at most 0.5 | 0.30 | 0.41 | 0.41 | 0.45 | met |
| IREF pin voltage (V) | at most 0.85 | 0.43 | 0.47 | 0.48 | 0.40 | met |
| Smallest vds less vdsat, conducting MOS (mV) | at least 50 | 119 | 79 | 83 | 126 | met |
| Tank ratio, CG over series (interstage cut at Cc) | 0.95 to 1.05 | 0.997 | 0.987 | 1.010 | 1.007 | met |
| Kick decay, first to last ns of 10 ns (dB) | at least 20 | 118 | 119 | 120 | 116 | met |
| Rollett K minimum, 30 to 100 GHz, high / low gain | above 1 | 2.0e5 / 4.0e5 | 2.6e5 / 5.6e5 | 2.3e5 / 5.2e5 | 1.6e5 / 3.0e5 | met |
| \|delta\| maximum, 30 to 100 GHz, high / low gain | below 1 | 0.909 / 0.909 | 0.909 / 0.909 | 0.911 / 0.911 | 0.910 / 0.909 | met |
| mu minimum, 0.1 to 100 GHz, CG gate wiring 0.1 nH, high / low gain | above 1 | 1.005 / 1.005 | 1.006 / 1.006 | 1.006 / 1.006 | 1.0035 / 1.0035 | met |
| Noise figure at tt, stretch (dB) | at most 4.0 | 3.45 | | | | met (stretch) |
| S11 at tt, stretch, high / low gain (dB) | at most -10 | -9.96 / -9.72 | | | | missed (stretch) |

The channel step, model band, IREF, headroom, tank, kick, 30 to 100 GHz and gate-wiring mu rows are the project's own. The mu rows run the sp bench with the CG gate wiring at the kick bench's margin, twice the drawn estimate and at least 0.1 nH. Their lowest mu sits at 0.1 GHz, where the coupling capacitors reflect nearly all of the signal at both ports, and above 30 GHz mu stays at 1.042 to 1.049. With the gate damping shorted, mu falls to -1.16 near 46 GHz at tt (Planted faults). The headroom row takes vds less vdsat of every MOS that carries more than 0.2 uA, from a transient 370 ns after PD release, and the bench names the device that sets it (MP_sf, the follower line's PMOS copy, at ss_hot). Ten mismatch samples at tt give a high-gain S21 minimum of 16.02 to 16.71 dB and a gain step of 8.65 to 9.56 dB. The stretch S11 rows miss -10 dB at tt by 0.04 dB in high gain and 0.28 dB in low gain, because of the ESD diodes and of Ls1's drawn capacitance with M1's current restored (design failure notes). They gate nothing and are listed in signoff/pending.

### The interstage

Both tanks sit near 5.4 GHz. The tank bench (`python3 -m lna.tank`) cuts Cc from X, reads the impedance of the CG tank (Ld1 with everything at X) and of the series tank (Cc, Lg2 and the CS input) and finds where each resonates. It then takes the fraction of the CG stage's available power that the series tank draws, whose two peaks are the conjugate-match frequencies. Lo and Kiang's Section III predicts those peaks from w/w0 - w0/w = +-sqrt(R1/R2 - 1)/Q, with R1 and R2 the two tanks' resistance at resonance and Q the geometric mean of their loaded Q.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| CG tank, series tank (GHz) | 5.45, 5.46 | 5.38, 5.46 | 5.46, 5.41 | 5.51, 5.48 |
| R1, R2 (ohm) | 623, 57 | 556, 57 | 677, 50 | 706, 57 |
| Q1, Q2 | 3.8, 3.3 | 3.3, 3.3 | 4.1, 3.8 | 4.3, 3.4 |
| Split peaks, predicted (GHz) | 3.55, 8.39 | 3.51, 8.36 | 3.53, 8.36 | 3.58, 8.43 |
| Split peaks, simulated (GHz) | 3.48, 7.86 | 3.46, 7.82 | 3.46, 7.86 | 3.52, 7.90 |
| Fraction of available power at the peaks | 0.96, 0.93 | 0.93, 0.95 | 0.97, 0.95 | 0.98, 0.92 |
| Transfer at the centre (dB) | -5.3 | -4.9 | -6.0 | -5.7 |

The lower peak agrees within 2 %. The upper one sits 6 % under the prediction, because Q1 exceeds Q2 and Section III's conjugate match needs them equal, and because the coils' inductance falls by about 6 % from 3 to 8 GHz. The CS stage's gain is highest at the lower peak, so the high-gain S21 peaks there (21.4 dB at tt) and is flatter above. The sp bench prints the ripple over the band and within UWB channels 1, 2, 5 and 9 from a 20 MHz sweep, 5.08 dB and 2.08, 1.87, 0.23 and 1.88 dB at tt (the datasheet has every corner).

Other figures of the same run:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 at 6 GHz, high / low gain (dB) | 17.1 / 8.0 | 14.9 / 6.2 | 17.5 / 8.4 | 18.4 / 9.4 |
| Low-gain S21 at 3.1 / 8.0 GHz (dB) | 5.4 / 5.6 | 3.7 / 3.5 | 5.4 / 6.0 | 6.6 / 7.1 |
| Gain step at 3.1 / 8.0 GHz (dB) | 14.6 / 10.8 | 13.4 / 10.1 | 14.3 / 10.9 | 15.4 / 11.2 |
| S21 maximum over the band, high gain (dB) | 21.4 | 18.5 | 21.7 | 23.7 |
| Band where high-gain S21 is 10 dB or more (GHz) | 2.55 to 9.03 | 2.68 to 8.65 | 2.59 to 9.01 | 2.49 to 9.29 |
| mu minimum, 30 to 100 GHz, high / low gain | 1.046 / 1.046 | 1.042 / 1.043 | 1.045 / 1.045 | 1.048 / 1.049 |
| CG current, in Ls1 (mA) | 4.30 | 3.93 | 3.91 | 4.70 |
| CS current, in Ls2 (mA) | 3.79 | 3.35 | 2.83 | 4.23 |
| Follower and bias current, the rest (mA) | 3.99 | 3.69 | 3.56 | 4.25 |
| M1 source DC level, behind the DC block (mV) | 19 | 21 | 14 | 17 |
| Supply current with PD held, 130 to 150 ns after the supply is switched on, still falling (uA) | 7.6 | 8.3 | 7.9 | 6.2 |

The low-gain range covers UWB channels 2, 5 and 9. Most of its step is in the CS mirror (18 of 104 units stay on), and the rppd shunt at X is light enough to keep the two conjugate-match peaks apart, so the step stays at 8.4 to 11.2 dB at the three channel centres over the corners. It grows to 13 to 15 dB at 3.1 GHz, below channel 1. The datasheet's section For system designers gives the gain, noise figure, group delay and match of both ranges on each channel. The supply power of 17.4 mW at ff_cold is at 1.32 V, and the limit applies at 1.2 V and tt.

The IIP3 row is judged on the Verilog-A model (models/lna.va), whose parameters the model bench fits at each corner from simulations of the extracted blocks. Its two-tone at tt reads -3.2 dBm. The same two-tone on the extracted transistors (`make two-tone`) reads -6.75 dBm on this revision, under the specification's -5 dBm, and is listed in signoff/pending. The limit applies at tt only, and the model reads -2.1 to -2.6 dBm at the other corners. The bench fits the model over 3.1 to 8.0 GHz, and at every corner its S21 stays within 0.45 dB of the transistors' over the band in both ranges, a project row (datasheet, section The model).

### Coils, input and gate damping

Each coil is a square TopMetal2 spiral with a TopMetal1 underpass, drawn by layout/lna_coil.tcl from its own line in netlist/lna_top.spice into build/gds/coils/. The lumped model in models/coils.lib takes its inductance from the modified Wheeler formula, its DC resistance from the drawn trace and its substrate capacitance from the kit's extraction coefficients, all from the same turns, width, spacing and outer side, and a two-section skin ladder brings the loss to Q = 10 at 6 GHz and 27 C. tests/test_coils.py extracts each drawn coil with Magic and holds the model's capacitance within 20 % of it (the model reads 7 to 14 % under). The compact coils have 11 to 14 fF per nH. Ls1 is drawn 8 um wide (4.35 ohm) because M1's current flows through it and the CG replica copies no coil drop. The datasheet's section Coils lists each coil's size, trace, inductance, resistance and capacitance.

The kit's 2 kV ESD diodes sit on RFIN, and a 10 pF DC block of two cap_cmim units sits in the core between them and M1's source, with Ls1 on the source side, so the port takes a DC-grounded antenna, a balun or an ESD shunt coil. The match is made for a port at RFIN with no bond wire. The sp bench also prints S11 behind 0.5 and 1 nH of bond wire with a 50 fF pad: with 1 nH it is -5.9 dB in high gain and -5.6 dB in low gain at tt, and a 0.35 pF shunt capacitor across the port at the board end of the wire brings it to -12.3 and -11.0 dB at tt and under -9.8 dB at every corner (datasheet, section Bond wire). The 5 pF CG gate bypass sits in lna_cg beside M1, its bottom plate on M1's guard ring, behind a 4 ohm rsil gate resistor. The drawn run from the farthest gate finger to the bypass is about 35 um, which the core netlist carries as 0.035 nH between M1's gate bus and the resistor (extraction carries no inductance). The kick bench doubles that estimate and takes at least 0.1 nH.

### Area

The five leaves are drawn, each signed off in its own configuration (signoff/lna_cg.toml and so on) with zero DRC errors, an LVS match and one row on the block alone. Areas are the LVS figure CELL.area_um2.

| Leaf | Contents | Area (um2) | Block row, worst corner |
|---|---|---|---|
| lna_cg | M1, two mirrored halves of 26 fingers, its 5 pF gate bypass and 4 ohm gate resistor | 5590 | gm + gmb 36.3 mS at 4.3 mA (min 28), ss_hot |
| lna_cs | M2 under M2c, Rd2, the gate and cascode feeds | 769 | gain into 200 ohm 4.3 dB (min 3.3), ss_cold |
| lna_sf | M3 over M4 | 560 | gain into 50 ohm -7.35 dB (min -8), ss_cold |
| lna_gsw | Rsh, its 2 pF block, the switch and its gate filter | 3705 | switch on-resistance 23.7 ohm (max 30), ss_hot |
| lna_bias | mirrors, replicas, power-down and gain logic | 7517 | CG current 3.93 to 4.71 mA (3.85 to 4.75) |
| core | the leaves, plus 24700 um2 of cap_cmim DC block, coupling, bypass and decoupling capacitors and the two ESD diodes, which are not drawn yet | 18141 drawn | |
| coils | Ls1, Ld1, Lg2, Ls2 and Ld2, each the bounding box of its drawn cell | 109908 | |

The coils sit outside the core, and with them the IP covers about 0.15 mm2 before the wiring and the spacing between coils. The layout pictures are doc/layout_CELL.png, written by `make layout-png`, and Ld1 is doc/layout_lna_ld1.png.

## Use

Set up the Python packages once, then run the main job, the S-parameters of both gain ranges and the noise figure at the typical corner:

    python3 -m pip install -r requirements.txt
    make sp

`make sp` netlists the schematics and draws the leaves and coils first, so it runs from a fresh clone. It prints the figures of both benches, among them the high-gain ripple over the band and within UWB channels 1, 2, 5 and 9, the gain step and the group delay of both ranges on channels 2, 5 and 9, S22 and S12 over the band, and S11 and the noise figure of both ranges behind 0.5 and 1 nH of bond wire. The Touchstone files land in build/signoff/lna.sim.sp/spec/sp/tt/ (hg.s2p and lg.s2p from 0.1 to 100 GHz, hg_fine.s2p and lg_fine.s2p from 3.1 to 8.3 GHz in 20 MHz steps), with the noise data in build/signoff/lna.sim.noise/spec/noise/tt/ (noise.txt for high gain, noise_lg.txt and the bond-wire runs beside them).

The whole test, which netlists the schematics, draws the five leaves, runs the pytest cases, prints the open items and runs the sign-off of the LNA and of each leaf:

    make check

`make check` needs the `signoff` command of this machine, which is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. On this revision each leaf ends SIGNOFF PASS and the LNA ends SIGNOFF OPEN, because the planted fault cs_load_length is not caught (Planted faults) and is listed in signoff/pending. The planted fault cs_low_units is caught by the model's IIP3 row, so a circuit fault that moves a figure of the model is caught. The list also holds the two missed stretch S11 rows, which gate nothing, and the noise figure of one crossing outside the locked corners. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make check` prints before the run. `make check` prints the wall time and the CPU time (user plus system) of the sign-off after the last verdict, and `.ci/run` prints its own wall time. A clean clone of ef75515 with an empty HOME ran `.ci/run` in 506 s wall on 8 cores, and its sign-off of the LNA and the five leaves took 471 s wall and 47 CPU-minutes (2782 s user, 48 s system), so a 2-core machine, which was not tried, would need roughly 25 minutes. No bench takes more than about 2 minutes a corner.

Runs recorded outside CI, in Crossings and mismatch and in the design review:

    make crossings     # corners that the lock leaves out, each block's bench once
    make mismatch      # 100 mismatch samples of the S-parameters at tt
    make open-pins     # PD and GAIN left undriven
    make layout-png    # layout pictures in doc/
    make two-tone      # the model's two-tone on the extracted transistors, tt, low gain
    make compression   # compression of both ranges and the high-gain two-tone on the extracted transistors, tt
    make grounded-antenna  # sp and power at tt behind a 22 nH shunt coil at RFIN
    make kick-wiring   # the kick with 0.3 nH of CG gate wiring, tt and ss_cold

For users and the datasheet:

    make views         # Touchstone files, noise figures and the fitted model of both ranges at each corner, and group_delay.txt, in build/views
    make plots         # datasheet plots in doc/, from the last sign-off run

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project, and the sign-off fails if the named check still passes.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/gsw_on_pd.patch | the gain switch wired to PD at the core level | spec:gain_step in signoff/lna.toml. The shunt then stays closed in both ranges and only the mirror's step is left, 7.93 dB at tt and 7.72 to 8.02 dB over the corners, so the catch at tt is by 0.07 dB. |
| tests/faults/cs_load_length.patch | RD2 drawn 1.6 um long in the schematic and the layout alike | not caught on this revision, and listed in signoff/pending. Both ranges gain about 1.8 dB, and the model's low-gain IIP3 at tt rises from -3.20 to -1.76 dBm with the lighter shunt and the lower CS current of the low-gain range, so spec:iip3_lg still passes (-5.31 dBm on the revision before the coils were drawn). |
| tests/faults/cs_low_units.patch | the CS mirror's always-on part drawn with 14 units in place of 18, in the schematic and the layout alike | spec:iip3_lg in signoff/lna.toml. The model's low-gain IIP3 at tt falls from -3.20 to -6.58 dBm. |
| tests/faults/gsw_gate_via.patch | a missing via on the switch gate | lvs in signoff/lna_gsw.toml |
| tests/faults/cg_gate_damping.patch | the bypass and the bias feed swapped at the two ends of the CG gate resistor, in the schematic and the layout alike, which leaves the gate loop undamped | spec:mu_hg_gate in signoff/lna.toml (mu -1.15 at 48.5 GHz at tt, -1.15 at ss_cold and -1.17 at ff_cold in the faults of the sign-off run; at ss_hot it stays at 1.006). The kick bench is not run on it, because the oscillating core forces ngspice into small steps for many minutes a corner. |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | DC-blocked | 50 ohm antenna port, with the kit's 2 kV ESD diodes on the pad and a 10 pF DC block behind them inside the core. The antenna may be DC-grounded (a shorted monopole, a balun or an ESD shunt coil). The match is made with no bond wire. |
| RFOUT | output | AC-coupled | 50 ohm output port, its load returned to VSS |
| VDD | supply | 1.08 to 1.32 V | The only supply |
| VSS | ground | 0 V | Substrate and signal ground, and the return of both ports. The match and stability rows hold only with no inductance shared between VSS and the grounds of both ports (datasheet, section What the board and the pad ring must supply). |
| IREF | input | one Vgs, about 0.43 V at tt | 100 uA reference current pushed into the pin |
| GAIN | input | CMOS, static | 1 selects the high-gain range, 0 the low-gain range; pulled to 1 by about 1 uA |
| PD | input | CMOS, static | 1 powers the IP down; pulled to 1 by about 1 uA. PD ties IREF to VSS, so the system must turn the 100 uA reference off with it. |

After PD is released, the CG current reaches 95 % of its final value in 140 ns and the CS current in 267 ns at tt (power bench, wake_cg_ns and wake_cs_ns, from the coil currents). At ss_cold the CS current is still rising 400 ns after the release, so the wake-up there takes longer than 400 ns, and the bench's wake_cs_ns, taken against its own reading 380 to 400 ns after the release, is not a wake-up time there. The power and headroom benches read the IP 370 to 400 ns after the release and the function bench 320 to 340 ns after it, so all three read the ss_cold column before the CS current has settled. The function bench starts its tone at 300 ns and reads it from 330 to 350 ns, and its gain_drift_db, the change between two 10 ns windows, stays under 0.02 dB at tt, ss_hot and ff_cold and reads 0.064 dB at ss_cold, where the CS current is still settling. Its transient runs the wake-up at the steps that accuracy alone sets, stops 10 ns before the tone and resumes with steps capped at 10 ps. It takes about 2 minutes a corner, against 7 to 8 minutes with the 10 ps cap from the start, and the gain of both agrees within 0.002 dB at every corner (runs of the function bench on this revision and on the one before).

## Tools

The flow uses what this machine provides: ngspice 45, OpenVAF, xschem, Magic, KLayout (its Python module under $PYTHON_EXE), netgen, the IHP SG13G2 PDK under $PDK_ROOT and the `signoff` command. Python 3.11 with the packages pinned in requirements.txt (numpy, scikit-rf, matplotlib, pytest, and scipy and pandas for scikit-rf) reads the Touchstone and noise files. `.ci/run` installs the Python packages and calls `make check`.

## Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols, drawn by hand |
| layout/ | One Magic Tcl script a leaf, lna_coil.tcl (one coil, drawn from its line in lna_top.spice), lib.tcl with the shared via and label procedures, res_markers.py (adds the resistor markers that Magic's GDS lacks) and render.py (layout pictures) |
| netlist/ | lna_core.spice (leaves, DC block, coupling and bypass capacitors, wire loads and the CG gate wiring between leaves) and lna_top.spice (core and the five coils) |
| models/ | coils.lib, the lumped coil model (inductance, DC resistance and substrate capacitance of the drawn spiral, Q of 10 at 6 GHz and 27 C), lna.va, the Verilog-A model of the whole IP, and lna_model_example.sp, a deck that sweeps the model's S-parameters |
| benches/ | sp, noise, power, function, kick and open_pins benches, and block benches in benches/blocks/ |
| lna/ | Python measurement code: S21, S11, S22, S12, gain step, group delay, K, delta, mu, band edges, ripple, S11 behind a bond wire, noise figure, the interstage tanks, saturation margins, the model fit, the two-tone products and the group delay over the corners (views.py) |
| signoff/ | The sign-off configuration of the LNA and of each drawn leaf, the copy of the locked limits, and the pending list |
| crossings/ | The configuration of the once-off crossings run, kept out of signoff/ so that CI does not run it |
| tests/ | pytest cases, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet with its plots and plots.py, design review table, design failure notes, the crossings and mismatch record, layout pictures |
