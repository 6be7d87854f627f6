#!/usr/bin/env python3
"""Plot the loop gain of a loop bench run, magnitude and phase against frequency.

Usage: plot_loop.py RUN_FOLDER OUT.png
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wavetable import BenchDataError, read_table  # noqa: E402

GAIN_FILE = "loop_gain.txt"
COLUMNS = ("frequency", "tdb", "tdeg")


def crossover(table):
    # first fall through 0 db, interpolated on log frequency as the bench's measure does
    frequency, gain, phase = table["frequency"], table["tdb"], table["tdeg"]
    falls = np.nonzero((gain[:-1] > 0) & (gain[1:] <= 0))[0]
    if falls.size == 0:
        raise BenchDataError("the loop gain never falls through 0 dB")
    index = falls[0]
    share = gain[index] / (gain[index] - gain[index + 1])
    unity = np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return unity, margin


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    folder, png = Path(argv[1]), argv[2]
    try:
        table = read_table(folder / GAIN_FILE, COLUMNS, scale="frequency")
        unity, margin = crossover(table)
    except BenchDataError as error:
        raise SystemExit(f"plot_loop.py: {error}")
    frequency = table["frequency"]

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)

    gain_axis.semilogx(frequency, table["tdb"], linewidth=1.0)
    gain_axis.axhline(0, color="black", linewidth=0.6)
    gain_axis.axvline(unity, color="grey", linestyle="--", linewidth=0.7)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_title(f"crossover {unity / 1e6:.2f} MHz, phase margin {margin:.1f} deg", fontsize=9)
    gain_axis.grid(True, which="both", alpha=0.3)

    phase_axis.semilogx(frequency, table["tdeg"], linewidth=1.0, color="tab:red")
    phase_axis.axhline(-180, color="black", linewidth=0.6)
    phase_axis.axvline(unity, color="grey", linestyle="--", linewidth=0.7)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(frequency[0], frequency[-1])
    phase_axis.grid(True, which="both", alpha=0.3)

    figure.tight_layout()
    figure.savefig(png, dpi=100)


if __name__ == "__main__":
    main(sys.argv)
