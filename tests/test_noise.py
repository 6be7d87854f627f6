import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noise.py"
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

WHITE = 40e-9
CORNER = 5e3
FREQUENCY = 10 * 10 ** (np.arange(121) / 20)


def flicker_density(frequency, white=WHITE, corner=CORNER):
    return white * np.sqrt(1 + corner / frequency)


def flicker_rms(low, high, white=WHITE, corner=CORNER):
    return white * math.sqrt(high - low + corner * math.log(high / low))


def write_density(folder, density, frequency=FREQUENCY):
    with open(folder / noise.DENSITY_FILE, "w") as handle:
        handle.write(" frequency         onoise_spectrum  \n")
        for point, value in zip(frequency, density):
            handle.write(f" {point:.10e}  {value:.10e} \n")


def write_total(folder, total):
    (folder / noise.TOTAL_FILE).write_text(
        f" onoise_total      onoise_total     \n {total:.10e}  {total:.10e} \n")


# one poly unit of head and body, a wire, a mosfet with two generators and a bench resistor
SOURCES = {
    "onoise_r.xladder.x7.x0.rbody": 12e-9,
    "onoise_r.xladder.x7.x0.rbody_thermal": 12e-9,
    "onoise_r.xladder.x7.x0.rhead": 5e-9,
    "onoise_r.xladder.x9.x0.rbody": 20e-9,
    "onoise_r.xladder.x9.x0.rhead": 0.0,
    "onoise_r.xladder.rw3": 2e-9,
    "onoise_r.xladder.rw3_thermal": 2e-9,
    "onoise.m.xota.xm_inp.msky130_fd_pr__nfet_01v8_lvt": 30e-9,
    "onoise.m.xota.xm_inp.msky130_fd_pr__nfet_01v8_lvt.id": 24e-9,
    "onoise.m.xota.xm_inp.msky130_fd_pr__nfet_01v8_lvt.1overf": 18e-9,
    "onoise_rreference": 1e-9,
}


def write_sources(folder, sources=SOURCES, frequency=10e3, output=None):
    if output is None:
        output = math.sqrt(sum(value ** 2 for name, value in sources.items()
                               if name in noise.device_totals(sources)))
    columns = {"frequency": frequency, "inoise_spectrum": 1e-6, "onoise_spectrum": output}
    columns.update(sources)
    with open(folder / noise.SOURCES_FILE, "w") as handle:
        handle.write(" frequency " + " ".join(columns) + "\n")
        handle.write(f" {frequency:.10e} " + " ".join(f"{value:.10e}" for value in columns.values()) + "\n")


def write_run(folder, white=WHITE, corner=CORNER):
    density = flicker_density(FREQUENCY, white, corner)
    write_density(folder, density)
    write_total(folder, noise.integrated(FREQUENCY, density, FREQUENCY[0], FREQUENCY[-1]))
    write_sources(folder)


class IntegralTest(unittest.TestCase):
    def test_white_is_exact(self):
        density = np.full(FREQUENCY.size, WHITE)
        expected = WHITE * math.sqrt(500e3 - 10)
        self.assertAlmostEqual(noise.integrated(FREQUENCY, density, 10, 500e3) / expected, 1, delta=1e-9)

    def test_flicker_is_exact(self):
        density = WHITE * np.sqrt(CORNER / FREQUENCY)
        expected = WHITE * math.sqrt(CORNER * math.log(500e3 / 10))
        self.assertAlmostEqual(noise.integrated(FREQUENCY, density, 10, 500e3) / expected, 1, delta=1e-9)

    def test_white_and_flicker(self):
        density = flicker_density(FREQUENCY)
        result = noise.integrated(FREQUENCY, density, 10, 500e3)
        self.assertAlmostEqual(result / flicker_rms(10, 500e3), 1, delta=1e-3)

    def test_band_edges_inside_a_step(self):
        density = np.full(FREQUENCY.size, WHITE)
        result = noise.integrated(FREQUENCY, density, 1234.0, 56789.0)
        self.assertAlmostEqual(result / (WHITE * math.sqrt(56789 - 1234)), 1, delta=1e-9)

    def test_band_outside_the_analysis_fails(self):
        density = np.full(FREQUENCY.size, WHITE)
        with self.assertRaises(noise.BenchDataError):
            noise.integrated(FREQUENCY, density, 1.0, 500e3)
        with self.assertRaises(noise.BenchDataError):
            noise.integrated(FREQUENCY[:80], density[:80], 10, 500e3)


class SpotTest(unittest.TestCase):
    def test_between_points(self):
        density = flicker_density(FREQUENCY)
        for point in (1e3, 2.5e3, 10e3, 100e3):
            expected = WHITE * math.sqrt(1 + CORNER / point)
            self.assertAlmostEqual(noise.density_at(FREQUENCY, density, point) / expected, 1, delta=2e-3)

    def test_outside_fails(self):
        with self.assertRaises(noise.BenchDataError):
            noise.density_at(FREQUENCY, flicker_density(FREQUENCY), 5.0)


