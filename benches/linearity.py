import math
import os
import sys

import numpy as np

CODES = 1024
MIDSCALE_CODE = 512
MIDSCALE_VOLTS = 0.9
DATA_FILE = "linearity.txt"


def load_sweep(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["code", "out"]:
        raise ValueError(f"{path}: expected a 'code out' header")
    rows = lines[1:]
    if any(len(row) != 2 for row in rows):
        raise ValueError(f"{path}: every row must hold a code and a voltage")
    table = np.array([[float(value) for value in row] for row in rows])
    if len(table) != CODES:
        raise ValueError(f"{path}: {len(table)} codes, expected {CODES}")
    if not np.array_equal(table[:, 0], np.arange(CODES)):
        raise ValueError(f"{path}: codes are not 0 to {CODES - 1} in order")
    return table[:, 1]


def curves(volts):
    """DNL of codes 1 to 1023 and end-point INL of every code, in end-point LSB, and that LSB."""
    volts = np.asarray(volts, dtype=float)
    if volts.shape != (CODES,):
        raise ValueError(f"expected {CODES} outputs, got {volts.shape}")
    if not np.all(np.isfinite(volts)):
        raise ValueError("an output is not a finite number")

    # the output falls with code, so the end-point lsb is taken from the top down
    span = volts[0] - volts[-1]
    if not span > 0:
        raise ValueError("the output does not fall from code 0 to the last code")
    lsb = span / (CODES - 1)

    dnl = (volts[:-1] - volts[1:]) / lsb - 1
    inl = (volts[0] - volts) / lsb - np.arange(CODES)
    return dnl, inl, lsb


def linearity(volts, vref):
    dnl, inl, lsb = curves(volts)
    volts = np.asarray(volts, dtype=float)
    span = volts[0] - volts[-1]
    ideal_span = vref * (CODES - 1) / CODES
    return {
        "dnl_min_lsb": dnl.min(),
        "dnl_max_lsb": dnl.max(),
        "dnl_abs_max_lsb": max(-dnl.min(), dnl.max()),
        "dnl_min_code": int(np.argmin(dnl)) + 1,
        "dnl_max_code": int(np.argmax(dnl)) + 1,
        "inl_min_lsb": inl.min(),
        "inl_max_lsb": inl.max(),
        "offset_mv": (volts[MIDSCALE_CODE] - MIDSCALE_VOLTS) * 1e3,
        "lsb_mv": lsb * 1e3,
        "gain_error_pct": (span / ideal_span - 1) * 100,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vref = os.environ.get("SIGNOFF_VREF")
    if not folder or not vref:
        print("SIGNOFF_DIR and SIGNOFF_VREF must be set", file=sys.stderr)
        return 1
    try:
        vref = float(vref)
        if not math.isfinite(vref) or vref <= 0:
            raise ValueError(f"bad vref {vref}")
        figures = linearity(load_sweep(os.path.join(folder, DATA_FILE)), vref)
    except (OSError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
