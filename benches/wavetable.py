import os

import numpy as np


class BenchDataError(Exception):
    pass


def read_table(path, columns, scale="time"):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchDataError(f"{path}: {error}") from error
    missing = [name for name in columns if name not in header]
    if missing:
        raise BenchDataError(f"{path}: no column {', '.join(missing)}")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise BenchDataError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path}: values that are not numbers")
    table = {name: data[:, header.index(name)] for name in columns}
    if np.any(np.diff(table[scale]) <= 0):
        raise BenchDataError(f"{path}: {scale} does not increase")
    return table


def load_bench_table(argv, data_file, columns, usage, scale="time"):
    """The bench's table from the file named in argv, else from $SIGNOFF_DIR/data_file.

    Raises BenchDataError when the file is missing or garbled.
    """
    if len(argv) > 2:
        raise SystemExit(usage)
    if len(argv) == 2:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], data_file)
    else:
        raise BenchDataError("no data file and no SIGNOFF_DIR")
    return read_table(path, columns, scale)
