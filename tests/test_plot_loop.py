import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "plot_loop.py"
sys.path.insert(0, str(ROOT / "benches"))
import plot_loop  # noqa: E402

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
FREQUENCY = 10 * 10 ** (np.arange(401) / 50)


def two_pole(gain, first, second, frequency=FREQUENCY):
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return {"frequency": frequency, "tdb": 20 * np.log10(np.abs(loop)),
            "tdeg": np.degrees(np.unwrap(np.angle(loop)))}


def exact_crossover(gain, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def write_table(folder, table):
    data = np.column_stack([table[name] for name in plot_loop.COLUMNS])
    np.savetxt(folder / plot_loop.GAIN_FILE, data, header=" ".join(plot_loop.COLUMNS), comments="")


def plot(folder, png):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(png)],
                          capture_output=True, text=True)


class CrossoverTest(unittest.TestCase):
    def test_known_margins(self):
        # a second pole near and far from the crossover, so the margins differ widely
        for second in (3e6, 30e6):
            unity, margin = plot_loop.crossover(two_pole(1000.0, 5e3, second))
            expected_unity, expected_margin = exact_crossover(1000.0, 5e3, second)
            self.assertAlmostEqual(unity / expected_unity, 1, delta=0.01)
            self.assertAlmostEqual(margin, expected_margin, delta=0.3)

    def test_no_crossover_fails(self):
        with self.assertRaises(plot_loop.BenchDataError):
            plot_loop.crossover(two_pole(1000.0, 5e3, 30e6, frequency=FREQUENCY[:150]))


class PlotTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.png = self.folder / "loop.png"

    def test_loop_is_plotted(self):
        write_table(self.folder, two_pole(1000.0, 5e3, 30e6))
        run = plot(self.folder, self.png)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(self.png.read_bytes()[:8], PNG_MAGIC)
        self.assertLess(self.png.stat().st_size, 100_000)

    def test_missing_table_fails(self):
        run = plot(self.folder, self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())

    def test_garbled_table_fails(self):
        write_table(self.folder, two_pole(1000.0, 5e3, 30e6))
        lines = (self.folder / plot_loop.GAIN_FILE).read_text().splitlines(keepends=True)
        lines[120] = lines[120].split()[0] + " 42.0\n"
        (self.folder / plot_loop.GAIN_FILE).write_text("".join(lines))
        run = plot(self.folder, self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())

    def test_missing_phase_column_fails(self):
        table = two_pole(1000.0, 5e3, 30e6)
        data = np.column_stack([table["frequency"], table["tdb"]])
        np.savetxt(self.folder / plot_loop.GAIN_FILE, data, header="frequency tdb", comments="")
        run = plot(self.folder, self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())


if __name__ == "__main__":
    unittest.main()
