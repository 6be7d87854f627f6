import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import powerdown  # noqa: E402

VDD = 1.8
VREF = 1.0
TOLERANCE = 0.5 * VREF / 1024
FALL = 4e-6


def wake(tau=0.2e-6, delay=0.5e-6, rest=0.0, final=1.4, vdd_current=1e-9, vref_current=0.34e-6,
         fall=FALL, stop=12e-6):
    """Bench-like data: pd falls once, and the output rises exponentially after a delay."""
    time = np.arange(0, stop, 5e-9)
    pd = np.interp(time, [0, fall - 0.5e-9, fall + 0.5e-9, stop], [VDD, VDD, 0, 0])
    after = np.maximum(time - fall - delay, 0.0)
    out = np.where(time < fall + delay, rest, final - (final - rest) * np.exp(-after / tau))

    # the running dac draws far more, which must stay out of the power-down mean
    awake = time >= fall
    return {"time": time, "v(out)": out, "v(pd)": pd,
            "v(vdd)": np.full_like(time, VDD), "v(vref_source)": np.full_like(time, VREF),
            "i(vvdd)": np.where(awake, -300e-6, -vdd_current),
            "i(vvref)": np.where(awake, -30e-6, -vref_current)}


def expected_wake_us(tau=0.2e-6, delay=0.5e-6, rest=0.0, final=1.4):
    return 1e6 * (delay + tau * math.log((final - rest) / TOLERANCE))


def write_table(table, path):
    names = list(powerdown.COLUMNS)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in names]), fmt="%.10e")


class CurrentTest(unittest.TestCase):
    def test_known_currents(self):
        result = powerdown.analyse(wake(vdd_current=0.2e-6, vref_current=0.5e-6))
        self.assertAlmostEqual(result["vdd_ua"], 0.2, delta=1e-6)
        self.assertAlmostEqual(result["vref_ua"], 0.5, delta=1e-6)
        self.assertAlmostEqual(result["current_ua"], 0.7, delta=1e-6)

    def test_sign_follows_the_source(self):
        result = powerdown.analyse(wake(vdd_current=-0.2e-6, vref_current=-0.5e-6))
        self.assertAlmostEqual(result["current_ua"], -0.7, delta=1e-6)

    def test_window_is_a_time_average(self):
        # a spike of 1 ua for 0.2 us inside the 2 us window adds 0.1 ua
        table = wake()
        spike = (table["time"] >= 3e-6) & (table["time"] < 3.2e-6)
        table["i(vvref)"] = np.where(spike, table["i(vvref)"] - 1e-6, table["i(vvref)"])
        result = powerdown.analyse(table)
        self.assertAlmostEqual(result["vref_ua"], 0.44, delta=0.005)

    def test_current_before_the_window_is_left_out(self):
        table = wake()
        early = table["time"] < FALL - powerdown.CURRENT_GUARD - powerdown.CURRENT_WINDOW - 0.1e-6
        table["i(vvdd)"] = np.where(early, -1e-3, table["i(vvdd)"])
        result = powerdown.analyse(table)
        self.assertAlmostEqual(result["vdd_ua"], 0.001, delta=1e-6)

    def test_rest_level(self):
        result = powerdown.analyse(wake(rest=0.004))
        self.assertAlmostEqual(result["rest_mv"], 4.0, delta=1e-6)


class WakeTest(unittest.TestCase):
    def test_known_wake(self):
        result = powerdown.analyse(wake())
        self.assertAlmostEqual(result["wake_us"], expected_wake_us(), delta=0.01)
        self.assertTrue(result["settled"])
        self.assertAlmostEqual(result["final_v"], 1.4, delta=1e-6)

    def test_time_constant_doubles(self):
        result = powerdown.analyse(wake(tau=0.4e-6))
        self.assertAlmostEqual(result["wake_us"], expected_wake_us(tau=0.4e-6), delta=0.01)

    def test_counted_from_the_falling_edge(self):
        result = powerdown.analyse(wake(fall=5e-6))
        self.assertAlmostEqual(result["wake_us"], expected_wake_us(), delta=0.01)

    def test_overshoot_counts(self):
        table = wake()
        time = table["time"]
        ring = (time > 6e-6) & (time < 6.5e-6)
        table["v(out)"] = np.where(ring, 1.4 + 2 * TOLERANCE, table["v(out)"])
        result = powerdown.analyse(table)
        self.assertAlmostEqual(result["wake_us"], 2.5, delta=0.01)

    def test_never_settles(self):
        table = wake()
        awake = table["time"] > FALL + 1e-6
        ripple = 0.01 * np.sin(2 * np.pi * 1e6 * table["time"])
        table["v(out)"] = np.where(awake, 1.4 + ripple, table["v(out)"])
        result = powerdown.analyse(table)
        self.assertFalse(result["settled"])
        self.assertGreater(result["wake_us"], 7.9)


class RefusedTest(unittest.TestCase):
    def test_rising_edge_fails(self):
        table = wake()
        table["v(pd)"] = VDD - table["v(pd)"]
        with self.assertRaises(powerdown.BenchDataError):
            powerdown.analyse(table)

    def test_second_power_down_fails(self):
        table = wake()
        again = table["time"] > 10e-6
        table["v(pd)"] = np.where(again, VDD, table["v(pd)"])
        with self.assertRaises(powerdown.BenchDataError):
            powerdown.analyse(table)

    def test_output_not_at_rest_fails(self):
        with self.assertRaises(powerdown.BenchDataError):
            powerdown.analyse(wake(rest=0.2))

    def test_wrong_code_fails(self):
        with self.assertRaises(powerdown.BenchDataError):
            powerdown.analyse(wake(final=0.9))

    def test_short_power_down_fails(self):
        with self.assertRaises(powerdown.BenchDataError):
            powerdown.analyse(wake(fall=1.5e-6))

    def test_short_wake_window_fails(self):
        with self.assertRaises(powerdown.BenchDataError):
            powerdown.analyse(wake(stop=7e-6))


class FileTest(unittest.TestCase):
    def run_script(self, path):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "powerdown.py"), str(path)],
                              capture_output=True, text=True)

    def test_file_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "powerdown.txt"
            write_table(wake(tau=0.3e-6, vdd_current=0.1e-6, vref_current=0.3e-6), path)
            run = self.run_script(path)
        self.assertEqual(run.returncode, 0, run.stderr)
        figures = dict(line.split(" = ") for line in run.stdout.splitlines())
        self.assertAlmostEqual(float(figures["current_ua"]), 0.4, delta=1e-3)
        self.assertAlmostEqual(float(figures["vdd_current_ua"]), 0.1, delta=1e-3)
        self.assertAlmostEqual(float(figures["wake_us"]), expected_wake_us(tau=0.3e-6), delta=0.01)

    def test_swapped_edge_file_fails(self):
        run = self.run_script(ROOT / "tests" / "cases" / "powerdown_rising.txt")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("pd", run.stderr)
        self.assertNotIn("wake_us", run.stdout)

    def test_missing_file_fails(self):
        run = self.run_script(ROOT / "tests" / "cases" / "no_such_file.txt")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("current_ua", run.stdout)

    def test_garbled_file_fails(self):
        run = self.run_script(ROOT / "tests" / "cases" / "powerdown_garbled.txt")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("current_ua", run.stdout)


if __name__ == "__main__":
    unittest.main()
