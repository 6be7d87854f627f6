import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "plot_layout.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# a few resistor strips, one driver and an s bus with its label
SMALL_LAYOUT = """
import sys
import klayout.db as db
layout = db.Layout()
top = layout.create_cell("ladder")
poly, diff, met3, label = (layout.layer(*pair) for pair in ((66, 20), (65, 20), (70, 20), (70, 5)))
for strip in range(6):
    top.shapes(poly).insert(db.Box(strip * 2000, 30000, strip * 2000 + 690, 200000))
top.shapes(diff).insert(db.Box(0, 0, 5000, 8000))
top.shapes(poly).insert(db.Box(2000, -500, 2150, 8500))
top.shapes(met3).insert(db.Box(0, 20000, 12000, 22000))
top.shapes(label).insert(db.Text("s", 6000, 21000))
layout.write(sys.argv[1])
"""


def plot(gds, png):
    return subprocess.run([PYTHON, str(SCRIPT), str(gds), str(png)], capture_output=True, text=True)


class PlotLayoutTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.png = self.folder / "layout.png"

    def test_small_layout_is_drawn(self):
        gds = self.folder / "small.gds"
        made = subprocess.run([PYTHON, "-c", SMALL_LAYOUT, str(gds)], capture_output=True, text=True)
        self.assertEqual(made.returncode, 0, made.stderr)
        run = plot(gds, self.png)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(self.png.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")
        self.assertLess(self.png.stat().st_size, 200_000)

    def test_missing_layout_fails(self):
        run = plot(self.folder / "absent.gds", self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())

    def test_garbled_layout_fails(self):
        gds = self.folder / "garbled.gds"
        gds.write_text("not a stream file\n")
        run = plot(gds, self.png)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(self.png.exists())


if __name__ == "__main__":
    unittest.main()
