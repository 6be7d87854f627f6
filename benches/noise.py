#!/usr/bin/env python3
"""Output noise density at midscale, its integral, and the poly resistors' share.

Usage: noise.py [FOLDER]   (default: $SIGNOFF_DIR)
"""
import math
import os
import sys

import numpy as np

from wavetable import BenchDataError, read_table

DENSITY_FILE = "noise.txt"
TOTAL_FILE = "noise_total.txt"
SOURCES_FILE = "noise_sources.txt"
SPOT_FREQUENCIES = (1e3, 10e3, 100e3)
BAND = (10.0, 500e3)
SOURCES_FREQUENCY = 10e3
TOTAL_TOLERANCE = 0.01
SUM_TOLERANCE = 0.01


def read_density(path):
    table = read_table(path, ("frequency", "onoise_spectrum"), scale="frequency")
    frequency, density = table["frequency"], table["onoise_spectrum"]
    if not np.all(frequency > 0) or not np.all(density > 0):
        raise BenchDataError(f"{path}: frequencies and densities must be positive")
    return frequency, density


def density_at(frequency, density, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise BenchDataError(f"{point:g} Hz lies outside the analysis, "
                             f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(density))))


def integrated(frequency, density, low, high):
    """rms over low to high, with the power density a power law between points."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise BenchDataError(f"band {low:g} to {high:g} Hz lies outside the analysis, "
                             f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([density_at(frequency, density, point) for point in grid]) ** 2

    total = 0.0
    for f0, f1, p0, p1 in zip(grid[:-1], grid[1:], power[:-1], power[1:]):
        ratio = f1 / f0
        slope = math.log(p1 / p0) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * math.log(ratio)
        else:
            total += p0 * f0 * (ratio ** (slope + 1) - 1) / (slope + 1)
    return math.sqrt(total)


def read_total(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            values = handle.readline().split()
    except OSError as error:
        raise BenchDataError(f"{path}: {error}") from error
    if not header or header[0] != "onoise_total" or len(values) != len(header):
        raise BenchDataError(f"{path}: expected onoise_total and its value")
    try:
        total = float(values[0])
    except ValueError as error:
        raise BenchDataError(f"{path}: {error}") from error
    if not (math.isfinite(total) and total > 0):
        raise BenchDataError(f"{path}: total noise {total} is not a positive number")
    return total


def read_sources(path):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchDataError(f"{path}: {error}") from error
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise BenchDataError(f"{path}: expected one row of values under the names")
    try:
        values = [float(value) for value in rows[1]]
    except ValueError as error:
        raise BenchDataError(f"{path}: {error}") from error
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise BenchDataError(f"{path}: a density that is not a number or is negative")
    sources = dict(zip(rows[0], values))
    for name in ("frequency", "onoise_spectrum"):
        if name not in sources:
            raise BenchDataError(f"{path}: no column {name}")
    return sources


def device_totals(sources):
    """Each device's total, leaving out its generators, which ngspice names after it."""
    names = set(sources)
    totals = {}
    for name in names:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        generator = any(separator in name and name.rsplit(separator, 1)[0] in names
                        for separator in "._")
        if not generator:
            totals[name] = sources[name]
    return totals


def is_poly(name):
    # a res_high_po unit is a head and a body, each a resistor of its own
    return name.startswith("onoise_r.") and name.rsplit(".", 1)[-1] in ("rbody", "rhead")


def contributions(sources):
    totals = device_totals(sources)
    output = sources["onoise_spectrum"]
    power = sum(value ** 2 for value in totals.values())
    if not output > 0 or abs(power / output ** 2 - 1) > SUM_TOLERANCE:
        raise BenchDataError(f"the devices sum to {math.sqrt(power):.4g} V/sqrt(Hz), "
                             f"the output reads {output:.4g}")

    # units are summed from head and body
    units = {}
    for name, value in totals.items():
        if is_poly(name):
            unit = name.rsplit(".", 1)[0]
            units[unit] = units.get(unit, 0.0) + value ** 2
    if not units:
        raise BenchDataError("no poly resistor among the noise sources")
    poly = sum(units.values())
    mosfet = sum(value ** 2 for name, value in totals.items() if name.startswith("onoise.m."))
    return {
        "frequency": sources["frequency"],
        "poly_nv": 1e9 * math.sqrt(poly),
        "mosfet_nv": 1e9 * math.sqrt(mosfet),
        "poly_share_pct": 100 * poly / output ** 2,
        "poly_unit_max_nv": 1e9 * math.sqrt(max(units.values())),
        "poly_units": len(units),
    }


def analyse(folder):
    frequency, density = read_density(os.path.join(folder, DENSITY_FILE))

    # ngspice integrates the same table, so a unit or reading slip shows here
    whole = integrated(frequency, density, frequency[0], frequency[-1])
    total = read_total(os.path.join(folder, TOTAL_FILE))
    if abs(whole / total - 1) > TOTAL_TOLERANCE:
        raise BenchDataError(f"the density integrates to {whole:.4g} V rms over the analysis, "
                             f"ngspice gives {total:.4g}")

    figures = {}
    for point in SPOT_FREQUENCIES:
        figures[f"density_{point / 1e3:g}khz_nv"] = 1e9 * density_at(frequency, density, point)
    figures["noise_10hz_500khz_uv"] = 1e6 * integrated(frequency, density, *BAND)

    shares = contributions(read_sources(os.path.join(folder, SOURCES_FILE)))
    if abs(shares["frequency"] / SOURCES_FREQUENCY - 1) > 1e-6:
        raise BenchDataError(f"the sources are at {shares['frequency']:g} Hz, "
                             f"expected {SOURCES_FREQUENCY:g}")
    figures["poly_density_10khz_nv"] = shares["poly_nv"]
    figures["mosfet_density_10khz_nv"] = shares["mosfet_nv"]
    figures["poly_share_pct"] = shares["poly_share_pct"]
    figures["poly_unit_max_nv"] = shares["poly_unit_max_nv"]
    figures["poly_units"] = shares["poly_units"]
    return figures


def main(argv):
    if len(argv) > 2:
        raise SystemExit(__doc__)
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise.py: no folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = analyse(folder)
    except BenchDataError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
