import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from wavetable import BenchDataError, last_exit, run_ngspice  # noqa: E402


class LastExit(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0.0, 10e-6, 10001)

    def test_first_order(self):
        # 1 v step with a 100 ns time constant leaves a 1 mv band at 100 ns * ln(1000)
        value = 1.0 - np.exp(-np.clip(self.time - 1e-6, 0.0, None) / 100e-9)
        moment, settled = last_exit(self.time, value, 1.0, 1e-3, 1e-6, self.time[-1], 2e-6)
        self.assertTrue(settled)
        self.assertAlmostEqual((moment - 1e-6) * 1e9, 100.0 * np.log(1000.0), delta=1.0)

    def test_doubled_time_constant_doubles(self):
        value = 1.0 - np.exp(-np.clip(self.time - 1e-6, 0.0, None) / 200e-9)
        moment, _ = last_exit(self.time, value, 1.0, 1e-3, 1e-6, self.time[-1], 2e-6)
        self.assertAlmostEqual((moment - 1e-6) * 1e9, 200.0 * np.log(1000.0), delta=1.0)

    def test_inside_band_from_start(self):
        value = np.full_like(self.time, 0.5)
        self.assertEqual(last_exit(self.time, value, 0.5, 1e-3, 1e-6, self.time[-1], 2e-6), (1e-6, True))

    def test_late_exit_is_unsettled(self):
        value = np.where(self.time > 9e-6, 0.1, 0.0)
        moment, settled = last_exit(self.time, value, 0.0, 1e-3, 1e-6, self.time[-1], 2e-6)
        self.assertFalse(settled)
        self.assertEqual(moment, self.time[-1])


class RunNgspice(unittest.TestCase):
    def deck(self, folder, body):
        path = Path(folder) / "deck.sp"
        path.write_text("divider\n" + body + "\n.end\n")
        return path

    def test_output_written(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = self.deck(folder, "v1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n"
                                     ".control\nop\nwrdata out.txt v(b)\n.endc")
            result = run_ngspice(deck, "out.txt")
            self.assertAlmostEqual(float(result.read_text().split()[-1]), 0.25, places=6)

    def test_error_in_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = self.deck(folder, "v1 a 0 1\nr1 a 0 1k\nxmissing a 0 nocell\n"
                                     ".control\nop\nwrdata out.txt v(a)\n.endc")
            with self.assertRaises(BenchDataError):
                run_ngspice(deck, "out.txt")

    def test_missing_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = self.deck(folder, "v1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc")
            (Path(folder) / "out.txt").write_text("stale\n")
            with self.assertRaises(BenchDataError):
                run_ngspice(deck, "out.txt")


if __name__ == "__main__":
    unittest.main()
