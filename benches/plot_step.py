#!/usr/bin/env python3
"""Plot the full-scale steps of a step bench run, and their settling into 0.5 LSB.

Usage: plot_step.py RUN_FOLDER OUT.png
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import step  # noqa: E402

ZOOM_LSB = 4
WINDOW = 1e-6


def steps(waves):
    time, drive = waves["time"], waves["v(drive)"]
    edges, low, high = step.input_edges(time, drive)
    found = []
    for number, edge in enumerate(edges):
        next_edge = edges[number + 1] if number + 1 < len(edges) else None
        end = step.window_end(time, drive, edge, next_edge, low, high)
        found.append((edge, end, step.measure_step(waves, edge, end)))
    if not any(result["rising"] for _, _, result in found) or all(result["rising"] for _, _, result in found):
        raise step.StepError("the waveform needs both a rising and a falling output step")
    return found


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    folder, png = Path(argv[1]), argv[2]
    try:
        waves = step.read_waves(folder / step.WAVE_FILE)
        found = steps(waves)
    except step.StepError as error:
        raise SystemExit(f"plot_step.py: {error}")
    time, out = waves["time"], waves["v(out)"]

    figure, (wave_axis, settle_axis) = plt.subplots(1, 2, figsize=(6.4, 4.0))

    wave_axis.plot(1e6 * time, out, linewidth=0.9)
    wave_axis.set_xlabel("time (us)")
    wave_axis.set_ylabel("out (V)")
    wave_axis.grid(True, alpha=0.3)

    band = step.BAND / step.LSB
    settle_axis.axhspan(-band, band, color="green", alpha=0.12)
    for edge, end, result in found:
        inside = (time >= edge) & (time <= min(time[end], edge + WINDOW))
        error = (out[inside] - out[end]) / step.LSB
        direction = "rising" if result["rising"] else "falling"
        line, = settle_axis.plot(1e9 * (time[inside] - edge), error, linewidth=0.9,
                                 label=f"{direction}, {result['settle_ns']:.0f} ns")
        settle_axis.axvline(result["settle_ns"], color=line.get_color(), linestyle="--", linewidth=0.7)
    settle_axis.set_ylim(-ZOOM_LSB, ZOOM_LSB)
    settle_axis.set_xlim(0, 1e9 * WINDOW)
    settle_axis.set_xlabel("time after the code edge (ns)")
    settle_axis.set_ylabel("error from final value (LSB)")
    settle_axis.legend(loc="upper right", fontsize=8)
    settle_axis.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(png, dpi=100)


if __name__ == "__main__":
    main(sys.argv)
