# Wideband LNA, 3.1 to 8.0 GHz, IHP SG13G2

This is a low-noise amplifier for the UWB ranging receiver of a wearable health patch. It is built from sg13_lv MOS on IHP SG13G2 and runs from one supply of 1.08 to 1.32 V. A common-gate (CG) stage sets the 50 ohm input match and drives an inductively degenerated, cascoded common-source (CS) stage through a parallel-to-series resonant interstage network, and a source follower drives the 50 ohm output. The CG load tank and the CS input tank resonate at one centre frequency, which splits the CG gain into two conjugate-match peaks either side of it, while the CS gain fills the dip between them (Lo and Kiang, "Design of Wideband LNAs Using Parallel-to-Series Resonant Matching Network Between Common-Gate and Common-Source Stages", Sections III and IV). A static GAIN pin selects one of two gain ranges and a static PD pin powers the IP down.

```
            VDD ──────────┬─────────────────────┬────────────────────┐
                         Ld1                 Ld2 ∥ Rd2                │
 RFIN ──┬── M1 source     │ X                    │ Y                  M3 (follower)
        │   (lna_cg)      ├── Cc ── Lg2 ── M2 gate (lna_cs)           ├── Cout ── RFOUT
       Ls1  gate: VBCG    │                M2 source ── Ls2 ── VSS   M4 sink (VBSF)
        │   + 5 pF        Rsh + switch (lna_gsw, GAIN=0)              │
       VSS                                                           VSS
 IREF, GAIN, PD ── lna_bias ── VBCG, VBCS (stepped by GAIN), VBSF
```

## Results

The datasheet, doc/datasheet.rst, states every figure with its source, the plots and the model. Every figure below, except the two model rows, comes from the extracted layout of the five drawn leaves, with the core's capacitors, the wire loads between the leaves and the five coils reattached by netlist/lna_top.spice, in the run `signoff run signoff/lna.toml` on this revision. The run writes them to build/signoff/lna/spec/table.md, and each bench's own figures sit in its run folder there. Corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with the passives at their matching extremes.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| S21 minimum, 3.1 to 8.0 GHz, high gain (dB) | at least 10 | 15.3 | 13.0 | 15.3 | 16.7 | met |
| S11 maximum over the band, high gain (dB) | at most -7 | -10.5 | -11.9 | -10.1 | -9.6 | met |
| S11 maximum over the band, low gain (dB) | at most -7 | -10.2 | -11.3 | -9.9 | -9.3 | met |
| Gain step at 6 GHz (dB) | 8 to 12 | 9.7 | 9.0 | 8.9 | 9.8 | met |
| Noise figure maximum, 3.1 to 8.0 GHz, high gain (dB) | at most 5.0 | 2.87 | 3.79 | 2.38 | 2.22 | met |
| Rollett K minimum, 0.1 to 30 GHz, high / low gain | above 1 | 6.1 / 77 | 14 / 137 | 5.8 / 93 | 2.7 / 44 | met |
| \|delta\| maximum, 0.1 to 30 GHz, high / low gain | below 1 | 0.64 / 0.64 | 0.59 / 0.59 | 0.67 / 0.67 | 0.68 / 0.68 | met |
| Supply power, high gain (mW) | at most 17 at tt | 14.3 | 11.9 | 11.6 | 16.8 | met (tt only) |
| Transient gain at 6 GHz after PD release (dB) | at least 10 | 17.5 | 15.1 | 17.7 | 18.8 | met |
| IREF pin voltage (V) | at most 0.85 | 0.43 | 0.47 | 0.48 | 0.40 | met |
| Smallest vds less vdsat, conducting MOS (mV) | at least 50 | 119 | 79 | 82 | 126 | met |
| IIP3 at 6 GHz, low gain, model (dBm) | at least -5 at tt | -4.0 | -3.9 | -6.3 | -4.4 | met (tt only) |
| Model against transistors, S21 at 6 GHz (dB) | at most 1 | 0.33 | 0.24 | 0.28 | 0.45 | met |
| Noise figure at tt, stretch (dB) | at most 4.0 | 2.87 | | | | met (stretch) |
| S11 at tt, stretch, high / low gain (dB) | at most -10 | -10.5 / -10.2 | | | | met (stretch) |

