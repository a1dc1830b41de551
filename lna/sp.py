"""S-parameter figures of both gain ranges, with and without a bond wire."""

import sys

import numpy as np

from . import cli
from .readers import read_s2p
from .rf import (BAND_HIGH_HZ, BAND_LOW_HZ, BOARD_CAPACITANCE, BOND_WIRES, CHANNEL_CENTRES_HZ,
                 GAIN_THRESHOLD_DB, STABILITY_HIGH_HZ, STABILITY_LOW_HZ, STABILITY_TOP_HZ,
                 STEP_FREQUENCY_HZ, band_edges, behind_bond_wire, channel_edges, db20, delta,
                 group_delay, mu_factor, ripple, rollett_k, same_grid, value_at, window, worst)

RANGES = ("hg", "lg")
STEP_CHANNELS = (2, 5, 9)
PICOSECOND = 1e-12


def channel_figures(fine):
    """Gain step, group delay and their spread on the UWB channels, from the fine sweeps."""
    freq, _ = fine["hg"]
    same_grid(freq, fine["lg"][0])
    s21 = {label: fine[label][1][:, 1, 0] for label in RANGES}
    gain = {label: db20(s21[label]) for label in RANGES}
    delay = {label: group_delay(freq, s21[label]) / PICOSECOND for label in RANGES}
    step = gain["hg"] - gain["lg"]

    lines = []
    for number in STEP_CHANNELS:
        centre = CHANNEL_CENTRES_HZ[number]
        low, high = channel_edges(number)

        # Gain step
        for label in RANGES:
            lines.append(cli.figure(f"s21_{label}_ch{number}_db", value_at(freq, gain[label], centre)))
        lines += [cli.figure(f"step_ch{number}_db", value_at(freq, step, centre)),
                  cli.figure(f"step_ch{number}_spread_db", ripple(freq, step, low, high))]

        # Group delay and its move with the range
        centre_delay = {}
        for label in RANGES:
            centre_delay[label] = value_at(freq, delay[label], centre)
            lines += [cli.figure(f"gd_{label}_ch{number}_ps", centre_delay[label]),
                      cli.figure(f"gd_{label}_ch{number}_var_ps", ripple(freq, delay[label], low, high))]
        lines.append(cli.figure(f"gd_step_ch{number}_ps", centre_delay["lg"] - centre_delay["hg"]))

        # Match and isolation, worst within the channel
        for label in RANGES:
            s = fine[label][1]
            for name, row, column in (("s11", 0, 0), ("s22", 1, 1), ("s12", 0, 1)):
                worst_db = worst(freq, db20(s[:, row, column]), "max", low, high)[0]
                lines.append(cli.figure(f"{name}_{label}_ch{number}_max_db", worst_db))

    # Band figures of both ranges
    for label in RANGES:
        s = fine[label][1]
        lines += [cli.figure(f"gd_{label}_band_min_ps", worst(freq, delay[label], "min")[0]),
                  cli.figure(f"gd_{label}_band_max_ps", worst(freq, delay[label], "max")[0]),
                  cli.figure(f"s22_{label}_max_db", worst(freq, db20(s[:, 1, 1]), "max")[0]),
                  cli.figure(f"s12_{label}_max_db", worst(freq, db20(s[:, 0, 1]), "max")[0])]
    return lines


