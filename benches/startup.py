#!/usr/bin/env python3
"""Settling of the output after a supply ramp, to within 0.5 LSB of its final value.

Usage: startup.py [DATA]   (default: $SIGNOFF_DIR/startup.txt)
"""
import sys

import numpy as np

from wavetable import BenchDataError, last_exit, load_bench_table

BITS = 10
TOLERANCE_LSB = 0.5
FINAL_WINDOW = 2e-6
RESET_CODE = 512
# output at the reset code is 1.4 vref - 0.5 vref; a wider miss means a wrong code or a stuck output
RESET_OUTPUT_PER_VREF = 0.9
RESET_OUTPUT_MARGIN = 0.05
COLUMNS = ["time", "v(out)", "v(vdd)", "v(vref_source)"]


def ramp_end(time, supply):
    final = supply[-1]
    if final <= 0:
        raise BenchDataError("supply never rises")
    return time[np.nonzero(supply >= 0.999 * final)[0][0]]


def analyse(table):
    time = table["time"]
    out = table["v(out)"]
    start = max(ramp_end(time, table["v(vdd)"]), ramp_end(time, table["v(vref_source)"]))
    stop = time[-1]
    if stop - start < 2 * FINAL_WINDOW:
        raise BenchDataError("window after the ramp is too short")

    # final value and tolerance
    final = np.median(out[time >= stop - FINAL_WINDOW])
    vref = table["v(vref_source)"][-1]
    expected = RESET_OUTPUT_PER_VREF * vref
    if abs(final - expected) > RESET_OUTPUT_MARGIN:
        raise BenchDataError(f"output ends at {final:.4f} V, not near {expected:.3f} V "
                             f"of code {RESET_CODE}")
    tolerance = TOLERANCE_LSB * vref / 2**BITS

    # last exit from the tolerance band after the ramp
    moment, settled = last_exit(time, out, final, tolerance, start, stop, FINAL_WINDOW)
    return {
        "settle_us": 1e6 * (moment - start),
        "settled": settled,
        "final_v": float(final),
        "ramp_end_us": 1e6 * start,
    }


def main(argv):
    try:
        result = analyse(load_bench_table(argv, "startup.txt", COLUMNS, __doc__))
    except BenchDataError as error:
        raise SystemExit(f"startup.py: {error}")
    if not result["settled"]:
        print("startup.py: output still moving at the end of the window; "
              "settle_us is a lower bound", file=sys.stderr)
    print(f"settle_us = {result['settle_us']:.3f}")
    print(f"final_v = {result['final_v']:.5f}")


if __name__ == "__main__":
    main(sys.argv)
