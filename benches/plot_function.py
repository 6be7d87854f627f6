#!/usr/bin/env python3
"""Plot a function bench run: output against time with its samples, and the error per code.

Usage: plot_function.py RUN_FOLDER OUT.png
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import function  # noqa: E402
from wavetable import BenchDataError, read_table  # noqa: E402


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    folder, png = Path(argv[1]), argv[2]
    try:
        table = read_table(folder / "function.txt", function.COLUMNS)
        result = function.analyse(table)
    except BenchDataError as error:
        raise SystemExit(f"plot_function.py: {error}")

    figure, (wave, errors) = plt.subplots(2, 1, figsize=(9, 7))

    wave.plot(1e6 * table["time"], table["v(out)"], linewidth=0.8, label="out")
    wave.plot(1e6 * result["samples"], result["out"], "o", markersize=3, label="settled samples")
    wave.set_xlabel("time (us)")
    wave.set_ylabel("output (V)")
    wave.legend(loc="upper right")
    wave.grid(True, alpha=0.3)

    errors.axhspan(-function.TOLERANCE_LSB, function.TOLERANCE_LSB, color="green", alpha=0.1)
    errors.plot(result["codes"], result["error_lsb"], "o", markersize=3)
    errors.set_xlabel("code")
    errors.set_ylabel("error from end-point line (LSB)")
    errors.set_xlim(-20, function.FULL_SCALE + 20)
    errors.grid(True, alpha=0.3)
    errors.set_title(f"{result['codes_wrong']} of {result['updates']} updates outside "
                     f"{function.TOLERANCE_LSB} LSB, {result['power_mw']:.3f} mW", fontsize=10)

    figure.tight_layout()
    figure.savefig(png, dpi=120)


if __name__ == "__main__":
    main(sys.argv)
