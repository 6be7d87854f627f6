import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "plot_spectrum.py"
CASES = ROOT / "tests" / "cases"
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def plot(folder, png):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(png)],
                          capture_output=True, text=True)


class PlotTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.png = self.folder / "spectrum.png"

    def use_case(self, text):
        run_folder = self.folder / "run"
        run_folder.mkdir()
        (run_folder / "spectrum.txt").write_text(text)
        return run_folder

    def test_synthetic_spectrum_is_plotted(self):
        run = plot(CASES, self.png)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(self.png.read_bytes()[:8], PNG_MAGIC)
        self.assertLess(self.png.stat().st_size, 100_000)

    def test_missing_spectrum_fails(self):
        run = plot(self.folder, self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())

    def test_garbled_spectrum_fails(self):
        run = plot(self.use_case((CASES / "spectrum_garbled.txt").read_text()), self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())

    def test_wrong_header_fails(self):
        text = (CASES / "spectrum.txt").read_text().replace("level_dbc", "level_db", 1)
        run = plot(self.use_case(text), self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())

    def test_levels_not_relative_to_the_carrier_fail(self):
        lines = (CASES / "spectrum.txt").read_text().splitlines()
        shifted = [lines[0]] + [line if line.startswith("#") else
                                f"{line.split()[0]} {float(line.split()[1]) - 20:.1f}" for line in lines[1:]]
        run = plot(self.use_case("\n".join(shifted) + "\n"), self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())


if __name__ == "__main__":
    unittest.main()
