#!/usr/bin/env python3
"""Plot DNL and end-point INL against code from a linearity bench run.

Usage: plot_linearity.py RUN_FOLDER OUT.png
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linearity  # noqa: E402

VREF = 1.0


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    folder, png = Path(argv[1]), argv[2]
    try:
        volts = linearity.load_sweep(folder / linearity.DATA_FILE)
        figures = linearity.linearity(volts, VREF)
        dnl, inl, _ = linearity.curves(volts)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_linearity.py: {error}")

    figure, (dnl_axis, inl_axis) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)

    dnl_axis.plot(np.arange(1, linearity.CODES), dnl, linewidth=0.7)
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_title(f"DNL {figures['dnl_min_lsb']:+.3f} to {figures['dnl_max_lsb']:+.3f} LSB, "
                       f"INL {figures['inl_min_lsb']:+.3f} to {figures['inl_max_lsb']:+.3f} LSB",
                       fontsize=9)
    dnl_axis.grid(True, alpha=0.3)

    inl_axis.plot(np.arange(linearity.CODES), inl, linewidth=0.9, color="tab:red")
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("code")
    inl_axis.set_xlim(0, linearity.CODES - 1)
    inl_axis.set_xticks(range(0, linearity.CODES, 128))
    inl_axis.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(png, dpi=100)


if __name__ == "__main__":
    main(sys.argv)
