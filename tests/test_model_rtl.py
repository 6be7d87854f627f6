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
from wavetable import read_table  # noqa: E402

SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "rtl" / "decoder.sv", ROOT / "model" / "dac_model.sv"]
CODES = [0, 1023, 64, 63, 512, 341]


def expected(values, code):
    level = values["v_zero"]
    for index in range(15):
        if code >> 6 > index:
            level -= values[f"w_t{index}"]
    for index in range(6):
        if code >> index & 1:
            level -= values[f"w_b{index}"]
    return level


class ModelOnClockedCodes(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.work = Path(cls.folder.name)
        cls.binary = cls.work / "model_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(cls.binary)] + [str(path) for path in SOURCES],
                       check=True, capture_output=True)
        cls.codes = cls.work / "codes.txt"
        cls.codes.write_text("".join(f"{code}\n" for code in CODES))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, parameters, points=1):
        trace = self.work / "trace.txt"
        trace.unlink(missing_ok=True)
        result = subprocess.run(["vvp", "-n", str(self.binary), f"+codes={self.codes}", f"+trace={trace}",
                                 f"+points={points}", f"+dac_params={parameters}"],
                                capture_output=True, text=True)
        return result, trace

    def test_settled_outputs(self):
        result, trace = self.run_model(CASES / "model_params.txt")
        self.assertEqual(result.returncode, 0, result.stdout)
        table = read_table(trace, measure.TRACE_COLUMNS, scale="time_ns")
        values = measure.read_parameters(CASES / "model_params.txt")
        np.testing.assert_allclose(table["out"], [expected(values, code) for code in CODES], atol=1e-9)
        np.testing.assert_allclose(table["time_ns"], 2490.5 + 1000 * np.arange(len(CODES)))

    def test_slew_and_time_constant(self):
        # 0 to 1023 falls at 5.5 V/us to within slew * tau = 0.11 V, then decays with 20 ns
        result, trace = self.run_model(CASES / "model_params.txt", points=100)
        self.assertEqual(result.returncode, 0, result.stdout)
        table = read_table(trace, measure.TRACE_COLUMNS, scale="time_ns")
        values = measure.read_parameters(CASES / "model_params.txt")
        fall = table["update"] == 1
        time, out = table["time_ns"][fall] - 2500.5, table["out"][fall]
        start, end = expected(values, 0), expected(values, 1023)
        self.assertAlmostEqual(np.interp(100, time, out), start - 0.55, delta=0.006)
        knee = (start - end - 0.11) / 5.5e-3
        self.assertAlmostEqual(np.interp(knee + 40, time, out) - end, 0.11 * np.exp(-2), delta=0.002)

    def test_garbled_or_short_parameters_fail(self):
        for name in ("model_params_garbled.txt", "model_params_short.txt"):
            with self.subTest(name=name):
                result, trace = self.run_model(CASES / name)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("FATAL", result.stdout + result.stderr)

    def test_missing_parameters_fail(self):
        result, _ = self.run_model(self.work / "absent.txt")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
