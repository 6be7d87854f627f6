import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
from wavetable import BenchDataError, read_table  # noqa: E402

CYCLES = 409
POINTS = 65536
RATE = 16e6
BAND = 500e3
LSB = 1.0 / 1024


def sine(spurs=(), offset=0.0):
    phase = 2 * math.pi * np.arange(POINTS) / POINTS
    wave = offset + 0.5 * np.sin(CYCLES * phase)
    for cycles, level_dbc in spurs:
        wave += 0.5 * 10 ** (level_dbc / 20) * np.cos(cycles * phase)
    return wave


class Spectrum(unittest.TestCase):
    def test_spur_at_minus_60(self):
        sfdr, _, _ = measure.sfdr_dbc(sine([(2 * CYCLES, -60)]), CYCLES, RATE, BAND)
        self.assertAlmostEqual(sfdr, 60, delta=0.5)

    def test_spur_at_minus_80_is_not_60(self):
        sfdr, _, _ = measure.sfdr_dbc(sine([(3 * CYCLES, -80)]), CYCLES, RATE, BAND)
        self.assertAlmostEqual(sfdr, 80, delta=0.5)

    def test_largest_of_two_spurs(self):
        for spurs in ([(818, -72), (1227, -65)], [(818, -65), (1227, -72)]):
            sfdr, _, _ = measure.sfdr_dbc(sine(spurs), CYCLES, RATE, BAND)
            self.assertAlmostEqual(sfdr, 65, delta=0.5)

    def test_dc_and_spurs_above_band_left_out(self):
        # bin 3000 is 732 khz
        sfdr, frequency, level = measure.sfdr_dbc(sine([(3000, -30), (1227, -70)], offset=0.9),
                                                  CYCLES, RATE, BAND)
        self.assertAlmostEqual(sfdr, 70, delta=0.5)
        self.assertAlmostEqual(frequency[0], RATE / POINTS)
        self.assertLessEqual(frequency[-1], BAND)
        self.assertAlmostEqual(level[CYCLES - 1], 0.0, places=6)

    def test_carrier_frequency(self):
        _, frequency, level = measure.sfdr_dbc(sine(), CYCLES, RATE, BAND)
        self.assertAlmostEqual(frequency[np.argmax(level)], 99853.515625)

    def test_short_or_broken_record_fails(self):
        with self.assertRaises(BenchDataError):
            measure.sfdr_dbc(sine()[:1000], CYCLES, RATE, BAND)
        broken = sine()
        broken[123] = np.nan
        with self.assertRaises(BenchDataError):
            measure.sfdr_dbc(broken, CYCLES, RATE, BAND)

    def test_carrier_elsewhere_fails(self):
        with self.assertRaises(BenchDataError):
            measure.sfdr_dbc(sine(), CYCLES + 1, RATE, BAND)

    def test_sine_codes(self):
        codes = measure.sine_codes(CYCLES, 4096)
        self.assertEqual(codes.size, 4096)
        self.assertEqual(codes[0], 512)
        self.assertEqual(codes.min(), 0)
        self.assertEqual(codes.max(), 1023)
        self.assertEqual(codes[10], math.floor(511.5 + 511.5 * math.sin(2 * math.pi * CYCLES * 10 / 4096) + 0.5))


class Comparison(unittest.TestCase):
    codes = np.array([0, 1023, 512, 64, 63, 300])

    def transistor(self):
        return 1.4 - self.codes * LSB

    def test_one_code_apart_both_signs(self):
        for sign in (1, -1):
            model = self.transistor()
            model[3] += sign * 3 * LSB
            result = measure.compare(self.codes, self.transistor(), model, LSB)
            self.assertAlmostEqual(result["error_lsb"], 3.0, places=6)
            self.assertEqual(result["worst_update"], 3)
            self.assertEqual(result["worst_code"], 64)
            self.assertAlmostEqual(result["difference_lsb"][3], sign * 3.0, places=6)

    def test_worst_in_both_orders(self):
        for first, second in ((2.0, -5.0), (-5.0, 2.0), (5.0, -2.0), (-2.0, 5.0)):
            model = self.transistor()
            model[1] += first * LSB
            model[4] += second * LSB
            result = measure.compare(self.codes, self.transistor(), model, LSB)
            self.assertAlmostEqual(result["error_lsb"], 5.0, places=6)
            self.assertEqual(result["worst_update"], 1 if abs(first) > abs(second) else 4)

    def test_lengths_or_values_wrong_fail(self):
        with self.assertRaises(BenchDataError):
            measure.compare(self.codes, self.transistor(), self.transistor()[:-1], LSB)
        model = self.transistor()
        model[2] = np.nan
        with self.assertRaises(BenchDataError):
            measure.compare(self.codes, self.transistor(), model, LSB)


