#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import model_bench  # noqa: E402
from wavetable import BenchDataError, read_table  # noqa: E402

CYCLES = 51
UPDATES = 512
POINTS_PER_UPDATE = 16
UPDATE_RATE = 1e6
SPUR_BAND_HZ = 500e3
ORDERS = (2, 3, 4, 5)
DECK = "benches/sine.sp"
COLUMNS = ("time", "v(update)", "v(vdd)", "v(out)", "v(xcore.s)", "v(xcore.vcm)")

# the lead-in repeats the last 4 codes of the period. At tt every lead-in update after the first
# matched the same codes in the record within 0.1 uv, because nothing in the core settles slower
# than the loop, so 4 leave room for the slow corners.
LEAD_IN = 4

# the model's samples are at its own clock edges, which the marker's edges match to within a picosecond
SAMPLE_SLIP_NS = 0.1
STEP_SLIP_S = 1e-12


def drive_codes(cycles, updates, lead_in):
    codes = measure.sine_codes(cycles, updates)
    return np.concatenate((codes[updates - lead_in:], codes))


# points of every update, the last one sample_lead before the next update starts
def sample_instants(edges, points):
    start = edges[:-1, np.newaxis]
    period = np.diff(edges)[:, np.newaxis]
    share = np.arange(1, points + 1) / points
    return (start + period * share - measure.SAMPLE_LEAD).ravel()


# a flat source with a corner at every sample instant puts a step on each, so out is never
# interpolated. Interpolation between 5 ns steps left about 20 uv of noise on the samples.
def line_include(codes, points):
    instants = [(instant, 0) for instant in sample_instants(measure.marker_edges(len(codes)), points)]
    return (measure.line_sources(codes) + measure.pwl_source("vsample", "sample", instants) + "\n"
            + measure.stop_parameter(len(codes)))


def transistor_record(table, updates, lead_in, points):
    time = table["time"]
    edges, _ = measure.update_edges(table, lead_in + updates, f"updates ({lead_in} of lead-in)")
    period = np.diff(edges)
    if np.any(np.abs(period - measure.UPDATE_PERIOD_S) > 1e-3 * measure.UPDATE_PERIOD_S):
        raise BenchDataError("the update marker's edges are not a microsecond apart")
    instants = sample_instants(edges, points)
    nearest = np.clip(np.searchsorted(time, instants), 1, time.size - 1)
    apart = np.minimum(np.abs(time[nearest] - instants), np.abs(time[nearest - 1] - instants))
    if np.any(apart > STEP_SLIP_S):
        raise BenchDataError(f"sample {int(np.argmax(apart))} is {1e9 * apart.max():.3f} ns from the "
                             "nearest step")
    out = measure.finite(np.interp(instants, time, table["v(out)"]), "a sample of out")

    # summing node's swing about vcm over the record alone
    record = (time >= edges[lead_in]) & (time <= edges[-1])
    swing = np.abs(table["v(xcore.s)"][record] - table["v(xcore.vcm)"][record])
    return {"instants": instants, "out": out, "swing_v": float(swing.max())}


# the lead-in's last update carries the record's last code after the same history
def lead_in_residual(out, updates, lead_in, points):
    if lead_in < 1:
        raise BenchDataError("no lead-in")
    last_lead = out[(lead_in - 1) * points:lead_in * points]
    last_record = out[(lead_in + updates - 1) * points:]
    return float(np.max(np.abs(last_record - last_lead)))


def record_spectrum(out, cycles, updates, lead_in, points):
    if out.size != (lead_in + updates) * points:
        raise BenchDataError(f"{out.size} samples, {(lead_in + updates) * points} expected")
    return measure.harmonics(out[lead_in * points:], cycles, UPDATE_RATE * points, SPUR_BAND_HZ, ORDERS)


# how much later the transistors' carrier crosses than the model's
def carrier_lag_ns(transistor, model, cycles, sample_rate):
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    if transistor.shape != model.shape:
        raise BenchDataError(f"{transistor.size} transistor samples and {model.size} model samples")
    phase = [np.angle(np.fft.rfft(record)[cycles]) for record in (transistor, model)]
    turn = (phase[1] - phase[0] + np.pi) % (2 * np.pi) - np.pi
    return 1e9 * turn / (2 * np.pi * cycles * sample_rate / transistor.size)


