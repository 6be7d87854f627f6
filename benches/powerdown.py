#!/usr/bin/env python3
"""Supply current in power-down, and the wake time after pd falls to within 0.5 LSB of code 0.

Usage: powerdown.py [DATA]   (default: $SIGNOFF_DIR/powerdown.txt)
"""
import sys

import numpy as np

from wavetable import BenchDataError, last_exit, load_bench_table, window_mean

BITS = 10
TOLERANCE_LSB = 0.5
CURRENT_WINDOW = 2e-6
# the current window ends this long before pd's falling edge
CURRENT_GUARD = 0.1e-6
FINAL_WINDOW = 2e-6
# code 0 gives 1.4 vref, and the output rests at 0 V in power-down; a wider miss means a
# wrong code, a stuck output or an output stage that is not held off
WAKE_OUTPUT_PER_VREF = 1.4
OUTPUT_MARGIN = 0.05
COLUMNS = ["time", "v(out)", "v(pd)", "v(vdd)", "v(vref_source)", "i(vvdd)", "i(vvref)"]


def falling_edge(time, pd, threshold):
    high = pd >= threshold
    if not high[0]:
        raise BenchDataError("pd is low at the start, so the bench never powers down")
    if high[-1]:
        raise BenchDataError("pd is still high at the end")
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    if falls.size != 1 or rises.size != 0:
        raise BenchDataError(f"pd falls {falls.size} times and rises {rises.size} times, "
                             "not one fall alone")
    index = falls[0]
    fraction = (pd[index] - threshold) / (pd[index] - pd[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def analyse(table):
    time = table["time"]
    out = table["v(out)"]
    vdd = np.median(table["v(vdd)"])
    vref = np.median(table["v(vref_source)"])
    if vdd <= 0 or vref <= 0:
        raise BenchDataError("supply or reference is not positive")
    wake = falling_edge(time, table["v(pd)"], 0.5 * vdd)

    # current and rest level in power-down
    stop = wake - CURRENT_GUARD
    start = stop - CURRENT_WINDOW
    if start < time[0]:
        raise BenchDataError("power-down is too short for the current window")
    vdd_ua = -1e6 * window_mean(time, table["i(vvdd)"], start, stop)
    vref_ua = -1e6 * window_mean(time, table["i(vvref)"], start, stop)
    resting = (time >= start) & (time <= stop)
    rest = window_mean(time, out, start, stop)
    if np.max(np.abs(out[resting])) > OUTPUT_MARGIN:
        raise BenchDataError(f"output reaches {1e3 * np.max(np.abs(out[resting])):.1f} mV "
                             "in power-down, not near 0 V")

    # final value and tolerance
    end = time[-1]
    if end - wake < 2 * FINAL_WINDOW:
        raise BenchDataError("window after pd falls is too short")
    final = np.median(out[time >= end - FINAL_WINDOW])
    expected = WAKE_OUTPUT_PER_VREF * vref
    if abs(final - expected) > OUTPUT_MARGIN:
        raise BenchDataError(f"output ends at {final:.4f} V, not near {expected:.3f} V of code 0")
    tolerance = TOLERANCE_LSB * vref / 2**BITS

    # last exit from the tolerance band after pd falls
    moment, settled = last_exit(time, out, final, tolerance, wake, end, FINAL_WINDOW)
    return {
        "current_ua": float(vdd_ua + vref_ua),
        "vdd_ua": float(vdd_ua),
        "vref_ua": float(vref_ua),
        "rest_mv": float(1e3 * rest),
        "wake_us": 1e6 * (moment - wake),
        "settled": settled,
        "final_v": float(final),
    }


def main(argv):
    try:
        result = analyse(load_bench_table(argv, "powerdown.txt", COLUMNS, __doc__))
    except BenchDataError as error:
        raise SystemExit(f"powerdown.py: {error}")
    if not result["settled"]:
        print("powerdown.py: output still moving at the end of the window; "
              "wake_us is a lower bound", file=sys.stderr)
    print(f"current_ua = {result['current_ua']:.4f}")
    print(f"vdd_current_ua = {result['vdd_ua']:.4f}")
    print(f"vref_current_ua = {result['vref_ua']:.4f}")
    print(f"rest_mv = {result['rest_mv']:.4f}")
    print(f"wake_us = {result['wake_us']:.3f}")
    print(f"final_v = {result['final_v']:.5f}")


if __name__ == "__main__":
    main(sys.argv)
