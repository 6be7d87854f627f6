#!/usr/bin/env python3
"""Settled outputs of the function bench against the end-point line, and mean power.

Usage: function.py [DATA]   (default: $SIGNOFF_DIR/function.txt)
"""
import sys

import numpy as np

from wavetable import BenchDataError, load_bench_table, window_mean

BITS = 10
FULL_SCALE = 2**BITS - 1
TOLERANCE_LSB = 1.5
SAMPLE_LEAD = 10e-9
CODE_COLUMNS = [f"v(code{bit})" for bit in range(BITS)]
COLUMNS = (["time", "v(clk)", "v(rst_n)", "v(out)", "v(vdd)", "i(vvdd)",
            "v(vref_source)", "i(vvref)"] + CODE_COLUMNS)


def rising_edges(time, signal, threshold):
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def analyse(table):
    time = table["time"]
    threshold = 0.5 * np.median(table["v(vdd)"])

    # updates after the reset is released
    releases = rising_edges(time, table["v(rst_n)"], threshold)
    if releases.size == 0:
        raise BenchDataError("rst_n is never released")
    edges = rising_edges(time, table["v(clk)"], threshold)
    edges = edges[edges > releases[0]]
    if edges.size < 3:
        raise BenchDataError(f"only {edges.size} clock edges after reset")
    captures = edges[:-1]
    samples = edges[1:] - SAMPLE_LEAD

    # code taken by each edge, output settled just before the next one
    codes = np.zeros(captures.size, dtype=int)
    for bit, column in enumerate(CODE_COLUMNS):
        level = np.interp(captures - SAMPLE_LEAD, time, table[column])
        codes += (level > threshold).astype(int) << bit
    out = np.interp(samples, time, table["v(out)"])

    # end-point line
    for end in (0, FULL_SCALE):
        if not np.any(codes == end):
            raise BenchDataError(f"code {end} is not in the sequence")
    v_zero = out[codes == 0].mean()
    v_full = out[codes == FULL_SCALE].mean()
    if v_full >= v_zero:
        raise BenchDataError(f"output at code {FULL_SCALE} ({v_full:.4f} V) "
                             f"is not below code 0 ({v_zero:.4f} V)")
    lsb = (v_zero - v_full) / FULL_SCALE
    error = (out - (v_zero - codes * lsb)) / lsb

    # supply and reference power over whole update periods
    power = (table["v(vdd)"] * -table["i(vvdd)"]
             + table["v(vref_source)"] * -table["i(vvref)"])
    power_mw = 1e3 * window_mean(time, power, edges[0], edges[-1])

    return {
        "codes": codes,
        "samples": samples,
        "out": out,
        "error_lsb": error,
        "lsb_v": lsb,
        "updates": codes.size,
        "codes_wrong": int(np.sum(np.abs(error) > TOLERANCE_LSB)),
        "worst_error_lsb": float(np.max(np.abs(error))),
        "power_mw": float(power_mw),
    }


def main(argv):
    try:
        result = analyse(load_bench_table(argv, "function.txt", COLUMNS, __doc__))
    except BenchDataError as error:
        raise SystemExit(f"function.py: {error}")
    print(f"updates = {result['updates']}")
    print(f"codes_wrong = {result['codes_wrong']}")
    print(f"worst_error_lsb = {result['worst_error_lsb']:.3f}")
    print(f"power_mw = {result['power_mw']:.4f}")


if __name__ == "__main__":
    main(sys.argv)
