import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "plot_function.py"
CASES = ROOT / "tests" / "cases"
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def plot(folder, png):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(png)],
                          capture_output=True, text=True)


class PlotTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.png = self.folder / "function.png"

    def test_small_run_is_plotted(self):
        run = plot(CASES, self.png)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertTrue(self.png.is_file())
        self.assertEqual(self.png.read_bytes()[:8], PNG_MAGIC)
        self.assertGreater(self.png.stat().st_size, 10_000)

    def test_missing_table_fails(self):
        run = plot(self.folder, self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())

    def test_garbled_table_fails(self):
        run_folder = self.folder / "run"
        run_folder.mkdir()
        shutil.copy(CASES / "function_garbled.txt", run_folder / "function.txt")
        run = plot(run_folder, self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())

    def test_truncated_table_fails(self):
        run_folder = self.folder / "run"
        run_folder.mkdir()
        lines = (CASES / "function.txt").read_text().splitlines(keepends=True)
        (run_folder / "function.txt").write_text("".join(lines[:len(lines) // 3]))
        run = plot(run_folder, self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())


if __name__ == "__main__":
    unittest.main()
