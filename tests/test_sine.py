import math
import subprocess
import sys
import tempfile
import types
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import sine_bench  # noqa: E402
from wavetable import BenchDataError, read_table  # noqa: E402
from makefile_vars import corner_table_command  # noqa: E402

CYCLES = 51
UPDATES = 512
POINTS = 16
RATE = 16e6
BAND = 500e3
BIN_HZ = RATE / (UPDATES * POINTS)
VDD = 1.8


def sine(spurs=(), cycles=CYCLES, points=UPDATES * POINTS):
    phase = 2 * math.pi * np.arange(points) / points
    wave = 0.9 + 0.5 * np.sin(cycles * phase)
    for spur_cycles, level_dbc in spurs:
        wave += 0.5 * 10 ** (level_dbc / 20) * np.cos(spur_cycles * phase + 0.3)
    return wave


class Harmonics(unittest.TestCase):
    def test_known_levels(self):
        spurs = [(2 * CYCLES, -60), (3 * CYCLES, -72), (4 * CYCLES, -80), (5 * CYCLES, -85)]
        result = measure.harmonics(sine(spurs), CYCLES, RATE, BAND)
        for order, level in zip((2, 3, 4, 5), (-60, -72, -80, -85)):
            self.assertAlmostEqual(result["harmonics_dbc"][order], level, delta=0.05)
        self.assertAlmostEqual(result["sfdr_dbc"], 60, delta=0.05)
        self.assertAlmostEqual(result["spur_hz"], 2 * CYCLES * BIN_HZ)

    def test_sizes_in_reverse_order(self):
        spurs = [(2 * CYCLES, -72), (3 * CYCLES, -60), (4 * CYCLES, -85), (5 * CYCLES, -80)]
        result = measure.harmonics(sine(spurs), CYCLES, RATE, BAND)
        for order, level in zip((2, 3, 4, 5), (-72, -60, -85, -80)):
            self.assertAlmostEqual(result["harmonics_dbc"][order], level, delta=0.05)
        self.assertAlmostEqual(result["sfdr_dbc"], 60, delta=0.05)
        self.assertAlmostEqual(result["spur_hz"], 3 * CYCLES * BIN_HZ)

    def test_spur_between_harmonics_sets_sfdr(self):
        result = measure.harmonics(sine([(2 * CYCLES, -70), (130, -64)]), CYCLES, RATE, BAND)
        self.assertAlmostEqual(result["sfdr_dbc"], 64, delta=0.05)
        self.assertAlmostEqual(result["spur_hz"], 130 * BIN_HZ)
        self.assertAlmostEqual(result["harmonics_dbc"][2], -70, delta=0.05)

    def test_spur_above_band_left_out(self):
        # bin 300 is 586 khz, beyond the band of 500 khz
        result = measure.harmonics(sine([(300, -40), (3 * CYCLES, -75)]), CYCLES, RATE, BAND)
        self.assertAlmostEqual(result["sfdr_dbc"], 75, delta=0.05)
        self.assertLessEqual(result["frequency"][-1], BAND)

    def test_harmonic_beyond_band_refused(self):
        with self.assertRaises(BenchDataError):
            measure.harmonics(sine(), CYCLES, RATE, BAND, orders=(2, 3, 4, 5, 6))
        with self.assertRaises(BenchDataError):
            measure.harmonics(sine(cycles=60), 60, RATE, BAND)
        with self.assertRaises(BenchDataError):
            measure.harmonics(sine(), CYCLES, RATE, BAND, orders=(1, 2))

    def test_short_or_broken_record_fails(self):
        with self.assertRaises(BenchDataError):
            measure.harmonics(sine()[:150], CYCLES, RATE, BAND)
        broken = sine()
        broken[1000] = np.nan
        with self.assertRaises(BenchDataError):
            measure.harmonics(broken, CYCLES, RATE, BAND)


def marker(time, count):
    corner_time, level = zip(*measure.update_waveform(count))
    return VDD * np.interp(time, corner_time, level)


