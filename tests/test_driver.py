import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "driver.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import driver  # noqa: E402
from makefile_vars import corner_table_command  # noqa: E402

VREF = 1.0
FEED = 10.0
LEG = 2 * 79.7e3
LOADS = np.array([0.65, 0.70, 0.75])
LEAKAGE = 2.5e-12


def current(slope, curvature, drive):
    # the leg current where curvature*i^2 + slope*i = drive
    if curvature == 0:
        return drive / slope
    return (-slope + math.sqrt(slope**2 + 4 * curvature * drive)) / (2 * curvature)


def bench_table(r_up, r_down, curve_up=0.0, curve_down=0.0, leakage=LEAKAGE):
    """The sweep an ideal driver would give: each side's drop is r*i + curve*i^2."""
    rows = []
    for load in LOADS:
        source = current(FEED + r_up + LEG, curve_up, VREF - load)
        vref_pin = VREF - FEED * source
        out_up = vref_pin - (r_up * source + curve_up * source**2)
        sink = current(r_down + LEG, curve_down, load)
        out_down = r_down * sink + curve_down * sink**2
        rows.append([load - 0.7, vref_pin, out_up, source, out_down, -sink, -leakage])
    return {name: np.array(column) for name, column in zip(driver.COLUMNS, zip(*rows))}


def write_table(table, path):
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<20}" for name in driver.COLUMNS) + "\n")
        for row in zip(*(table[name] for name in driver.COLUMNS)):
            handle.write("".join(f"{value: .12e}  " for value in row) + "\n")


class SlopeTest(unittest.TestCase):
    def test_linear_driver(self):
        result = driver.analyse(bench_table(400.0, 250.0))
        self.assertAlmostEqual(result["r_up_ohm"], 400.0, delta=0.05)
        self.assertAlmostEqual(result["r_down_ohm"], 250.0, delta=0.05)
        self.assertAlmostEqual(result["r_ratio"], 1.6, delta=1e-4)
        self.assertAlmostEqual(result["i_up_ua"], 0.3e6 / (FEED + 400 + LEG), delta=1e-4)
        self.assertAlmostEqual(result["i_down_ua"], 0.7e6 / (250 + LEG), delta=1e-4)
        self.assertAlmostEqual(result["i_leak_na"], 0.0025, delta=1e-7)

    def test_sides_not_swapped(self):
        result = driver.analyse(bench_table(250.0, 400.0))
        self.assertAlmostEqual(result["r_up_ohm"], 250.0, delta=0.05)
        self.assertAlmostEqual(result["r_down_ohm"], 400.0, delta=0.05)
        self.assertAlmostEqual(result["r_ratio"], 0.625, delta=1e-4)

    def test_slope_not_ratio(self):
        # the drop grows as i^2 as well, so the slope at i0 is r + 2*curve*i0, above drop/i
        curve_up, curve_down = 100.0 / 1.88e-6, 100.0 / 4.38e-6
        result = driver.analyse(bench_table(400.0, 400.0, curve_up, curve_down))
        source, sink = 1e-6 * result["i_up_ua"], 1e-6 * result["i_down_ua"]
        self.assertAlmostEqual(result["r_up_ohm"], 400 + 2 * curve_up * source, delta=0.5)
        self.assertAlmostEqual(result["r_down_ohm"], 400 + 2 * curve_down * sink, delta=0.5)
        self.assertGreater(result["r_up_ohm"], 590)

    def test_pull_up_leg_sinking_fails(self):
        table = bench_table(400.0, 250.0)
        table["i(vsense_up)"] = -table["i(vsense_up)"]
        with self.assertRaises(driver.BenchDataError):
            driver.analyse(table)

    def test_leakage_into_vref_fails(self):
        with self.assertRaises(driver.BenchDataError):
            driver.analyse(bench_table(400.0, 250.0, leakage=-LEAKAGE))

    def test_flat_output_fails(self):
        table = bench_table(400.0, 250.0)
        table["v(out_down)"] = np.full(3, 1.7e-3)
        with self.assertRaises(driver.BenchDataError):
            driver.analyse(table)

    def test_two_points_fail(self):
        table = {name: column[:2] for name, column in bench_table(400.0, 250.0).items()}
        with self.assertRaises(driver.BenchDataError):
            driver.analyse(table)


class FileTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name) / "driver.txt"

    def run_script(self, *arguments, environment=None):
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                              capture_output=True, text=True, env=environment)

    def test_round_trip_from_signoff_dir(self):
        write_table(bench_table(420.0, 380.0), self.path)
        run = self.run_script(environment=dict(os.environ, SIGNOFF_DIR=self.folder.name))
        self.assertEqual(run.returncode, 0, run.stderr)
        figures = dict(line.split(" = ") for line in run.stdout.splitlines())
        self.assertAlmostEqual(float(figures["r_up_ohm"]), 420.0, delta=0.05)
        self.assertAlmostEqual(float(figures["r_down_ohm"]), 380.0, delta=0.05)
        self.assertAlmostEqual(float(figures["r_ratio"]), 420 / 380, delta=1e-4)
        self.assertAlmostEqual(float(figures["i_leak_na"]), 0.0025, delta=1e-7)

    def test_missing_file_fails(self):
        run = self.run_script(self.path)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("r_up_ohm", run.stdout)

    def test_garbled_file_fails(self):
        write_table(bench_table(400.0, 250.0), self.path)
        lines = self.path.read_text().splitlines()
        lines[2] = lines[2].replace("e-", "x-", 1)
        self.path.write_text("\n".join(lines) + "\n")
        run = self.run_script(self.path)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("r_up_ohm", run.stdout)

    def test_missing_column_fails(self):
        write_table(bench_table(400.0, 250.0), self.path)
        self.path.write_text(self.path.read_text().replace("i(vsense_down)", "i(vsense_dn)", 1))
        run = self.run_script(self.path)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("r_up_ohm", run.stdout)


class TableTest(unittest.TestCase):
    GOOD = ("driver tt: i_up_ua=1.8785, i_down_ua=4.3834, r_up_ohm=397.17, r_down_ohm=397.29, r_ratio=0.9997, "
            "i_leak_na=0.0021\n"
            "driver sf_cold: i_up_ua=1.8965, i_down_ua=4.4418, r_up_ohm=911.13, r_down_ohm=326.07, r_ratio=2.7943, "
            "i_leak_na=0.0013\n")

    def table(self, text):
        return subprocess.run(corner_table_command("driver", "DRIVER"), input=text, capture_output=True, text=True)

    def test_rows_per_corner(self):
        run = self.table(self.GOOD)
        self.assertEqual(run.returncode, 0, run.stderr)
        rows = run.stdout.splitlines()[2:]
        self.assertEqual(rows, ["| tt | 397.17 | 397.29 | 0.9997 | 1.8785 | 4.3834 | 0.0021 |",
                                "| sf_cold | 911.13 | 326.07 | 2.7943 | 1.8965 | 4.4418 | 0.0013 |"])

    def test_figure_missing_fails(self):
        run = self.table(self.GOOD.replace("r_up_ohm=911.13", "r_up_ohm=none"))
        self.assertNotEqual(run.returncode, 0)

    def test_no_figures_fail(self):
        run = self.table("driver tt: 1 of 1 runs failed\n")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotEqual(self.table("").returncode, 0)


if __name__ == "__main__":
    unittest.main()
