"""Noise figure of the high-gain range from an ngspice .noise run (noise.txt)."""

import sys

from . import cli
from .readers import read_noise
from .rf import BAND_HIGH_HZ, BAND_LOW_HZ, STEP_FREQUENCY_HZ, noise_figure_db, value_at, worst


def measure(directory):
    freq, inoise = read_noise(directory / "noise.txt")
    nf = noise_figure_db(inoise)

    nf_max, _ = worst(freq, nf, "max")
    nf_min, _ = worst(freq, nf, "min")
    return [
        cli.figure("nf_hg_max_db", nf_max),
        cli.figure("nf_hg_min_db", nf_min),
        cli.figure("nf_3g1_db", value_at(freq, nf, BAND_LOW_HZ)),
        cli.figure("nf_6g_db", value_at(freq, nf, STEP_FREQUENCY_HZ)),
        cli.figure("nf_8g_db", value_at(freq, nf, BAND_HIGH_HZ)),
    ]


def main(argv=None):
    return cli.main("lna.noise", __doc__, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