def measure(directory):
    freq_high, s_high = read_s2p(directory / "hg.s2p")
    freq_low, s_low = read_s2p(directory / "lg.s2p")

    s21_high = db20(s_high[:, 1, 0])
    s21_low = db20(s_low[:, 1, 0])
    s11_high = db20(s_high[:, 0, 0])
    s11_low = db20(s_low[:, 0, 0])

    # Band figures
    s21_high_min, _ = worst(freq_high, s21_high, "min")
    s21_high_max, _ = worst(freq_high, s21_high, "max")
    s11_high_max, _ = worst(freq_high, s11_high, "max")
    s11_low_max, _ = worst(freq_low, s11_low, "max")

    # Gain step, judged at 6 GHz and printed at the band edges too
    s21_high_step = value_at(freq_high, s21_high, STEP_FREQUENCY_HZ)
    s21_low_step = value_at(freq_low, s21_low, STEP_FREQUENCY_HZ)
    edge_figures = []
    for label, frequency in (("3g1", BAND_LOW_HZ), ("8g", BAND_HIGH_HZ)):
        low = value_at(freq_low, s21_low, frequency)
        high = value_at(freq_high, s21_high, frequency)
        edge_figures += [cli.figure(f"s21_lg_{label}_db", low),
                         cli.figure(f"step_{label}_db", high - low)]

    # Stability in the specification's window and above it
    stability = []
    for label, freq, s in (("hg", freq_high, s_high), ("lg", freq_low, s_low)):
        for suffix, low, high in (("", STABILITY_LOW_HZ, STABILITY_HIGH_HZ),
                                  ("_hf", STABILITY_HIGH_HZ, STABILITY_TOP_HZ)):
            _, part = window(freq, s, low, high)
            stability += [cli.figure(f"k_{label}{suffix}_min", float(np.min(rollett_k(part)))),
                          cli.figure(f"delta_{label}{suffix}_max", float(np.max(np.abs(delta(part)))))]
            if suffix:
                stability.append(cli.figure(f"mu_{label}{suffix}_min", float(np.min(mu_factor(part)))))

        # Whole sweep, where an undamped gate loop shows as mu under 1
        whole_freq, whole = window(freq, s, STABILITY_LOW_HZ, STABILITY_TOP_HZ)
        mu = mu_factor(whole)
        lowest = int(np.argmin(mu))
        stability += [cli.figure(f"mu_{label}_min", float(mu[lowest])),
                      cli.figure(f"mu_{label}_min_ghz", whole_freq[lowest] / 1e9),
                      cli.figure(f"s11_{label}_peak", float(np.max(np.abs(whole[:, 0, 0]))))]

    edges = band_edges(freq_high, s21_high, GAIN_THRESHOLD_DB, low=BAND_LOW_HZ, high=BAND_HIGH_HZ)

    lines = [
        cli.figure("s21_hg_min_db", s21_high_min),
        cli.figure("s21_hg_max_db", s21_high_max),
        cli.figure("s21_hg_6g_db", s21_high_step),
        cli.figure("s21_lg_6g_db", s21_low_step),
        cli.figure("step_6g_db", s21_high_step - s21_low_step),
        *edge_figures,
        cli.figure("s11_hg_max_db", s11_high_max),
        cli.figure("s11_lg_max_db", s11_low_max),
        *stability,
    ]

    fine = {label: read_s2p(directory / f"{label}_fine.s2p") for label in ("hg", "lg")}

    # High-gain ripple over the band and each channel
    freq_fine, s_fine = fine["hg"]
    s21_fine = db20(s_fine[:, 1, 0])
    lines.append(cli.figure("ripple_hg_band_db", ripple(freq_fine, s21_fine)))
    for number in CHANNEL_CENTRES_HZ:
        low, high = channel_edges(number)
        lines.append(cli.figure(f"ripple_hg_ch{number}_db", ripple(freq_fine, s21_fine, low, high)))

    lines += channel_figures(fine)

    # The bond wire and pad are lossless and linear, so the match behind them is
    # cascaded here from the fine sweeps. Simulating them costs an operating point
    # and a sweep for every case in every run.
    for bond, inductance in BOND_WIRES.items():
        for label in ("hg", "lg"):
            freq_fine, s_fine = fine[label]
            s11 = db20(behind_bond_wire(freq_fine, s_fine[:, 0, 0], inductance))
            lines.append(cli.figure(f"s11_{label}_{bond}_max_db", worst(freq_fine, s11, "max")[0]))

    # 1 nH with the board's shunt capacitor in front
    for label in ("hg", "lg"):
        freq_fine, s_fine = fine[label]
        s11 = db20(behind_bond_wire(freq_fine, s_fine[:, 0, 0], BOND_WIRES["bond1"], board=BOARD_CAPACITANCE))
        lines.append(cli.figure(f"s11_{label}_bond1_board_max_db", worst(freq_fine, s11, "max")[0]))

    if edges is None:
        lines.append(f"note: high-gain S21 never reaches {GAIN_THRESHOLD_DB:g} dB in "
                     f"{BAND_LOW_HZ / 1e9:g} to {BAND_HIGH_HZ / 1e9:g} GHz, no band edges")
    else:
        lines.append(cli.figure("band_low_ghz", edges[0] / 1e9))
        lines.append(cli.figure("band_high_ghz", edges[1] / 1e9))
    return lines


def main(argv=None):
    return cli.main("lna.sp", __doc__, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
