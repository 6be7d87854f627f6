import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "plot_step.py"
sys.path.insert(0, str(ROOT / "benches"))
import plot_step  # noqa: E402
import step  # noqa: E402

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
EDGES = (200e-9, 2200e-9)


def waves(tau_fall=60e-9, tau_rise=40e-9, edges=EDGES):
    # code 0 to 1023 at the first edge, back at the second, first order each way
    time = np.arange(0, 4.2e-6, 0.5e-9)
    drive = np.zeros_like(time)
    out = np.full_like(time, 1.4)
    for number, edge in enumerate(edges):
        after = time >= edge
        falling = number % 2 == 0
        drive[after] = 1.8 if falling else 0.0
        begin, end, tau = (1.4, 0.4, tau_fall) if falling else (0.4, 1.4, tau_rise)
        out[after] = end + (begin - end) * np.exp(-(time[after] - edge) / tau)
    return {"time": time, "v(drive)": drive, "v(out)": out, "v(vcm)": np.full_like(time, 0.7)}


def write_waves(folder, table):
    data = np.column_stack([table[name] for name in step.COLUMNS])
    np.savetxt(folder / step.WAVE_FILE, data, header=" ".join(step.COLUMNS), comments="")


def plot(folder, png):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(png)],
                          capture_output=True, text=True)


class StepsTest(unittest.TestCase):
    def test_both_steps_in_order(self):
        for tau_fall, tau_rise in ((60e-9, 40e-9), (40e-9, 60e-9)):
            found = plot_step.steps(waves(tau_fall, tau_rise))
            self.assertEqual([result["rising"] for _, _, result in found], [False, True])
            fall, rise = found[0][2]["settle_ns"], found[1][2]["settle_ns"]
            self.assertAlmostEqual(fall, 1e9 * tau_fall * np.log(1.0 / step.BAND), delta=1.0)
            self.assertAlmostEqual(rise, 1e9 * tau_rise * np.log(1.0 / step.BAND), delta=1.0)

    def test_one_step_fails(self):
        with self.assertRaises(step.StepError):
            plot_step.steps(waves(edges=EDGES[:1]))


class PlotTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.png = self.folder / "step.png"

    def test_steps_are_plotted(self):
        write_waves(self.folder, waves())
        run = plot(self.folder, self.png)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(self.png.read_bytes()[:8], PNG_MAGIC)
        self.assertLess(self.png.stat().st_size, 100_000)

    def test_missing_waves_fail(self):
        run = plot(self.folder, self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())

    def test_garbled_waves_fail(self):
        write_waves(self.folder, waves())
        lines = (self.folder / step.WAVE_FILE).read_text().splitlines(keepends=True)
        lines[2000] = lines[2000].replace("e", "x", 1)
        (self.folder / step.WAVE_FILE).write_text("".join(lines))
        run = plot(self.folder, self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())

    def test_unsettled_output_fails(self):
        write_waves(self.folder, waves(tau_fall=600e-9))
        run = plot(self.folder, self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())


if __name__ == "__main__":
    unittest.main()