def bench_table(updates, lead_in, swings=()):
    """The deck's columns: out a sine of time, and s - vcm zero except for the given (time, volts) pulses."""
    end = measure.FIRST_UPDATE_S + (lead_in + updates) * measure.UPDATE_PERIOD_S + 0.1e-6
    time = np.arange(0, end, 0.5e-9)
    vcm = np.full_like(time, 0.7)
    s = vcm.copy()
    for instant, volts in swings:
        s += volts * np.maximum(0, 1 - np.abs(time - instant) / 5e-9)
    return {"time": time, "v(update)": marker(time, lead_in + updates), "v(vdd)": np.full_like(time, VDD),
            "v(out)": 0.9 + 0.5 * np.sin(2 * math.pi * 1e5 * time), "v(xcore.s)": s, "v(xcore.vcm)": vcm}


def write_table(table, path):
    with open(path, "w") as handle:
        handle.write(" ".join(sine_bench.COLUMNS) + "\n")
        for row in zip(*(table[name] for name in sine_bench.COLUMNS)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


class TransistorRecord(unittest.TestCase):
    def test_instants_and_samples(self):
        result = sine_bench.transistor_record(bench_table(6, 2), 6, 2, POINTS)
        self.assertEqual(result["instants"].size, 8 * POINTS)

        # the marker's edges are at 1.5005 us and a microsecond apart
        self.assertAlmostEqual(result["instants"][0], 1.5005e-6 + 62.5e-9 - 10e-9, delta=1e-12)
        self.assertAlmostEqual(result["instants"][POINTS - 1], 2.5005e-6 - 10e-9, delta=1e-12)
        self.assertAlmostEqual(result["instants"][-1], 9.5005e-6 - 10e-9, delta=1e-12)
        np.testing.assert_allclose(np.diff(result["instants"]), 62.5e-9, atol=1e-12)
        expected = 0.9 + 0.5 * np.sin(2 * math.pi * 1e5 * result["instants"])
        np.testing.assert_allclose(result["out"], expected, atol=1e-6)

    def test_swing_over_the_record_alone(self):
        # the record starts at 3.5 us; the 9 mv pulse in the lead-in is left out
        for first, second in ((3e-3, -4e-3), (-3e-3, 4e-3)):
            table = bench_table(6, 2, [(2.2e-6, 9e-3), (4.3e-6, first), (8.7e-6, second)])
            result = sine_bench.transistor_record(table, 6, 2, POINTS)
            self.assertAlmostEqual(result["swing_v"], 4e-3, delta=1e-9)

    def test_from_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sine.txt"
            write_table(bench_table(4, 1, [(3.1e-6, -2.5e-3)]), path)
            result = sine_bench.transistor_record(read_table(path, sine_bench.COLUMNS), 4, 1, POINTS)
        self.assertAlmostEqual(result["swing_v"], 2.5e-3, delta=1e-9)
        self.assertEqual(result["out"].size, 5 * POINTS)

    def test_samples_between_steps_fail(self):
        table = bench_table(6, 2)
        instants = sine_bench.transistor_record(table, 6, 2, POINTS)["instants"]
        kept = np.abs(table["time"] - instants[37]) > 1e-13
        table = {name: column[kept] for name, column in table.items()}
        with self.assertRaises(BenchDataError):
            sine_bench.transistor_record(table, 6, 2, POINTS)

    def test_wrong_update_count_fails(self):
        table = bench_table(6, 2)
        for updates, lead_in in ((7, 2), (6, 1)):
            with self.assertRaises(BenchDataError):
                sine_bench.transistor_record(table, updates, lead_in, POINTS)

    def test_record_cut_short_fails(self):
        table = bench_table(6, 2)
        short = table["time"] < 8.9e-6
        with self.assertRaises(BenchDataError):
            sine_bench.transistor_record({name: column[short] for name, column in table.items()},
                                         6, 2, POINTS)

    def test_garbled_or_missing_table_fails(self):
        with self.assertRaises(BenchDataError):
            read_table(CASES / "sine_garbled.txt", sine_bench.COLUMNS)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchDataError):
                read_table(Path(folder) / "sine.txt", sine_bench.COLUMNS)
            path = Path(folder) / "sine.txt"
            write_table(bench_table(2, 1), path)
            path.write_text(path.read_text().replace("v(xcore.s)", "v(s)", 1))
            with self.assertRaises(BenchDataError):
                read_table(path, sine_bench.COLUMNS)


