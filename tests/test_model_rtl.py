import math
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
    weights = [values[f"w_t{index}"] for index in range(15)] + [values[f"w_b{index}"] for index in range(6)]
    drop = sum(weight for weight, level in zip(weights, measure.line_levels(code)) if level)
    share = drop / sum(weights)
    return values["v_zero"] - drop - 4 * values["bow_v"] * share * (1 - share)


def tanh_edge(time, begin, end, slew, tau):
    scale = slew * tau
    return end + scale * np.arcsinh(np.sinh((begin - end) / scale) * np.exp(-time / tau))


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

    def parameters(self, values):
        path = self.work / "params.txt"
        measure.write_parameters(path, values)
        return path

    def test_bow(self):
        # midscale sits about bow_v below the chord of codes 0 and 1023
        values = measure.read_parameters(CASES / "model_params.txt")
        values["bow_v"] = 2e-3
        result, trace = self.run_model(self.parameters(values))
        self.assertEqual(result.returncode, 0, result.stdout)
        out = read_table(trace, measure.TRACE_COLUMNS, scale="time_ns")["out"]
        np.testing.assert_allclose(out, [expected(values, code) for code in CODES], atol=1e-9)
        share = sum(values[f"w_t{index}"] for index in range(8)) / (out[CODES.index(0)] - out[CODES.index(1023)])
        chord = out[CODES.index(0)] + share * (out[CODES.index(1023)] - out[CODES.index(0)])
        self.assertAlmostEqual(chord - out[CODES.index(512)], 2e-3, delta=2e-6)

    def test_slew_and_time_constant(self):
        # 0 to 1023 at a rate of 5.5 v/us * tanh(error / 0.11 v) with 20 ns at every level, from the
        # clock edge at 2500.5 ns, each sample holding the output of the last whole nanosecond
        values = measure.read_parameters(CASES / "model_params.txt")
        values.update({"tau_fall_ns": 20.0, "tau_fall_slope_ns_per_v": 0.0, "tau_fall_curve_ns_per_v2": 0.0})
        result, trace = self.run_model(self.parameters(values), points=100)
        self.assertEqual(result.returncode, 0, result.stdout)
        table = read_table(trace, measure.TRACE_COLUMNS, scale="time_ns")
        fall = (table["update"] == 1) & (table["time_ns"] > 2501.0)
        time, out = table["time_ns"][fall] - 2501.0, table["out"][fall]
        start, end = expected(values, 0), expected(values, 1023)
        wanted = tanh_edge(time, start, end, 5.5e-3, 20.0)
        np.testing.assert_allclose(out, wanted, atol=1e-6)
        # the first 100 ns are the slew, 0.55 v
        self.assertAlmostEqual(np.interp(100, time, out), start - 0.55, delta=0.006)

    def test_time_constant_follows_level(self):
        # one segment down and back near codes 896 and 128, no slew, falls of 22 ns at midscale and
        # a slope of 8 ns/v in both orders with a curvature of 10 ns/v^2
        codes = self.work / "levels.txt"
        codes.write_text("864\n928\n864\n96\n160\n96\n")
        values = measure.read_parameters(CASES / "model_params.txt")
        values.update({"slew_rise_v_per_us": 0.0, "slew_fall_v_per_us": 0.0, "tau_fall_ns": 22.0,
                       "tau_fall_curve_ns_per_v2": 10.0})
        midscale = expected(values, 512)
        for slope in (8.0, -8.0):
            with self.subTest(slope=slope):
                values["tau_fall_slope_ns_per_v"] = slope
                trace = self.work / "levels_trace.txt"
                subprocess.run(["vvp", "-n", str(self.binary), f"+codes={codes}", f"+trace={trace}", "+points=50",
                                f"+dac_params={self.parameters(values)}"], check=True, capture_output=True)
                table = read_table(trace, measure.TRACE_COLUMNS, scale="time_ns")
                for update, code in ((1, 928), (4, 160)):
                    out = table["out"][table["update"] == update]
                    error = np.abs(out[:8] - out[-1])
                    found = -20.0 / np.polyfit(np.arange(8), np.log(error), 1)[0]
                    # the tail is read within a few mv of its final level
                    offset = expected(values, code) - midscale
                    self.assertAlmostEqual(found, 22.0 + slope * offset + 10.0 * offset**2, delta=0.2)

    def test_bits_arrive_late(self):
        # a segment step at 2500.5 ns and a step of b5 alone at 3500.5 ns, no slew, 20 ns everywhere
        codes = self.work / "bits.txt"
        codes.write_text("480\n544\n512\n")
        values = measure.read_parameters(CASES / "model_params.txt")
        values.update({"slew_rise_v_per_us": 0.0, "slew_fall_v_per_us": 0.0, "bit_delay_ns": 3.3})
        for sense in ("rise", "fall"):
            values.update({f"tau_{sense}_ns": 20.0, f"tau_{sense}_slope_ns_per_v": 0.0,
                           f"tau_{sense}_curve_ns_per_v2": 0.0})
        trace = self.work / "bits_trace.txt"
        subprocess.run(["vvp", "-n", str(self.binary), f"+codes={codes}", f"+trace={trace}", "+points=100",
                        f"+dac_params={self.parameters(values)}"], check=True, capture_output=True)
        table = read_table(trace, measure.TRACE_COLUMNS, scale="time_ns")
        for update, arrival in ((1, 2500.5), (2, 3500.5 + 3.3)):
            with self.subTest(update=update):
                begin, end = expected(values, [480, 544, 512][update - 1]), expected(values, [480, 544, 512][update])
                chosen = (table["update"] == update) & (table["time_ns"] > arrival + 1)
                # each sample holds the output of the last whole nanosecond
                age = table["time_ns"][chosen] - 0.5 - arrival
                np.testing.assert_allclose(table["out"][chosen], end + (begin - end) * np.exp(-age / 20.0), atol=1e-9)

    def power_down(self, values, rise_ns, fall_ns):
        trace = self.work / "pd_trace.txt"
        trace.unlink(missing_ok=True)
        result = subprocess.run(["vvp", "-n", str(self.binary), f"+codes={self.codes}", f"+trace={trace}",
                                 "+points=100", f"+dac_params={self.parameters(values)}",
                                 f"+pd_rise_ns={rise_ns}", f"+pd_fall_ns={fall_ns}"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout)
        return read_table(trace, measure.TRACE_COLUMNS, scale="time_ns")

    def test_power_down_and_back(self):
        # code 0 settles with 20 ns and no slew, pd from 2100 to 3300 ns brings out down with 150 ns, and
        # the lines of code 1023, taken at 2500.5 ns, bring it back. Below code 1023's level the rising
        # time constant keeps its value there, 20 ns + 8 ns/v times that level less midscale's.
        values = measure.read_parameters(CASES / "model_params.txt")
        values.update({"tau_pd_ns": 150.0, "bit_delay_ns": 0.0, "slew_rise_v_per_us": 0.0, "tau_rise_ns": 20.0,
                       "tau_rise_slope_ns_per_v": 8.0, "tau_rise_curve_ns_per_v2": 0.0})
        table = self.power_down(values, 2100, 3300)
        time, out = table["time_ns"], table["out"]
        start, end = expected(values, 0), expected(values, 1023)

        # each sample holds the output of the last whole nanosecond
        self.assertAlmostEqual(out[time == 2090.5][0], start, delta=1e-9)
        for k in (1, 2, 3, 7):
            with self.subTest(time_constants=k):
                self.assertAlmostEqual(out[time == 2100.5 + 150 * k][0], start * math.exp(-k), delta=1e-9)

        tau = 20.0 + 8.0 * (end - expected(values, 512))
        back = (time > 3300) & (time < 3500)
        np.testing.assert_allclose(out[back], end + (start * math.exp(-8) - end) * np.exp(-(time[back] - 3300.5) / tau),
                                   atol=1e-9)
        self.assertAlmostEqual(out[table["update"] == 4][-1], expected(values, 512), delta=1e-6)

    def test_power_down_in_reset_code(self):
        # pd over the first update, so out leaves code 512's level and returns to code 0 from 0 V
        values = measure.read_parameters(CASES / "model_params.txt")
        values["tau_pd_ns"] = 40.0
        table = self.power_down(values, 1000, 1700)
        out = table["out"][table["update"] == 0]
        self.assertLess(abs(out[(table["time_ns"][table["update"] == 0] == 1690.5)][0]), 1e-6)
        self.assertAlmostEqual(out[-1], expected(values, 0), delta=1e-6)

    def test_power_down_arguments_checked(self):
        values = self.parameters(measure.read_parameters(CASES / "model_params.txt"))
        for arguments in (["+pd_rise_ns=2100"], ["+pd_fall_ns=2100"], ["+pd_rise_ns=2100", "+pd_fall_ns=2000"]):
            with self.subTest(arguments=arguments):
                result = subprocess.run(["vvp", "-n", str(self.binary), f"+codes={self.codes}",
                                         f"+trace={self.work / 'unused.txt'}", f"+dac_params={values}"] + arguments,
                                        capture_output=True, text=True)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("FATAL", result.stdout + result.stderr)

    def test_garbled_or_short_parameters_fail(self):
        for name in ("model_params_garbled.txt", "model_params_short.txt"):
            with self.subTest(name=name):
                result, trace = self.run_model(CASES / name)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("FATAL", result.stdout + result.stderr)

    def test_unknown_or_repeated_parameter_fails(self):
        text = (CASES / "model_params.txt").read_text()
        path = self.work / "changed.txt"
        for changed in (text.replace("tau_rise_slope", "tau_rise_slop"),
                        text.replace("tau_fall_curve_ns_per_v2", "tau_fall_ns"),
                        text.replace("tau_fall_slope_ns_per_v", "tau_fall_slope_ns_per_v_"),
                        text.replace("bit_delay_ns 1.5", "bit_delay_ns -0.5"),
                        text.replace("tau_pd_ns 260", "tau_pd_ns -260"),
                        text.replace("tau_pd_ns 260\n", ""),
                        text.replace("bow_v 0.0001\n", "") + "w_t0 0.0625\n"):
            with self.subTest(changed=changed[-40:]):
                path.write_text(changed)
                result, _ = self.run_model(path)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("FATAL", result.stdout + result.stderr)

    def test_missing_parameters_fail(self):
        result, _ = self.run_model(self.work / "absent.txt")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