def model_edge(time, start, begin, end, slew, tau):
    # slew at a constant rate until the error is slew * tau, then decay with tau
    swing = abs(end - begin)
    sense = 1.0 if end > begin else -1.0
    knee = start + max(swing - slew * tau, 0.0) / slew
    age = time - start
    linear = begin + sense * slew * age
    tail = end - sense * slew * tau * np.exp(-(time - knee) / tau)
    return np.where(time < start, begin, np.where(time < knee, linear, tail))


def step_table(fall, rise, fall_first=True):
    time = np.arange(0, 2.1e-6, 0.5e-9)
    first, second = 100e-9, 1100e-9
    drive = np.where((time >= first) & (time < second), 1.8, 0.0)
    high, low = 1.398, 0.402
    if fall_first:
        out = np.where(time < second, model_edge(time, first, high, low, *fall),
                       model_edge(time, second, low, high, *rise))
    else:
        out = np.where(time < second, model_edge(time, first, low, high, *rise),
                       model_edge(time, second, high, low, *fall))
    return {"time": time, "v(drive)": drive, "v(out)": out}


class StepFits(unittest.TestCase):
    fall = (5e6, 40e-9)
    rise = (8e6, 25e-9)

    def check(self, figures):
        self.assertAlmostEqual(figures["slew_fall_v_per_us"], 5.0, delta=0.05)
        self.assertAlmostEqual(figures["slew_rise_v_per_us"], 8.0, delta=0.08)
        self.assertAlmostEqual(figures["tau_fall_ns"], 40.0, delta=0.4)
        self.assertAlmostEqual(figures["tau_rise_ns"], 25.0, delta=0.25)

    def test_fall_then_rise(self):
        self.check(measure.step_parameters(step_table(self.fall, self.rise)))

    def test_rise_then_fall(self):
        self.check(measure.step_parameters(step_table(self.fall, self.rise, fall_first=False)))

    def test_still_moving_fails(self):
        table = step_table((50e6, 150e-9), self.rise)
        with self.assertRaises(BenchDataError):
            measure.step_parameters(table)

    def test_no_step_fails(self):
        table = step_table(self.fall, self.rise)
        table["v(out)"] = np.full_like(table["time"], 0.9)
        with self.assertRaises(BenchDataError):
            measure.step_parameters(table)


def ladder_table(vcm=0.7, rf=10e3, rth=9e3, droop=0.02):
    # segments of 62.5 mV and binary weights of 2^i lsb; from every line high each step is droop lsb
    # smaller, so the chord is droop / 2 below the step from every line low
    weights = np.array([64.0] * 15 + [2.0**index for index in range(6)]) * LSB
    low_current = 70e-6
    high_current = low_current - weights.sum() / rf
    base = [0] * 22 + [1] * 22 + [0, 0]
    line = list(range(-1, 21)) * 2 + [100, 101]
    drawn = np.concatenate(([low_current], low_current - weights / rf,
                            [high_current], high_current + (weights - droop * LSB) / rf,
                            [low_current - 0.1 / rf, low_current + 0.01 / rth]))
    s = np.full(46, vcm)
    s[45] += 0.01
    out = s.copy()
    out[44] += 0.1
    feedback = np.zeros(46)
    feedback[44] = 0.1 / rf
    return {"run": np.arange(46.0), "base": np.array(base, float), "line": np.array(line, float),
            "vcm": np.full(46, vcm), "s": s, "out": out, "drawn": drawn, "feedback": feedback}, weights