def figures(prefix, result):
    values = {f"{prefix}sfdr_dbc": result["sfdr_dbc"], f"{prefix}spur_khz": 1e-3 * result["spur_hz"]}
    for order in ORDERS:
        values[f"{prefix}h{order}_dbc"] = result["harmonics_dbc"][order]
    return values


# the codes' own spectrum, one point an update, whose quantization sets a floor under both records
def code_spectrum(cycles, updates):
    codes = measure.sine_codes(cycles, updates).astype(float)
    return measure.harmonics(codes, cycles, UPDATE_RATE, SPUR_BAND_HZ, ORDERS)


def write_outputs(bench, spectra, record, model_out):
    sides = ("transistor", "model", "codes")
    columns = {side: figures("", spectra[side]) for side in sides}
    with open(bench.path("sine_table.txt"), "w") as handle:
        handle.write(f"# generated by benches/sine_bench.py at corner {bench.corner}, {CYCLES} cycles in "
                     f"{UPDATES} updates, levels in dbc of the carrier, difference model minus "
                     "transistor\n")
        handle.write(f"{'figure':<10}" + "".join(f" {side:>11}" for side in sides) + f" {'difference':>11}\n")
        for name, transistor_value in columns["transistor"].items():
            model_value = columns["model"][name]
            handle.write(f"{name:<10}" + "".join(f" {columns[side][name]:11.2f}" for side in sides)
                         + f" {model_value - transistor_value:+11.2f}\n")
    frequency = spectra["transistor"]["frequency"]
    for side in sides:
        if not np.allclose(spectra[side]["frequency"], frequency):
            raise BenchDataError(f"the {side} spectrum has bins of its own")
    np.savetxt(bench.path("sine_spectrum.txt"),
               np.column_stack([frequency] + [spectra[side]["level"] for side in sides]),
               fmt="%.6f", header="frequency_hz transistor_dbc model_dbc codes_dbc", comments="")
    np.savetxt(bench.path("sine_record.txt"),
               np.column_stack((1e9 * record["instants"], record["out"], model_out)),
               fmt="%.9f", header="time_ns transistor_v model_v", comments="")


def main():
    bench = model_bench.Bench()

    # model parameters from the blocks, as the model bench takes them
    parameters = model_bench.block_parameters(bench)
    measure.write_parameters(bench.path("model_params.txt"), parameters)

    # transistors
    codes = drive_codes(CYCLES, UPDATES, LEAD_IN)
    bench.path("sine_lines.inc").write_text(line_include(codes, POINTS_PER_UPDATE))
    table = read_table(bench.spice(DECK, "sine.txt"), COLUMNS)
    record = transistor_record(table, UPDATES, LEAD_IN, POINTS_PER_UPDATE)

    # model on the same codes and instants
    binary = bench.compile_model()
    trace = bench.run_model(binary, codes, "sine", POINTS_PER_UPDATE)
    slip = np.max(np.abs(trace["time_ns"] - 1e9 * record["instants"]))
    if slip > SAMPLE_SLIP_NS:
        raise BenchDataError(f"model and transistors are sampled up to {slip:.3f} ns apart")

    transistor = record_spectrum(record["out"], CYCLES, UPDATES, LEAD_IN, POINTS_PER_UPDATE)
    model = record_spectrum(trace["out"], CYCLES, UPDATES, LEAD_IN, POINTS_PER_UPDATE)
    values = figures("", transistor)
    values["s_swing_mv"] = 1e3 * record["swing_v"]
    values["lead_in_residual_uv"] = 1e6 * lead_in_residual(record["out"], UPDATES, LEAD_IN, POINTS_PER_UPDATE)
    values.update(figures("model_", model))
    skip = LEAD_IN * POINTS_PER_UPDATE
    values["transistor_lag_ns"] = carrier_lag_ns(record["out"][skip:], trace["out"][skip:], CYCLES,
                                                 UPDATE_RATE * POINTS_PER_UPDATE)
    for name in ("sfdr", "h2", "h3"):
        values[f"{name}_difference_db"] = values[f"model_{name}_dbc"] - values[f"{name}_dbc"]
    for name, value in values.items():
        model_bench.figure(name, value, 5)

    spectra = {"transistor": transistor, "model": model, "codes": code_spectrum(CYCLES, UPDATES)}
    write_outputs(bench, spectra, record, trace["out"])
    bench.note("done")


if __name__ == "__main__":
    try:
        main()
    except BenchDataError as error:
        raise SystemExit(f"sine_bench.py: {error}")