class Record(unittest.TestCase):
    def test_drive_codes(self):
        codes = sine_bench.drive_codes(CYCLES, UPDATES, 16)
        self.assertEqual(codes.size, UPDATES + 16)
        np.testing.assert_array_equal(codes[:16], measure.sine_codes(CYCLES, UPDATES)[-16:])
        np.testing.assert_array_equal(codes[16:], measure.sine_codes(CYCLES, UPDATES))
        self.assertEqual(codes[16], 512)

    def test_line_include(self):
        text = sine_bench.line_include([512, 0, 1023], 4)
        self.assertIn(".csparam stop_time=4.6005e-06\n", text)
        self.assertEqual(text.count("pwl("), 23)
        start = text.index("vsample sample 0 pwl(") + len("vsample sample 0 pwl(")
        sample = text[start:text.index(")", start)].replace("\n+", " ").split()
        self.assertEqual(sample[:6], ["1.7405e-06", "0", "1.9905e-06", "0", "2.2405e-06", "0"])
        self.assertEqual(sample[-2:], ["4.4905e-06", "0"])
        self.assertEqual(len(sample), 2 * 3 * 4)

    def test_lead_in_residual(self):
        out = np.zeros((3 + 5) * POINTS)
        out[2 * POINTS:3 * POINTS] = 1.0
        out[7 * POINTS:] = 1.0
        out[7 * POINTS + 4] = 1.0 + 30e-6
        self.assertAlmostEqual(sine_bench.lead_in_residual(out, 5, 3, POINTS), 30e-6, delta=1e-12)

    def test_spectrum_after_lead_in(self):
        # the lead-in carries a spur that the record does not
        record = sine([(2 * CYCLES, -66)])
        lead = np.full(16 * POINTS, 0.2)
        result = sine_bench.record_spectrum(np.concatenate((lead, record)), CYCLES, UPDATES, 16, POINTS)
        self.assertAlmostEqual(result["harmonics_dbc"][2], -66, delta=0.05)
        self.assertAlmostEqual(result["sfdr_dbc"], 66, delta=0.05)

    def test_wrong_length_fails(self):
        with self.assertRaises(BenchDataError):
            sine_bench.record_spectrum(sine(), CYCLES, UPDATES, 16, POINTS)

    def test_carrier_lag(self):
        time = np.arange(UPDATES * POINTS) / RATE
        carrier = 2 * math.pi * CYCLES * BIN_HZ
        model = 0.9 + 0.5 * np.sin(carrier * time)
        for lag in (25e-9, -60e-9):
            transistor = 0.9 + 0.5 * np.sin(carrier * (time - lag))
            lag_ns = sine_bench.carrier_lag_ns(transistor, model, CYCLES, RATE)
            self.assertAlmostEqual(lag_ns, 1e9 * lag, delta=1e-3)
        with self.assertRaises(BenchDataError):
            sine_bench.carrier_lag_ns(model[:-1], model, CYCLES, RATE)

    def test_outputs_side_by_side(self):
        tones = {"transistor": [(2 * CYCLES, -74), (3 * CYCLES, -77)],
                 "model": [(2 * CYCLES, -73), (3 * CYCLES, -90)]}
        spectra = {side: measure.harmonics(sine(spurs), CYCLES, RATE, BAND) for side, spurs in tones.items()}
        spectra["codes"] = sine_bench.code_spectrum(CYCLES, UPDATES)
        instants = 1.5e-6 + np.arange(1, 5) * 62.5e-9
        record = {"instants": instants, "out": np.array([0.9, 1.0, 1.1, 1.2])}
        with tempfile.TemporaryDirectory() as folder:
            bench = types.SimpleNamespace(corner="tt", path=lambda name: Path(folder) / name)
            sine_bench.write_outputs(bench, spectra, record, np.array([0.8, 1.0, 1.1, 1.3]))
            lines = (Path(folder) / "sine_table.txt").read_text().splitlines()
            spectrum = np.loadtxt(Path(folder) / "sine_spectrum.txt", skiprows=1)
            waves = np.loadtxt(Path(folder) / "sine_record.txt", skiprows=1)
        self.assertEqual(lines[1].split(), ["figure", "transistor", "model", "codes", "difference"])
        rows = {line.split()[0]: line.split()[1:] for line in lines[2:]}
        self.assertEqual(rows["h2_dbc"][:2] + rows["h2_dbc"][3:], ["-74.00", "-73.00", "+1.00"])
        self.assertEqual(rows["h3_dbc"][:2] + rows["h3_dbc"][3:], ["-77.00", "-90.00", "-13.00"])
        self.assertEqual(rows["sfdr_dbc"][:2] + rows["sfdr_dbc"][3:], ["74.00", "73.00", "-1.00"])
        self.assertEqual(spectrum.shape, (256, 4))
        self.assertAlmostEqual(spectrum[3 * CYCLES - 1, 1], -77, delta=0.01)
        self.assertAlmostEqual(spectrum[3 * CYCLES - 1, 2], -90, delta=0.01)
        np.testing.assert_allclose(waves[:, 0], 1e9 * instants, atol=1e-6)
        np.testing.assert_allclose(waves[:, 2], [0.8, 1.0, 1.1, 1.3])

    def test_code_spectrum(self):
        # 10-bit codes of 51 cycles in 512 updates: the largest spur is quantization at bin 119
        codes = sine_bench.code_spectrum(CYCLES, UPDATES)
        self.assertAlmostEqual(codes["sfdr_dbc"], 74.3, delta=0.05)
        self.assertAlmostEqual(codes["spur_hz"], 119 * BIN_HZ)
        self.assertAlmostEqual(codes["harmonics_dbc"][3], -87.8, delta=0.05)
        self.assertEqual(codes["level"].size, 256)