class Ladder(unittest.TestCase):
    def test_known_network(self):
        table, weights = ladder_table()
        block = measure.ladder_block(table)
        self.assertAlmostEqual(block["rf"], 10e3, delta=0.1)
        self.assertAlmostEqual(block["rth"], 9e3, delta=0.1)
        self.assertAlmostEqual(block["vcm"], 0.7)
        self.assertAlmostEqual(block["v_zero"], 0.7 + 10e3 * 70e-6, places=9)
        np.testing.assert_allclose(block["weights"], weights - 0.01 * LSB, atol=1e-9)
        self.assertAlmostEqual(block["bow"] / LSB, 21 * 0.02, places=6)

    def test_runs_out_of_order_fail(self):
        table, _ = ladder_table()
        table["line"][[3, 4]] = table["line"][[4, 3]]
        with self.assertRaises(BenchDataError):
            measure.ladder_block(table)

    def test_garbled_table_fails(self):
        with self.assertRaises(BenchDataError):
            read_table(CASES / "model_ladder_garbled.txt", measure.LADDER_COLUMNS, scale="run")
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BenchDataError):
            read_table(Path(folder) / "ladder_legs.txt", measure.LADDER_COLUMNS, scale="run")


class Amplifier(unittest.TestCase):
    def ota_table(self, offset, gain):
        out = np.linspace(0.4, 1.4, 5)
        return {"point": np.arange(5.0), "target": out, "out": out, "input": offset - out / gain}

    def test_offset_and_gain(self):
        ota = measure.ota_loop(self.ota_table(0.5e-3, 3000.0))
        self.assertAlmostEqual(ota["offset"], 0.5e-3, places=9)
        self.assertAlmostEqual(ota["gain"], 3000.0, delta=0.01)
        self.assertLess(ota["residual"], 1e-9)

    def test_closed_loop(self):
        block = {"rf": 10e3, "rth": 10e3, "v_zero": 1.4, "weights": np.array([0.0625, 0.001])}
        for offset in (1e-3, -1e-3):
            loop = measure.closed_loop(block, {"offset": offset, "gain": 2000.0})
            self.assertAlmostEqual(loop["noise_gain"], 2.0)
            self.assertAlmostEqual(loop["v_zero"], (1.4 + 2 * offset) / 1.001, places=12)
            np.testing.assert_allclose(loop["weights"], block["weights"] / 1.001, rtol=1e-12)

    def test_positive_feedback_fails(self):
        with self.assertRaises(BenchDataError):
            measure.ota_loop(self.ota_table(0.5e-3, -3000.0))


class ParameterFile(unittest.TestCase):
    def test_round_trip(self):
        values = measure.read_parameters(CASES / "model_params.txt")
        self.assertEqual(list(values), measure.PARAMETERS)
        self.assertEqual(len(values), 26)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            measure.write_parameters(path, values)
            self.assertEqual(measure.read_parameters(path), values)

    def test_bad_files_fail(self):
        for name in ("model_params_garbled.txt", "model_params_short.txt"):
            with self.subTest(name=name), self.assertRaises(BenchDataError):
                measure.read_parameters(CASES / name)
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BenchDataError):
            measure.read_parameters(Path(folder) / "model_params.txt")

    def test_duplicate_or_unknown_fails(self):
        text = (CASES / "model_params.txt").read_text()
        with tempfile.TemporaryDirectory() as folder:
            for changed in (text.replace("w_t5", "w_t4"), text.replace("w_t5", "w_t15"),
                            text + "w_t0 0.0625\n"):
                path = Path(folder) / "params.txt"
                path.write_text(changed)
                with self.assertRaises(BenchDataError):
                    measure.read_parameters(path)

    def test_incomplete_set_not_written(self):
        values = measure.read_parameters(CASES / "model_params.txt")
        del values["tau_fall_ns"]
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BenchDataError):
            measure.write_parameters(Path(folder) / "params.txt", values)


class BenchEnvironment(unittest.TestCase):
    def run_bench(self, environment):
        return subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")], cwd=ROOT,
                              env=environment, capture_output=True, text=True)

    def test_no_signoff_environment_fails(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF")}
        result = self.run_bench(environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* header\n")
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=str(header),
                               SIGNOFF_NETLIST=str(Path(folder) / "cells.spice"),
                               SIGNOFF_CORNER="tt", SIGNOFF_VREF="1.0")
            result = self.run_bench(environment)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("cells.spice", result.stderr)


if __name__ == "__main__":
    unittest.main()
