import os
import re
import subprocess

import numpy as np

# as in signoff's own deck runs, and the kit's devices with nf > 1 need hsa
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
LOG_FAILURE = re.compile(r"error|abort|timestep too small|singular matrix|no such vector", re.IGNORECASE)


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


def window_mean(time, signal, start, stop):
    """The mean of signal from start to stop, trapezoidal over the samples and the two ends."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)


def last_exit(time, value, final, tolerance, start, stop, final_window):
    """The instant value last leaves final +- tolerance after start, and whether it settled.

    A last exit inside the final window, or at the last point, leaves it unsettled at stop.
    """
    error = np.abs(value - final)
    outside = np.nonzero((error > tolerance) & (time >= start))[0]
    if outside.size == 0:
        return start, True
    last = outside[-1]
    if last == time.size - 1 or time[last] >= stop - final_window:
        return stop, False
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]), True


def run_ngspice(deck, output):
    """Runs ngspice on deck in its folder and returns the path of the output it must write.

    Raises BenchDataError when ngspice fails, its log reports an error, or output is missing.
    """
    folder = deck.parent
    result = folder / output
    result.unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines()
                if LOG_FAILURE.search(line)]
    if code != 0 or failures:
        raise BenchDataError(f"ngspice {deck.name} exited with {code}: "
                             f"{'; '.join(failures[:3]) or 'see ' + log.name}")
    if not result.is_file():
        raise BenchDataError(f"ngspice {deck.name} wrote no {output}")
    return result
