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

The datasheet, doc/datasheet.rst, states every figure with its source, the plots and the model. Every figure below, except the two model rows, comes from the extracted layout of the five drawn leaves, with the core's capacitors, the wire loads between the leaves and the five coils reattached by netlist/lna_top.spice, in the run `signoff run signoff/lna.toml` on this revision. The run writes them to build/signoff/lna/spec/table.md, and each bench's own figures sit in its run folder there. Corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with the passives at their matching extremes.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| S21 minimum, 3.1 to 8.0 GHz, high gain (dB) | at least 10 | 16.9 | 14.2 | 16.9 | 18.1 | met |
| S11 maximum over the band, high gain (dB) | at most -7 | -10.3 | -12.1 | -10.3 | -9.0 | met |
| S11 maximum over the band, low gain (dB) | at most -7 | -9.9 | -11.7 | -10.1 | -8.7 | met |
| Gain step at 6 GHz (dB) | 8 to 12 | 10.4 | 9.6 | 9.6 | 10.4 | met |
| Noise figure maximum, 3.1 to 8.0 GHz, high gain (dB) | at most 5.0 | 3.18 | 4.26 | 2.68 | 2.38 | met |
| Rollett K minimum, 0.1 to 30 GHz, high / low gain | above 1 | 3.8 / 67 | 6.8 / 100 | 4.3 / 91 | 2.2 / 48 | met |
| \|delta\| maximum, 0.1 to 30 GHz, high / low gain | below 1 | 0.980 / 0.980 | 0.972 / 0.972 | 0.978 / 0.978 | 0.985 / 0.985 | met |
| Supply power, high gain (mW) | at most 17 at tt | 14.3 | 11.8 | 11.4 | 17.2 | met (tt only) |
| Transient gain at 6 GHz after PD release (dB) | at least 10 | 17.7 | 15.5 | 18.0 | 19.0 | met |
| IIP3 at 6 GHz, low gain, model (dBm) | at least -5 at tt | -3.5 | -3.4 | -5.6 | -3.8 | met (tt only) |
| Model against transistors, S21 at 6 GHz (dB) | at most 1 | 0.57 | 0.34 | 0.55 | 0.78 | met |
| IREF pin voltage (V) | at most 0.85 | 0.43 | 0.47 | 0.48 | 0.40 | met |
| Smallest vds less vdsat, conducting MOS (mV) | at least 50 | 119 | 79 | 82 | 126 | met |
| Tank ratio, CG over series (interstage cut at Cc) | 0.95 to 1.05 | 0.978 | 0.964 | 0.986 | 0.992 | met |
| Kick decay, first to last ns of 10 ns (dB) | at least 20 | 121 | 122 | 124 | 118 | met |
| Rollett K minimum, 30 to 100 GHz, high / low gain | above 1 | 5.5e6 / 1.1e7 | 6.4e6 / 1.3e7 | 6.5e6 / 1.4e7 | 4.7e6 / 1.0e7 | met |
| \|delta\| maximum, 30 to 100 GHz, high / low gain | below 1 | 0.825 / 0.820 | 0.823 / 0.819 | 0.829 / 0.824 | 0.830 / 0.823 | met |
| mu minimum, 0.1 to 100 GHz, CG gate wiring 0.1 nH, high / low gain | above 1 | 1.005 / 1.005 | 1.006 / 1.006 | 1.006 / 1.006 | 1.004 / 1.004 | met |
| Noise figure at tt, stretch (dB) | at most 4.0 | 3.18 | | | | met (stretch) |
| S11 at tt, stretch, high / low gain (dB) | at most -10 | -10.3 / -9.9 | | | | high met, low missed (stretch) |

