import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "plot_linearity.py"
sys.path.insert(0, str(ROOT / "benches"))
import linearity  # noqa: E402

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
LSB = 1.0 / 1024


def sweep(errors):
    # one lsb a code down from 1.4 v, with the given transitions widened or narrowed
    steps = np.full(linearity.CODES - 1, LSB)
    for transition, error in errors.items():
        steps[transition - 1] *= 1 + error
    return 1.4 - np.concatenate(([0.0], np.cumsum(steps)))


def write_sweep(folder, volts):
    with open(folder / linearity.DATA_FILE, "w") as handle:
        handle.write(" code out\n")
        for code, volt in enumerate(volts):
            handle.write(f" {code:.10e}  {volt:.10e}\n")


def plot(folder, png):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(png)],
                          capture_output=True, text=True)


class CurveTest(unittest.TestCase):
    def test_known_transitions(self):
        for errors in ({100: 0.3, 500: -0.2}, {100: -0.2, 500: 0.3}):
            volts = sweep(errors)
            dnl, inl, _ = linearity.curves(volts)
            for transition, error in errors.items():
                self.assertAlmostEqual(dnl[transition - 1], error, delta=2e-4)
            # a wider step leaves every later code further down, so the inl there is positive
            wide = max(errors, key=errors.get)
            narrow = min(errors, key=errors.get)
            self.assertAlmostEqual(inl[wide] - inl[wide - 1], errors[wide], delta=2e-4)
            self.assertAlmostEqual(inl[narrow] - inl[narrow - 1], errors[narrow], delta=2e-4)
            self.assertAlmostEqual(inl[0], 0, delta=1e-12)
            self.assertAlmostEqual(inl[-1], 0, delta=1e-9)


class PlotTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.png = self.folder / "linearity.png"

    def test_sweep_is_plotted(self):
        write_sweep(self.folder, sweep({64: -0.15, 448: 0.07, 960: -0.1}))
        run = plot(self.folder, self.png)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(self.png.read_bytes()[:8], PNG_MAGIC)
        self.assertLess(self.png.stat().st_size, 100_000)

    def test_missing_sweep_fails(self):
        run = plot(self.folder, self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())

    def test_garbled_sweep_fails(self):
        write_sweep(self.folder, sweep({}))
        lines = (self.folder / linearity.DATA_FILE).read_text().splitlines(keepends=True)
        lines[300] = " 2.99e+02 0.9x\n"
        (self.folder / linearity.DATA_FILE).write_text("".join(lines))
        run = plot(self.folder, self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())

    def test_short_sweep_fails(self):
        write_sweep(self.folder, sweep({})[:700])
        run = plot(self.folder, self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())


if __name__ == "__main__":
    unittest.main()
