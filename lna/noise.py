"""Noise figures of both gain ranges, with and without a bond wire, from ngspice .noise runs."""

import sys

from . import cli
from .readers import read_noise
from .rf import (BAND_HIGH_HZ, BAND_LOW_HZ, BOND_WIRES, CHANNEL_CENTRES_HZ, STEP_FREQUENCY_HZ,
                 noise_figure_db, value_at, worst)

CHANNELS = (2, 5, 9)


def band_noise_figure(path):
    freq, inoise = read_noise(path)
    return freq, noise_figure_db(inoise)


def measure(directory):
    freq, nf = band_noise_figure(directory / "noise.txt")
    nf_max, _ = worst(freq, nf, "max")
    nf_min, _ = worst(freq, nf, "min")
    lines = [
        cli.figure("nf_hg_max_db", nf_max),
        cli.figure("nf_hg_min_db", nf_min),
        cli.figure("nf_3g1_db", value_at(freq, nf, BAND_LOW_HZ)),
        cli.figure("nf_6g_db", value_at(freq, nf, STEP_FREQUENCY_HZ)),
        cli.figure("nf_8g_db", value_at(freq, nf, BAND_HIGH_HZ)),
    ]

    # Low-gain range, then both ranges behind each bond wire and pad
    runs = [("nf_lg_max_db", "noise_lg.txt")]
    for bond in BOND_WIRES:
        runs += [(f"nf_{label}_{bond}_max_db", f"noise_{label}_{bond}.txt") for label in ("hg", "lg")]
    for name, file_name in runs:
        freq, nf = band_noise_figure(directory / file_name)
        lines.append(cli.figure(name, worst(freq, nf, "max")[0]))

    # Both ranges at the UWB channel centres, between the 100 MHz points
    for label, file_name in (("hg", "noise.txt"), ("lg", "noise_lg.txt")):
        freq, nf = band_noise_figure(directory / file_name)
        for number in CHANNELS:
            lines.append(cli.figure(f"nf_{label}_ch{number}_db", value_at(freq, nf, CHANNEL_CENTRES_HZ[number])))
    return lines


def main(argv=None):
    return cli.main("lna.noise", __doc__, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