class ContributionTest(unittest.TestCase):
    def test_groups(self):
        output = math.sqrt(12**2 + 5**2 + 20**2 + 2**2 + 30**2 + 1**2) * 1e-9
        sources = dict(SOURCES, frequency=10e3, onoise_spectrum=output)
        result = noise.contributions(sources)
        self.assertAlmostEqual(result["poly_nv"], math.sqrt(12**2 + 5**2 + 20**2), delta=1e-6)
        self.assertAlmostEqual(result["mosfet_nv"], 30.0, delta=1e-6)
        self.assertAlmostEqual(result["poly_share_pct"], 100 * (12**2 + 5**2 + 20**2) / (output * 1e9) ** 2,
                               delta=1e-6)
        self.assertEqual(result["poly_units"], 2)

    def test_loudest_unit_in_either_order(self):
        for first, second in ((3e-9, 5e-9), (5e-9, 3e-9)):
            sources = {"onoise_r.x1.x0.rbody": first, "onoise_r.x2.x0.rbody": second,
                       "frequency": 10e3, "onoise_spectrum": math.hypot(first, second)}
            self.assertAlmostEqual(noise.contributions(sources)["poly_unit_max_nv"], 5.0, delta=1e-9)

    def test_head_and_body_add(self):
        sources = {"onoise_r.x1.x0.rbody": 3e-9, "onoise_r.x1.x0.rhead": 4e-9,
                   "onoise_r.x2.x0.rbody": 4.5e-9, "frequency": 10e3,
                   "onoise_spectrum": math.sqrt(9 + 16 + 4.5**2) * 1e-9}
        self.assertAlmostEqual(noise.contributions(sources)["poly_unit_max_nv"], 5.0, delta=1e-9)

    def test_power_not_density_fails(self):
        # densities squared, as a table of V^2/Hz would read, no longer add up to the output
        sources = {name: value ** 2 for name, value in SOURCES.items()}
        sources.update(frequency=10e3, onoise_spectrum=math.sqrt(12**2 + 5**2 + 20**2 + 2**2 + 30**2 + 1**2) * 1e-9)
        with self.assertRaises(noise.BenchDataError):
            noise.contributions(sources)

    def test_no_poly_fails(self):
        sources = {"onoise.m.x1.mn": 30e-9, "frequency": 10e3, "onoise_spectrum": 30e-9}
        with self.assertRaises(noise.BenchDataError):
            noise.contributions(sources)


class RunTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def run_script(self, *argv, folder=None):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        return subprocess.run([sys.executable, str(SCRIPT), *argv], capture_output=True, text=True,
                              env=environment)

    def figures(self, text):
        pairs = (line.split(" = ") for line in text.splitlines() if " = " in line)
        return {name: float(value) for name, value in pairs}

    def test_known_run(self):
        write_run(self.folder)
        run = self.run_script(folder=self.folder)
        self.assertEqual(run.returncode, 0, run.stderr)
        figures = self.figures(run.stdout)
        self.assertAlmostEqual(figures["density_1khz_nv"], 1e9 * WHITE * math.sqrt(6), delta=0.05)
        self.assertAlmostEqual(figures["density_10khz_nv"], 1e9 * WHITE * math.sqrt(1.5), delta=0.05)
        self.assertAlmostEqual(figures["density_100khz_nv"], 1e9 * WHITE * math.sqrt(1.05), delta=0.05)
        self.assertAlmostEqual(figures["noise_10hz_500khz_uv"], 1e6 * flicker_rms(10, 500e3), delta=0.03)
        self.assertAlmostEqual(figures["poly_density_10khz_nv"], math.sqrt(12**2 + 5**2 + 20**2), delta=0.01)

    def test_folder_as_argument(self):
        write_run(self.folder, white=80e-9)
        run = self.run_script(str(self.folder))
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertAlmostEqual(self.figures(run.stdout)["noise_10hz_500khz_uv"],
                               2e6 * flicker_rms(10, 500e3), delta=0.06)

    def test_total_off_by_two_fails(self):
        write_run(self.folder)
        density = flicker_density(FREQUENCY)
        write_total(self.folder, 2 * noise.integrated(FREQUENCY, density, FREQUENCY[0], FREQUENCY[-1]))
        run = self.run_script(folder=self.folder)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("ngspice gives", run.stderr)

    def test_sources_at_another_frequency_fail(self):
        write_run(self.folder)
        write_sources(self.folder, frequency=1e3)
        self.assertNotEqual(self.run_script(folder=self.folder).returncode, 0)

    def test_missing_files_fail(self):
        for name in (noise.DENSITY_FILE, noise.TOTAL_FILE, noise.SOURCES_FILE):
            write_run(self.folder)
            (self.folder / name).unlink()
            run = self.run_script(folder=self.folder)
            self.assertNotEqual(run.returncode, 0, name)
            self.assertEqual(run.stdout, "", name)

    def test_no_folder_fails(self):
        self.assertNotEqual(self.run_script().returncode, 0)

    def test_garbled_density_fails(self):
        write_run(self.folder)
        lines = (self.folder / noise.DENSITY_FILE).read_text().splitlines(keepends=True)
        lines[40] = " 1.0e+03  nan-ish \n"
        (self.folder / noise.DENSITY_FILE).write_text("".join(lines))
        self.assertNotEqual(self.run_script(folder=self.folder).returncode, 0)

    def test_negative_density_fails(self):
        write_run(self.folder)
        density = flicker_density(FREQUENCY)
        density[50] = -density[50]
        write_density(self.folder, density)
        self.assertNotEqual(self.run_script(folder=self.folder).returncode, 0)

    def test_falling_frequency_fails(self):
        write_run(self.folder)
        write_density(self.folder, flicker_density(FREQUENCY)[::-1], FREQUENCY[::-1])
        self.assertNotEqual(self.run_script(folder=self.folder).returncode, 0)

    def test_truncated_density_fails(self):
        write_run(self.folder)
        lines = (self.folder / noise.DENSITY_FILE).read_text().splitlines(keepends=True)
        (self.folder / noise.DENSITY_FILE).write_text("".join(lines[:60]))
        self.assertNotEqual(self.run_script(folder=self.folder).returncode, 0)

    def test_garbled_sources_fail(self):
        write_run(self.folder)
        path = self.folder / noise.SOURCES_FILE
        header, values = path.read_text().splitlines()
        path.write_text(header + "\n" + values.rsplit(" ", 1)[0] + "\n")
        self.assertNotEqual(self.run_script(folder=self.folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