The headroom figure is the project's own row. It takes vds less vdsat of every MOS that carries more than 0.2 uA, from a transient 370 ns after PD release, and the bench names the device that sets it (MP_sf, the follower line's PMOS copy, at ss_hot). Ten mismatch samples at tt give a high-gain S21 minimum of 15.07 to 15.58 dB and a gain step of 9.54 to 9.94 dB.

Other figures of the same run:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 at 6 GHz, high / low gain (dB) | 17.4 / 7.7 | 15.1 / 6.1 | 17.8 / 8.9 | 18.7 / 8.9 |
| Low-gain S21 at 3.1 / 8.0 GHz (dB) | -3.6 / -0.7 | -4.7 / -1.5 | -2.8 / 0.1 | -2.4 / -0.2 |
| Gain step at 3.1 / 8.0 GHz (dB) | 21.8 / 19.6 | 19.6 / 17.3 | 21.3 / 19.1 | 22.9 / 21.0 |
| S21 maximum over the band, high gain (dB) | 20.2 | 17.3 | 20.9 | 22.2 |
| Band where high-gain S21 is 10 dB or more (GHz) | 2.24 to 9.06 | 2.41 to 8.73 | 2.23 to 9.00 | 2.15 to 9.27 |
| CG current, in Ls1 (mA) | 4.28 | 4.15 | 4.15 | 4.42 |
| CS current, in Ls2 (mA) | 3.78 | 3.34 | 3.19 | 4.22 |
| Follower and bias current, the rest (mA) | 3.82 | 3.52 | 3.42 | 4.09 |
| RFIN DC level (V) | 0.090 | 0.107 | 0.072 | 0.077 |
| Supply current in power-down (uA) | 7.5 | 8.2 | 7.9 | 6.2 |

The low-gain range is narrow-band. Its S21 peaks near 6 GHz, where the step row is stated and holds, and the step grows to about 20 dB at both band edges, because the shunt at X pulls the CG tank's resistance under the CS input resistance and the two conjugate-match peaks merge. The supply power of 16.8 mW at ff_cold is at 1.32 V, and the limit applies at 1.2 V and tt.

The IIP3 row is judged on the Verilog-A model (models/lna.va), whose parameters the model bench fits at each corner from simulations of the extracted blocks. Its two-tone at tt reads -4.0 dBm, and the same two-tone on the extracted transistors (`make two-tone`) reads -4.3 dBm. The limit applies at tt only, and the model reads -6.3 dBm at ss_cold.

### Area

The five leaves are drawn, each signed off in its own configuration (signoff/lna_cg.toml and so on) with zero DRC errors, an LVS match and one row on the block alone. Areas are the LVS figure CELL.area_um2.

| Leaf | Contents | Area (um2) | Block row, worst corner |
|---|---|---|---|
| lna_cg | M1, two mirrored halves of 26 fingers | 279 | gm + gmb 36.3 mS at 4.3 mA (min 28), ss_hot |
| lna_cs | M2 under M2c, Rd2, the gate and cascode feeds | 769 | gain into 200 ohm 4.3 dB (min 3.3), ss_cold |
| lna_sf | M3 over M4 | 560 | gain into 50 ohm -7.35 dB (min -8), ss_cold |
| lna_gsw | Rsh, its 2 pF block, the switch and its gate filter | 3861 | switch on-resistance 20.8 ohm (max 30), ss_hot |
| lna_bias | mirrors, replicas, power-down and gain logic | 6032 | CG current 4.17 to 4.44 mA (3.85 to 4.75) |
| core | the leaves, plus 21400 um2 of cap_cmim coupling, bypass and decoupling capacitors that are not drawn | 11501 drawn | |

The coils are lumped models and sit outside the core. The layout pictures are doc/layout_CELL.png, written by `make layout-png`.

## Use

The main job, the S-parameters of both gain ranges at the typical corner:

    make sp

The whole test, which netlists the schematics, draws the five leaves, runs the pytest cases, prints the open items and runs the sign-off of the LNA and of each leaf:

    make check