class Table(unittest.TestCase):
    GOOD = ("sine tt: vcm_v=0.69978, sfdr_dbc=74.08, spur_khz=199.22, h2_dbc=-74.08, h3_dbc=-77.146, "
            "h4_dbc=-82.502, h5_dbc=-100.09, s_swing_mv=45.933, lead_in_residual_uv=0.005919, "
            "model_sfdr_dbc=73.142, model_spur_khz=199.22, model_h2_dbc=-73.142, model_h3_dbc=-118.6, "
            "model_h4_dbc=-89.517, model_h5_dbc=-104.42\n"
            "sine ss_hot: sfdr_dbc=61.5, spur_khz=298.83, h2_dbc=-66.04, h3_dbc=-61.5, h4_dbc=-90.2, "
            "h5_dbc=-85.3, s_swing_mv=71.2, model_sfdr_dbc=58.1, model_h2_dbc=-58.1, model_h3_dbc=-95.26\n")

    def table(self, text):
        return subprocess.run(corner_table_command("sine", "SINE", "%.1f"), input=text, capture_output=True,
                              text=True)

    def test_rows_per_corner(self):
        run = self.table(self.GOOD)
        self.assertEqual(run.returncode, 0, run.stderr)
        rows = run.stdout.splitlines()
        self.assertEqual(len(rows), 4)
        self.assertEqual(rows[2],
                         "| tt | 74.1 | -74.1 | -77.1 | -82.5 | -100.1 | 45.9 | 73.1 | -73.1 | -118.6 |")
        self.assertEqual(rows[3],
                         "| ss_hot | 61.5 | -66.0 | -61.5 | -90.2 | -85.3 | 71.2 | 58.1 | -58.1 | -95.3 |")

    def test_figure_missing_fails(self):
        for broken in (self.GOOD.replace("h3_dbc=-61.5, ", ""),
                       self.GOOD.replace("s_swing_mv=45.933", "s_swing_mv=nan")):
            with self.subTest(broken=broken[:40]):
                self.assertNotEqual(self.table(broken).returncode, 0)

    def test_titles_not_one_a_figure_fail(self):
        command = corner_table_command("sine", "SINE", "%.1f")
        command[command.index("-v", 4) + 1] = "titles=SFDR (dBc)|h2 (dBc)"
        run = subprocess.run(command, input=self.GOOD, capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("| tt |", run.stdout)

    def test_no_figures_fail(self):
        self.assertNotEqual(self.table("sine tt: the command of bench sine exited with 1: sine_bench.py: "
                                       "3 update edges; see command.log\n").returncode, 0)
        self.assertNotEqual(self.table("").returncode, 0)


if __name__ == "__main__":
    unittest.main()
