#!/usr/bin/env python3
"""Pull-up and pull-down resistance of the leg driver, as the slope at the leg's working point,
and the leakage that the driver pulling down draws from vref.

Usage: driver.py [DATA]   (default: $SIGNOFF_DIR/driver.txt)
"""
import sys

import numpy as np

from wavetable import BenchDataError, load_bench_table

SWEEP = "v-sweep"
COLUMNS = [SWEEP, "v(vref_up)", "v(out_up)", "i(vsense_up)", "v(out_down)", "i(vsense_down)",
           "i(vref_down_source)"]
LOW, WORKING, HIGH = 0, 1, 2


def analyse(table):
    points = table[SWEEP].size
    if points != 3:
        raise BenchDataError(f"{points} load points, expected 3")

    # the pull-up sources into its leg and the pull-down sinks from its own
    source = table["i(vsense_up)"]
    sink = -table["i(vsense_down)"]
    if not source[WORKING] > 0:
        raise BenchDataError(f"the pull-up leg carries {1e6 * source[WORKING]:.3f} uA, not a sourced current")
    if not sink[WORKING] > 0:
        raise BenchDataError(f"the pull-down leg carries {-1e6 * sink[WORKING]:.3f} uA, not a sunk current")

    # the reference source delivers the off driver's leakage, so its branch current is negative
    leakage = -table["i(vref_down_source)"][WORKING]
    if not leakage > 0:
        raise BenchDataError(f"the pulled-down driver draws {1e9 * leakage:.4g} nA from vref, not a leakage")

    # slope between the two load points either side of the working point
    drop_up = table["v(vref_up)"] - table["v(out_up)"]
    drop_down = table["v(out_down)"]
    with np.errstate(divide="ignore", invalid="ignore"):
        r_up = (drop_up[HIGH] - drop_up[LOW]) / (source[HIGH] - source[LOW])
        r_down = (drop_down[HIGH] - drop_down[LOW]) / (sink[HIGH] - sink[LOW])
    for name, value in (("pull-up", r_up), ("pull-down", r_down)):
        if not (np.isfinite(value) and value > 0):
            raise BenchDataError(f"the {name} slope is {value}, not a resistance")

    return {
        "i_up_ua": 1e6 * float(source[WORKING]),
        "i_down_ua": 1e6 * float(sink[WORKING]),
        "r_up_ohm": float(r_up),
        "r_down_ohm": float(r_down),
        "r_ratio": float(r_up / r_down),
        "i_leak_na": 1e9 * float(leakage),
    }


def main(argv):
    try:
        result = analyse(load_bench_table(argv, "driver.txt", COLUMNS, __doc__, scale=SWEEP))
    except BenchDataError as error:
        raise SystemExit(f"driver.py: {error}")
    print(f"i_up_ua = {result['i_up_ua']:.4f}")
    print(f"i_down_ua = {result['i_down_ua']:.4f}")
    print(f"r_up_ohm = {result['r_up_ohm']:.2f}")
    print(f"r_down_ohm = {result['r_down_ohm']:.2f}")
    print(f"r_ratio = {result['r_ratio']:.4f}")
    print(f"i_leak_na = {result['i_leak_na']:.4g}")


if __name__ == "__main__":
    main(sys.argv)
