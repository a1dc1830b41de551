"""Group delay of both gain ranges at the UWB channel centres over the corners, from the fine sweeps in build/views."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .readers import read_s2p
from .rf import CHANNEL_CENTRES_HZ, MeasurementError, group_delay, value_at
from .sp import PICOSECOND, RANGES, STEP_CHANNELS

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
REPORT = "group_delay.txt"


def fine_sweep(directory, label, corner):
    return Path(directory) / f"lna_{label}_fine_{corner}.s2p"


def centre_delays(directory, corners):
    """Group delay in ps at each channel centre, keyed by range, channel and corner."""
    delays = {}
    for corner in corners:
        for label in RANGES:
            freq, s = read_s2p(fine_sweep(directory, label, corner))
            delay = group_delay(freq, s[:, 1, 0]) / PICOSECOND
            for number in STEP_CHANNELS:
                delays[label, number, corner] = value_at(freq, delay, CHANNEL_CENTRES_HZ[number])
    return delays


def report(delays, corners):
    rows = []
    for label in RANGES:
        for number in STEP_CHANNELS:
            rows.append((label, number, [delays[label, number, corner] for corner in corners]))
    for number in STEP_CHANNELS:
        rows.append(("step", number, [delays["lg", number, corner] - delays["hg", number, corner]
                                      for corner in corners]))

    header = ["range", "channel", "centre_ghz", *corners, "spread"]
    table = [header]
    for label, number, values in rows:
        table.append([label, str(number), f"{CHANNEL_CENTRES_HZ[number] / 1e9:.4f}",
                      *(f"{value:.2f}" for value in values), f"{np.ptp(values):.2f}"])
    widths = [max(len(row[column]) for row in table) for column in range(len(header))]

    lines = [
        "Group delay of S21 in ps at the UWB channel centres, from the fine sweeps",
        "The step rows are the low-gain less the high-gain delay, and the spread is",
        "the largest less the smallest value over the corners.",
        "",
    ]
    for row in table:
        cells = [row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]
        lines.append("  ".join(cells))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.views", description=__doc__)
    parser.add_argument("directory", help="folder with lna_RANGE_fine_CORNER.s2p, where the report is written")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners to read")
    arguments = parser.parse_args(argv)
    directory = Path(arguments.directory)
    output = directory / REPORT

    # Remove the last report first, so a failed run leaves none to be mistaken for this one
    try:
        output.unlink(missing_ok=True)
        lines = report(centre_delays(directory, arguments.corners), arguments.corners)
        output.write_text("\n".join(lines) + "\n")
    except MeasurementError as error:
        message = " ".join(str(error).split())
        print(f"lna.views: error: {message}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"lna.views: error: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