The IREF, headroom, tank, kick, 30 to 100 GHz and gate-wiring mu rows are the project's own. The mu rows run the sp bench with the CG gate wiring at the kick bench's margin, twice the drawn estimate and at least 0.1 nH. Their lowest mu sits at 0.1 GHz, where the coupling capacitors reflect nearly all of the signal at both ports, and above 30 GHz mu stays at 1.043 to 1.049. With the gate damping shorted, mu falls to -1.16 near 46 GHz at tt (Planted faults). The headroom row takes vds less vdsat of every MOS that carries more than 0.2 uA, from a transient 370 ns after PD release, and the bench names the device that sets it (MP_sf, the follower line's PMOS copy, at ss_hot). Ten mismatch samples at tt give a high-gain S21 minimum of 16.62 to 17.44 dB and a gain step of 10.08 to 10.70 dB. The stretch S11 of the low-gain range misses -10 dB at tt by 0.06 dB. It gates nothing and is listed in signoff/pending.

### The interstage

Both tanks sit near 5.3 GHz. The tank bench (`python3 -m lna.tank`) cuts Cc from X, reads the impedance of the CG tank (Ld1 with everything at X) and of the series tank (Cc, Lg2 and the CS input) and finds where each resonates. It then takes the fraction of the CG stage's available power that the series tank draws, whose two peaks are the conjugate-match frequencies. Lo and Kiang's Section III predicts those peaks from w/w0 - w0/w = +-sqrt(R1/R2 - 1)/Q, with R1 and R2 the two tanks' resistance at resonance and Q the geometric mean of their loaded Q.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| CG tank, series tank (GHz) | 5.26, 5.38 | 5.18, 5.38 | 5.27, 5.35 | 5.35, 5.39 |
| R1, R2 (ohm) | 701, 48 | 626, 49 | 780, 42 | 800, 46 |
| Q1, Q2 | 4.5, 4.0 | 4.0, 3.9 | 5.1, 4.6 | 5.2, 4.2 |
| Split peaks, predicted (GHz) | 3.49, 8.11 | 3.45, 8.08 | 3.49, 8.08 | 3.53, 8.16 |
| Split peaks, simulated (GHz) | 3.42, 7.62 | 3.38, 7.60 | 3.42, 7.62 | 3.46, 7.68 |
| Fraction of available power at the peaks | 0.93, 0.89 | 0.90, 0.90 | 0.94, 0.91 | 0.96, 0.87 |
| Transfer at the centre (dB) | -6.4 | -6.0 | -7.3 | -7.0 |

The lower peak agrees within 2 %. The upper one sits 6 % under the prediction, because Q1 exceeds Q2 and Section III's conjugate match needs them equal, and because the coils' inductance falls by about 6 % from 3 to 8 GHz. The CS stage's gain is highest at the lower peak, so the high-gain S21 peaks there (23.4 dB at tt) and is flatter above (16.9 to 19.2 dB from 4 to 8 GHz).

Other figures of the same run:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 at 6 GHz, high / low gain (dB) | 17.7 / 7.3 | 15.5 / 5.9 | 18.0 / 8.4 | 18.9 / 8.5 |
| Low-gain S21 at 3.1 / 8.0 GHz (dB) | -0.4 / -2.0 | -1.4 / -2.9 | -0.1 / -1.2 | 0.5 / -1.3 |
| Gain step at 3.1 / 8.0 GHz (dB) | 22.8 / 19.2 | 20.7 / 17.1 | 22.0 / 18.8 | 24.2 / 20.7 |
| S21 maximum over the band, high gain (dB) | 23.4 | 20.3 | 23.5 | 25.9 |
| Band where high-gain S21 is 10 dB or more (GHz) | 2.51 to 8.92 | 2.62 to 8.57 | 2.56 to 8.87 | 2.46 to 9.16 |
| mu minimum, 30 to 100 GHz, high / low gain | 1.046 / 1.046 | 1.042 / 1.043 | 1.044 / 1.045 | 1.048 / 1.049 |
| CG current, in Ls1 (mA) | 4.30 | 3.93 | 3.91 | 4.69 |
| CS current, in Ls2 (mA) | 3.78 | 3.36 | 3.20 | 4.22 |
| Follower and bias current, the rest (mA) | 3.88 | 3.59 | 3.47 | 4.13 |
| M1 source DC level, behind the DC block (mV) | 19 | 21 | 14 | 17 |
| Supply current in power-down (uA) | 7.5 | 8.2 | 7.8 | 6.2 |

The low-gain range is narrow-band. Its S21 peaks near 5.5 GHz, where the step row at 6 GHz holds, and the step grows to about 20 dB at both band edges, because the shunt at X pulls the CG tank's resistance under the CS input resistance and the two conjugate-match peaks merge. The supply power of 17.2 mW at ff_cold is at 1.32 V, and the limit applies at 1.2 V and tt.

The IIP3 row is judged on the Verilog-A model (models/lna.va), whose parameters the model bench fits at each corner from simulations of the extracted blocks. Its two-tone at tt reads -3.5 dBm, and the same two-tone on the extracted transistors (`make two-tone`) reads -2.9 dBm. The limit applies at tt only, and the model reads -5.6 dBm at ss_cold.

### Coils, DC block and gate damping

The coils are lumped models in models/coils.lib. Each is a square TopMetal2 spiral 8 um wide with 2 um spacing, whose trace length comes from the modified Wheeler formula and whose DC resistance comes from the 0.011 ohm per square of TopMetal2 (4.2 ohm for a 5.6 nH coil of 3.5 turns). A two-section skin ladder brings the loss up to Q = 10 at 6 GHz and 27 C, with Q of 8.6 at 3.1 GHz and 11.0 at 8.0 GHz. The 6 GHz loss rises by 19 % at 85 C and falls by 20 % at -20 C. tests/test_coils.py runs the model in ngspice and checks these figures. The CG replica copies no coil drop, so M1's current follows the coil's DC resistance a little (Crossings and mismatch, section Coil resistance).

A 10 pF cap_cmim DC block sits in the core between RFIN and M1's source, with Ls1 on the source side, so the port takes a DC-grounded antenna, a balun or an ESD shunt coil. The 5 pF CG gate bypass sits in lna_cg beside M1, its bottom plate on M1's guard ring, behind a 4 ohm rsil gate resistor. The drawn run from the farthest gate finger to the bypass is about 35 um, which the core netlist carries as 0.035 nH between M1's gate bus and the resistor (extraction carries no inductance). The kick bench doubles that estimate and takes at least 0.1 nH.

### Area

The five leaves are drawn, each signed off in its own configuration (signoff/lna_cg.toml and so on) with zero DRC errors, an LVS match and one row on the block alone. Areas are the LVS figure CELL.area_um2.

| Leaf | Contents | Area (um2) | Block row, worst corner |
|---|---|---|---|
| lna_cg | M1, two mirrored halves of 26 fingers, its 5 pF gate bypass and 4 ohm gate resistor | 5590 | gm + gmb 36.3 mS at 4.3 mA (min 28), ss_hot |
| lna_cs | M2 under M2c, Rd2, the gate and cascode feeds | 769 | gain into 200 ohm 4.3 dB (min 3.3), ss_cold |
| lna_sf | M3 over M4 | 560 | gain into 50 ohm -7.35 dB (min -8), ss_cold |
| lna_gsw | Rsh, its 2 pF block, the switch and its gate filter | 3871 | switch on-resistance 20.8 ohm (max 30), ss_hot |
| lna_bias | mirrors, replicas, power-down and gain logic | 5715 | CG current 3.93 to 4.71 mA (3.85 to 4.75) |
| core | the leaves, plus 24700 um2 of cap_cmim DC block, coupling, bypass and decoupling capacitors that are not drawn | 16505 drawn | |

The coils are lumped models and sit outside the core. The layout pictures are doc/layout_CELL.png, written by `make layout-png`.

## Use

Set up the Python packages once, then run the main job, the S-parameters of both gain ranges and the noise figure at the typical corner:

    python3 -m pip install -r requirements.txt
    make sp

`make sp` netlists the schematics and draws the leaves first, so it runs from a fresh clone. It prints the figures of both benches, and the Touchstone files land in build/signoff/lna.sim.sp/spec/sp/tt/ (hg.s2p and lg.s2p), with the noise data in build/signoff/lna.sim.noise/spec/noise/tt/noise.txt.

The whole test, which netlists the schematics, draws the five leaves, runs the pytest cases, prints the open items and runs the sign-off of the LNA and of each leaf:

    make check

`make check` needs the `signoff` command of this machine, which is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. On this revision the LNA and each leaf end SIGNOFF PASS, and signoff/pending holds only the missed low-gain stretch S11, which gates nothing. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make check` prints before the run. `make check` prints the wall time and the CPU time (user plus system) of the sign-off after the last verdict, and `.ci/run` prints its own wall time. For this revision a clean clone with an empty HOME ran `.ci/run` in 537 s wall on 8 cores, and its sign-off of the LNA and the five leaves took 521 s wall and 45 CPU-minutes (2681 s user, 37 s system), so a 2-core machine, which was not tried, would need roughly 25 minutes. No bench takes more than about 2 minutes a corner.

Runs recorded outside CI, in Crossings and mismatch and in the design review:

    make crossings     # corners that the lock leaves out, each block's bench once
    make mismatch      # 100 mismatch samples of the S-parameters at tt
    make open-pins     # PD and GAIN left undriven
    make layout-png    # layout pictures in doc/
    make two-tone      # the model's two-tone on the extracted transistors, tt, low gain
    make grounded-antenna  # sp and power at tt behind a 22 nH shunt coil at RFIN
    make kick-wiring   # the kick with 0.3 nH of CG gate wiring, tt and ss_cold

For users and the datasheet:

    make views         # Touchstone files of both ranges at each corner, in build/views
    make plots         # datasheet plots in doc/, from the last sign-off run

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project, and the sign-off fails if the named check still passes.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/gsw_on_pd.patch | the gain switch wired to PD at the core level | spec:gain_step in signoff/lna.toml |
| tests/faults/cs_load_length.patch | RD2 drawn 1.6 um long in the schematic and the layout alike | spec:iip3_lg in signoff/lna.toml (the model reads -5.31 dBm at tt in the faults of the sign-off run) |
| tests/faults/gsw_gate_via.patch | a missing via on the switch gate | lvs in signoff/lna_gsw.toml |
| tests/faults/cg_gate_damping.patch | the bypass and the bias feed swapped at the two ends of the CG gate resistor, in the schematic and the layout alike, which leaves the gate loop undamped | spec:mu_hg_gate in signoff/lna.toml (mu -1.16 at 46.3 GHz at tt, -1.16 at ss_cold and -1.18 at ff_cold, in the faults of the sign-off run and in runs of the sp bench on a patched copy). The kick bench is not run on it, because the oscillating core forces ngspice into small steps for many minutes a corner. |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | DC-blocked | 50 ohm antenna port, behind a 10 pF DC block inside the core. The antenna may be DC-grounded (a shorted monopole, a balun or an ESD shunt coil). |
| RFOUT | output | AC-coupled | 50 ohm output port |
| VDD | supply | 1.08 to 1.32 V | The only supply |
| VSS | ground | 0 V | Substrate and signal ground |
| IREF | input | one Vgs, about 0.43 V at tt | 100 uA reference current pushed into the pin |
| GAIN | input | CMOS, static | 1 selects the high-gain range, 0 the low-gain range; pulled to 1 by about 1 uA |
| PD | input | CMOS, static | 1 powers the IP down; pulled to 1 by about 1 uA |

After PD is released, the CG current reaches 95 % of its final value in 126 ns and the CS current in 255 ns at tt, and the CS current takes up to 313 ns at ss_cold (power bench, wake_cg_ns and wake_cs_ns, from the coil currents). The power and headroom benches therefore read the IP 370 to 400 ns after the release. The function bench starts its tone at 300 ns and reads it from 330 to 350 ns, and its gain_drift_db, the change between two 10 ns windows, stays under 0.02 dB at every corner. Its transient runs the wake-up at the steps that accuracy alone sets, stops 10 ns before the tone and resumes with steps capped at 10 ps. It takes about 2 minutes a corner, against 7 to 8 minutes with the 10 ps cap from the start, and the gain of both agrees within 0.002 dB at every corner (runs of the function bench on this revision and on the one before).

## Tools

The flow uses what this machine provides: ngspice 45, OpenVAF, xschem, Magic, KLayout (its Python module under $PYTHON_EXE), netgen, the IHP SG13G2 PDK under $PDK_ROOT and the `signoff` command. Python 3.11 with the packages pinned in requirements.txt (numpy, scikit-rf, matplotlib, pytest, and scipy and pandas for scikit-rf) reads the Touchstone and noise files. `.ci/run` installs the Python packages and calls `make check`.

## Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols, drawn by hand |
| layout/ | One Magic Tcl script a leaf, lib.tcl with the shared via and label procedures, res_markers.py (adds the resistor markers that Magic's GDS lacks) and render.py (layout pictures) |
| netlist/ | lna_core.spice (leaves, DC block, coupling and bypass capacitors, wire loads and the CG gate wiring between leaves) and lna_top.spice (core and the five coils) |
| models/ | coils.lib, the lumped coil model (a TopMetal2 coil's DC resistance, Q of 10 at 6 GHz and 27 C), and lna.va, the Verilog-A model of the whole IP |
| benches/ | sp, noise, power, function, kick and open_pins benches, and block benches in benches/blocks/ |
| lna/ | Python measurement code: S21, S11, gain step, K, delta, mu, band edges, noise figure, the interstage tanks, saturation margins, the model fit and the two-tone products |
| signoff/ | The sign-off configuration of the LNA and of each drawn leaf, the copy of the locked limits, and the pending list |
| crossings/ | The configuration of the once-off crossings run, kept out of signoff/ so that CI does not run it |
| tests/ | pytest cases, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet with its plots and plots.py, design review table, design failure notes, the crossings and mismatch record, layout pictures |
