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

All figures are from transistor-level simulation of the schematics (no layout is drawn yet), produced by `signoff run signoff/lna.toml` on this revision. The run writes them to build/signoff/lna/spec/table.md. Corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with the passives at their matching extremes.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| S21 minimum, 3.1 to 8.0 GHz, high gain (dB) | at least 10 | 15.4 | 11.7 | 14.5 | 17.2 | met |
| S11 maximum over the band, high gain (dB) | at most -7 | -10.6 | -12.9 | -10.1 | -9.2 | met |
| S11 maximum over the band, low gain (dB) | at most -7 | -9.7 | -11.0 | -9.5 | -8.9 | met |
| Gain step at 6 GHz (dB) | 8 to 12 | 10.6 | 9.4 | 9.4 | 10.8 | met |
| Noise figure maximum, 3.1 to 8.0 GHz, high gain (dB) | at most 5.0 | 4.33 | 5.34 | 3.79 | 3.61 | missed at ss_hot, open |
| Rollett K minimum, 0.1 to 30 GHz, high / low gain | above 1 | 7.9 / 89 | 22 / 187 | 8.8 / 116 | 3.5 / 49 | met |
| \|delta\| maximum, 0.1 to 30 GHz, high / low gain | below 1 | 0.64 / 0.64 | 0.59 / 0.59 | 0.67 / 0.67 | 0.68 / 0.68 | met |
| Supply power, high gain (mW) | at most 17 at tt | 14.9 | 12.2 | 12.5 | 17.5 | met (tt only) |
| Transient gain at 6 GHz after PD release (dB) | at least 10 | 17.8 | 14.2 | 17.2 | 19.7 | met |
| IREF pin voltage (V) | at most 0.85 | 0.43 | 0.47 | 0.48 | 0.40 | met |
| IIP3 at 6 GHz, low gain (dBm) | at least -5 at tt | not built | | | | open, model |
| Model against transistors, S21 at 6 GHz (dB) | at most 1 | not built | | | | open, model |
| Noise figure at tt, stretch (dB) | at most 4.0 | 4.33 | | | | missed (stretch) |
| S11 at tt, stretch, high / low gain (dB) | at most -10 | -10.6 / -9.7 | | | | high gain met, low gain missed (stretch) |

Ten mismatch samples at tt give a high-gain S21 minimum of 14.96 to 15.80 dB and a gain step of 9.99 to 11.23 dB. Other figures of the same run:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 at 6 GHz, high / low gain (dB) | 17.9 / 7.3 | 14.2 / 4.8 | 17.2 / 7.8 | 19.7 / 8.9 |
| S21 maximum over the band, high gain (dB) | 21.6 | 17.5 | 21.4 | 23.6 |
| Band where high-gain S21 is 10 dB or more (GHz) | 2.38 to 10.02 | 2.68 to 9.49 | 2.42 to 9.90 | 2.26 to 10.26 |
| CG current, in Ls1 (mA) | 5.12 | 4.88 | 5.06 | 5.33 |
| CS current, in Ls2 (mA) | 3.67 | 3.29 | 3.24 | 4.01 |
| Follower and bias current, the rest (mA) | 3.62 | 3.13 | 3.23 | 3.92 |
| Supply current in power-down (uA) | 7.5 | 8.2 | 7.9 | 6.1 |

The supply power of 17.5 mW at ff_cold is at 1.32 V, and the limit applies at 1.2 V and tt. The low-gain IIP3 from a two-tone run at tt (tones at 5.9 and 6.1 GHz) on a flat scratch copy of the core with ideal replica bias is about -3.4 dBm. It is an estimate only, because the row is judged on the model.

## Use

The main job, the S-parameters of both gain ranges at the typical corner:

    make sp

The whole test, which netlists the schematics, runs the pytest cases, prints the open items and runs the sign-off:

    make check

`make check` needs the `signoff` command of this machine, which is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make check` prints before the run.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | about 0.13 V DC | 50 ohm antenna port, DC path to VSS through Ls1. The antenna must be AC-coupled, because a DC load beside Ls1 upsets the CG bias (the benches use 100 pF). |
| RFOUT | output | AC-coupled | 50 ohm output port |
| VDD | supply | 1.08 to 1.32 V | The only supply |
| VSS | ground | 0 V | Substrate and signal ground |
| IREF | input | one Vgs, about 0.43 V at tt | 100 uA reference current pushed into the pin |
| GAIN | input | CMOS, static | 1 selects the high-gain range, 0 the low-gain range; pulled to 1 by about 1 uA |
| PD | input | CMOS, static | 1 powers the IP down; pulled to 1 by about 1 uA |

After PD is released, the CG current reaches 95 % of its final value in 135 ns and the CS current in 270 ns (power bench at tt, from the coil currents). The benches therefore measure at least 330 ns after the release.

## Tools

The flow uses what this machine provides: ngspice 45, xschem, the IHP SG13G2 PDK under $PDK_ROOT and the `signoff` command. Python 3.11 with the packages pinned in requirements.txt (numpy, scikit-rf, matplotlib, pytest, and scipy and pandas for scikit-rf) reads the Touchstone and noise files. `.ci/run` installs the Python packages and calls `make check`.

## Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols. lna_bias and lna_gsw are generated by the scripts in xschem/gen/. |
| netlist/ | lna_core.spice (leaves, coupling and bypass capacitors, wire loads) and lna_top.spice (core and the five coils) |
| models/ | coils.lib, the lumped coil model (Q of 10 at 6 GHz and 27 C) |
| benches/ | sp, noise, power, function and open_pins benches, and block benches in benches/blocks/ |
| lna/ | Python measurement code: S21, S11, gain step, K, delta, band edges, noise figure |
| signoff/ | The sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest cases; test inputs in tests/cases/ |
| doc/ | Design review table and design failure notes |