`make check` needs the `signoff` command of this machine, which is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. On this revision the LNA and each leaf end SIGNOFF PASS in a clean clone, and signoff/pending holds only the crossing finding of Crossings and mismatch, which no locked row covers. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make check` prints before the run. The sign-off of the LNA takes about 10 minutes on 8 cores, most of it in the function bench and the planted faults.

Runs recorded outside CI, in Crossings and mismatch and in the design review:

    make crossings     # corners that the lock leaves out, each block's bench once
    make mismatch      # 100 mismatch samples of the S-parameters at tt
    make open-pins     # PD and GAIN left undriven
    make layout-png    # layout pictures in doc/
    make two-tone      # the model's two-tone on the extracted transistors, tt, low gain

For users and the datasheet:

    make views         # Touchstone files of both ranges at each corner, in build/views
    make plots         # datasheet plots in doc/, from the last sign-off run

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project, and the sign-off fails if the named check still passes.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/gsw_on_pd.patch | the gain switch wired to PD at the core level | spec:gain_step in signoff/lna.toml |
| tests/faults/cs_load_length.patch | RD2 drawn 1.6 um long in the schematic and the layout alike | spec:iip3_lg in signoff/lna.toml (the model reads -5.9 dBm at tt in a run of the model bench on a patched copy) |
| tests/faults/gsw_gate_via.patch | a missing via on the switch gate | lvs in signoff/lna_gsw.toml |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | about 0.09 V DC | 50 ohm antenna port, DC path to VSS through Ls1. The antenna must be AC-coupled, because a DC load beside Ls1 upsets the CG bias (the benches use 100 pF). |
| RFOUT | output | AC-coupled | 50 ohm output port |
| VDD | supply | 1.08 to 1.32 V | The only supply |
| VSS | ground | 0 V | Substrate and signal ground |
| IREF | input | one Vgs, about 0.43 V at tt | 100 uA reference current pushed into the pin |
| GAIN | input | CMOS, static | 1 selects the high-gain range, 0 the low-gain range; pulled to 1 by about 1 uA |
| PD | input | CMOS, static | 1 powers the IP down; pulled to 1 by about 1 uA |

After PD is released, the CG current reaches 95 % of its final value in 142 ns and the CS current in 268 ns at tt, and the CS current takes up to 320 ns at ss_cold (power bench, wake_cg_ns and wake_cs_ns, from the coil currents). The power and headroom benches therefore read the IP 370 to 400 ns after the release. The function bench reads it from 320 to 340 ns, and its gain_drift_db, the change between two 10 ns windows, stays under 0.04 dB at every corner.

## Tools

The flow uses what this machine provides: ngspice 45, OpenVAF, xschem, Magic, KLayout (its Python module under $PYTHON_EXE), netgen, the IHP SG13G2 PDK under $PDK_ROOT and the `signoff` command. Python 3.11 with the packages pinned in requirements.txt (numpy, scikit-rf, matplotlib, pytest, and scipy and pandas for scikit-rf) reads the Touchstone and noise files. `.ci/run` installs the Python packages and calls `make check`.

## Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols, drawn by hand |
| layout/ | One Magic Tcl script a leaf, lib.tcl with the shared via and label procedures, res_markers.py (adds the resistor markers that Magic's GDS lacks) and render.py (layout pictures) |
| netlist/ | lna_core.spice (leaves, coupling and bypass capacitors, wire loads between leaves) and lna_top.spice (core and the five coils) |
| models/ | coils.lib, the lumped coil model (Q of 10 at 6 GHz and 27 C), and lna.va, the Verilog-A model of the whole IP |
| benches/ | sp, noise, power, function and open_pins benches, and block benches in benches/blocks/ |
| lna/ | Python measurement code: S21, S11, gain step, K, delta, band edges, noise figure, saturation margins, the model fit and the two-tone products |
| signoff/ | The sign-off configuration of the LNA and of each drawn leaf, the copy of the locked limits, and the pending list |
| crossings/ | The configuration of the once-off crossings run, kept out of signoff/ so that CI does not run it |
| tests/ | pytest cases, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet with its plots and plots.py, design review table, design failure notes, the crossings and mismatch record, layout pictures |
