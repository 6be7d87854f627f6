#!/usr/bin/env python3
"""Plot the model's output spectrum from a model bench run.

Usage: plot_spectrum.py RUN_FOLDER OUT.png
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wavetable import BenchDataError, read_table  # noqa: E402

SPECTRUM_FILE = "spectrum.txt"
COLUMNS = ("frequency_hz", "level_dbc")
SFDR_GOAL_DBC = 66
# levels are relative to the carrier, so one point must sit at 0 dBc
CARRIER_TOLERANCE_DB = 0.5
FLOOR_DBC = -160


def read_spectrum(path):
    table = read_table(path, COLUMNS, scale="frequency_hz")
    if table["frequency_hz"][0] < 0:
        raise BenchDataError(f"{path}: negative frequency")
    if not np.any(np.abs(table["level_dbc"]) <= CARRIER_TOLERANCE_DB):
        raise BenchDataError(f"{path}: no carrier at 0 dBc")
    return table


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    folder, png = Path(argv[1]), argv[2]
    try:
        table = read_spectrum(folder / SPECTRUM_FILE)
    except BenchDataError as error:
        raise SystemExit(f"plot_spectrum.py: {error}")
    frequency, level = table["frequency_hz"], table["level_dbc"]

    # dots, not a line, because a line through the empty bins of a periodic record fills the plot
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.plot(frequency / 1e3, level, ".", markersize=2.5)
    axis.axhline(-SFDR_GOAL_DBC, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"stretch goal, {SFDR_GOAL_DBC} dBc SFDR")
    axis.set_xlim(0, frequency[-1] / 1e3)
    axis.set_ylim(max(level.min(), FLOOR_DBC) - 5, 10)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBc)")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(png, dpi=100)


if __name__ == "__main__":
    main(sys.argv)
