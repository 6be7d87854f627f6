import math
import os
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
from wavetable import BenchDataError, read_table  # noqa: E402

CYCLES = 409
POINTS = 65536
RATE = 16e6
BAND = 500e3
LSB = 1.0 / 1024


def sine(spurs=(), offset=0.0):
    phase = 2 * math.pi * np.arange(POINTS) / POINTS
    wave = offset + 0.5 * np.sin(CYCLES * phase)
    for cycles, level_dbc in spurs:
        wave += 0.5 * 10 ** (level_dbc / 20) * np.cos(cycles * phase)
    return wave


class Spectrum(unittest.TestCase):
    def test_spur_at_minus_60(self):
        sfdr, _, _ = measure.sfdr_dbc(sine([(2 * CYCLES, -60)]), CYCLES, RATE, BAND)
        self.assertAlmostEqual(sfdr, 60, delta=0.5)

    def test_spur_at_minus_80_is_not_60(self):
        sfdr, _, _ = measure.sfdr_dbc(sine([(3 * CYCLES, -80)]), CYCLES, RATE, BAND)
        self.assertAlmostEqual(sfdr, 80, delta=0.5)

    def test_largest_of_two_spurs(self):
        for spurs in ([(818, -72), (1227, -65)], [(818, -65), (1227, -72)]):
            sfdr, _, _ = measure.sfdr_dbc(sine(spurs), CYCLES, RATE, BAND)
            self.assertAlmostEqual(sfdr, 65, delta=0.5)

    def test_dc_and_spurs_above_band_left_out(self):
        # bin 3000 is 732 khz
        sfdr, frequency, level = measure.sfdr_dbc(sine([(3000, -30), (1227, -70)], offset=0.9),
                                                  CYCLES, RATE, BAND)
        self.assertAlmostEqual(sfdr, 70, delta=0.5)
        self.assertAlmostEqual(frequency[0], RATE / POINTS)
        self.assertLessEqual(frequency[-1], BAND)
        self.assertAlmostEqual(level[CYCLES - 1], 0.0, places=6)

    def test_carrier_frequency(self):
        _, frequency, level = measure.sfdr_dbc(sine(), CYCLES, RATE, BAND)
        self.assertAlmostEqual(frequency[np.argmax(level)], 99853.515625)

    def test_short_or_broken_record_fails(self):
        with self.assertRaises(BenchDataError):
            measure.sfdr_dbc(sine()[:1000], CYCLES, RATE, BAND)
        broken = sine()
        broken[123] = np.nan
        with self.assertRaises(BenchDataError):
            measure.sfdr_dbc(broken, CYCLES, RATE, BAND)

    def test_carrier_elsewhere_fails(self):
        with self.assertRaises(BenchDataError):
            measure.sfdr_dbc(sine(), CYCLES + 1, RATE, BAND)

    def test_sine_codes(self):
        codes = measure.sine_codes(CYCLES, 4096)
        self.assertEqual(codes.size, 4096)
        self.assertEqual(codes[0], 512)
        self.assertEqual(codes.min(), 0)
        self.assertEqual(codes.max(), 1023)
        self.assertEqual(codes[10], math.floor(511.5 + 511.5 * math.sin(2 * math.pi * CYCLES * 10 / 4096) + 0.5))


class Comparison(unittest.TestCase):
    codes = np.array([0, 1023, 512, 64, 63, 300])

    def transistor(self):
        return 1.4 - self.codes * LSB

    def test_one_code_apart_both_signs(self):
        for sign in (1, -1):
            model = self.transistor()
            model[3] += sign * 3 * LSB
            result = measure.compare(self.codes, self.transistor(), model, LSB)
            self.assertAlmostEqual(result["error_lsb"], 3.0, places=6)
            self.assertEqual(result["worst_update"], 3)
            self.assertEqual(result["worst_code"], 64)
            self.assertAlmostEqual(result["difference_lsb"][3], sign * 3.0, places=6)

    def test_worst_in_both_orders(self):
        for first, second in ((2.0, -5.0), (-5.0, 2.0), (5.0, -2.0), (-2.0, 5.0)):
            model = self.transistor()
            model[1] += first * LSB
            model[4] += second * LSB
            result = measure.compare(self.codes, self.transistor(), model, LSB)
            self.assertAlmostEqual(result["error_lsb"], 5.0, places=6)
            self.assertEqual(result["worst_update"], 1 if abs(first) > abs(second) else 4)

    def test_lengths_or_values_wrong_fail(self):
        with self.assertRaises(BenchDataError):
            measure.compare(self.codes, self.transistor(), self.transistor()[:-1], LSB)
        model = self.transistor()
        model[2] = np.nan
        with self.assertRaises(BenchDataError):
            measure.compare(self.codes, self.transistor(), model, LSB)


def tanh_edge(time, begin, end, slew, tau):
    # rate slew * tanh(error / (slew * tau)), solved exactly
    error = begin - end
    if slew == 0:
        return end + error * np.exp(-time / tau)
    scale = slew * tau
    return end + scale * np.arcsinh(np.sinh(error / scale) * np.exp(-time / tau))


def ideal_level(code):
    return 1.4 - code * LSB


def steps_table(tau_rise, tau_fall, slew_rise, slew_fall, codes=None, bit_delay=0.0, bit_tau=None):
    # every step of the deck at the model's rate, slew * tanh(error / (slew * tau)) with tau at the
    # output's level (taus as functions of level in v), solved exactly for each 0.5 ns; a step of the
    # bits alone bit_delay late, or with bit_tau where that is given
    codes = measure.STEP_CODES if codes is None else codes
    step = 0.5e-9
    time = np.arange(0, measure.FIRST_UPDATE_S + len(codes) * 1e-6 + 0.1e-6, step)
    corners = np.array(measure.update_waveform(len(codes)), dtype=float)
    update = 1.8 * np.interp(time, corners[:, 0], corners[:, 1])
    out = np.full(time.size, ideal_level(measure.RESET_CODE))
    previous = measure.RESET_CODE
    for index, code in enumerate(codes):
        # the output leaves where the marker's 1 ns edge crosses half vdd
        edge = measure.FIRST_UPDATE_S + index * 1e-6 + 0.5e-9
        end = ideal_level(code)
        rising = end > ideal_level(previous)
        tau = tau_rise if rising else tau_fall
        if previous >> 6 == code >> 6:
            edge += bit_delay
            tau = (lambda level: bit_tau) if bit_tau else tau
        slew = slew_rise if rising else slew_fall
        # each update runs on past the next one's edge, which then takes over
        first = int(round(edge / step))
        last = time.size if index == len(codes) - 1 else min(time.size, first + int(1.02e-6 / step))
        level = out[first]
        for position in range(first + 1, last):
            level = tanh_edge(step, level, end, slew, tau(level))
            out[position] = level
        previous = code
    return {"time": time, "v(update)": update, "v(vdd)": np.full(time.size, 1.8), "v(out)": out}


def fit_steps(table):
    return measure.step_parameters(measure.step_areas(table, measure.STEP_CODES, LSB))


class AreaRatio(unittest.TestCase):
    def test_small_and_large_swings(self):
        self.assertEqual(measure.area_ratio(0.0), 1.0)
        self.assertAlmostEqual(measure.area_ratio(0.1), 1 + 0.01 / 9, places=6)
        # the slewing limit, u / 2 + pi^2 / (12 u)
        self.assertAlmostEqual(measure.area_ratio(8.0), 4.0 + math.pi**2 / 96, places=4)

    def test_area_of_a_tanh_step(self):
        time = np.arange(0, 3e-6, 0.1e-9)
        wave = tanh_edge(time, 0.0, 0.5, 4e6, 50e-9)
        area = np.trapezoid(0.5 - wave, time) / 0.5
        self.assertAlmostEqual(area / 50e-9, measure.area_ratio(0.5 / (4e6 * 50e-9)), places=4)

    def test_inverse(self):
        for u in (0.05, 0.7, 3.0):
            self.assertAlmostEqual(measure.ratio_swing(measure.area_ratio(u)), u, places=6)
        self.assertEqual(measure.ratio_swing(1.0), 0.0)
        self.assertEqual(measure.ratio_swing(1.00001), 0.0)
        self.assertEqual(measure.ratio_swing(0.98), 0.0)


class StepFits(unittest.TestCase):
    midscale = ideal_level(measure.MIDSCALE)

    def check(self, figures, tau_rise, tau_fall, slew_rise, slew_fall, bit_delay=0.0):
        # terms of a quadratic in level from values at midscale and 0.4 v either side
        for sense, tau in (("rise", tau_rise), ("fall", tau_fall)):
            low, middle, high = (1e9 * tau(self.midscale + offset) for offset in (-0.4, 0.0, 0.4))
            self.assertAlmostEqual(figures[f"tau_{sense}_ns"], middle, delta=0.05)
            self.assertAlmostEqual(figures[f"tau_{sense}_slope_ns_per_v"], (high - low) / 0.8, delta=0.1)
            self.assertAlmostEqual(figures[f"tau_{sense}_curve_ns_per_v2"], (high + low - 2 * middle) / 0.32,
                                   delta=0.3)
        # the slew fit takes the mean time constant over the large step's path, within 2 %
        self.assertAlmostEqual(figures["slew_rise_v_per_us"], 1e-6 * slew_rise, delta=0.02 * 1e-6 * slew_rise)
        self.assertAlmostEqual(figures["slew_fall_v_per_us"], 1e-6 * slew_fall, delta=0.02 * 1e-6 * slew_fall)
        self.assertAlmostEqual(figures["bit_delay_ns"], 1e9 * bit_delay, delta=0.02)

    def test_exponentials_give_their_taus(self):
        def rise(level):
            return 80e-9
        def fall(level):
            return 70e-9
        figures = fit_steps(steps_table(rise, fall, 0, 0))
        self.check(figures, rise, fall, 0, 0)

    def test_level_dependence_in_both_orders(self):
        for slope in (10e-9, -10e-9):
            with self.subTest(slope=slope):
                def rise(level):
                    return 80e-9 + slope * (level - 0.9)
                def fall(level):
                    return 78e-9 - 0.5 * slope * (level - 0.9) + 20e-9 * (level - 0.9) ** 2
                self.check(fit_steps(steps_table(rise, fall, 12e6, 9e6)), rise, fall, 12e6, 9e6)

    def test_slews_in_both_orders(self):
        for slews in ((12e6, 6e6), (6e6, 12e6)):
            with self.subTest(slews=slews):
                def tau(level):
                    return 100e-9
                self.check(fit_steps(steps_table(tau, tau, *slews)), tau, tau, *slews)

    def test_bit_delay(self):
        def rise(level):
            return 60e-9
        def fall(level):
            return 58e-9 + 4e-9 * (level - 0.9)
        for delay in (1.5e-9, 3e-9):
            with self.subTest(delay=delay):
                figures = fit_steps(steps_table(rise, fall, 20e6, 12e6, bit_delay=delay))
                self.check(figures, rise, fall, 20e6, 12e6, bit_delay=delay)

    def test_bits_ahead_of_the_segments_fail(self):
        def tau(level):
            return 60e-9
        with self.assertRaises(BenchDataError):
            fit_steps(steps_table(tau, tau, 20e6, 12e6, bit_tau=57e-9))
        self.assertAlmostEqual(fit_steps(steps_table(tau, tau, 20e6, 12e6, bit_tau=59.95e-9))["bit_delay_ns"], 0.0)

    def test_garbled_or_missing_table_fails(self):
        with self.assertRaises(BenchDataError):
            read_table(CASES / "model_steps_garbled.txt", measure.STEP_COLUMNS)
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BenchDataError):
            read_table(Path(folder) / "loop_steps.txt", measure.STEP_COLUMNS)

    def test_missing_update_fails(self):
        def tau(level):
            return 80e-9
        table = steps_table(tau, tau, 0, 0, codes=measure.STEP_CODES[:-1])
        with self.assertRaises(BenchDataError):
            measure.step_areas(table, measure.STEP_CODES, LSB)

    def test_still_moving_fails(self):
        def tau(level):
            return 300e-9
        with self.assertRaises(BenchDataError):
            fit_steps(steps_table(tau, tau, 0, 0))

    def test_no_step_fails(self):
        def tau(level):
            return 80e-9
        table = steps_table(tau, tau, 0, 0)
        table["v(out)"] = np.full_like(table["time"], 0.9)
        with self.assertRaises(BenchDataError):
            fit_steps(table)

    def test_steps_in_the_wrong_direction_fail(self):
        def tau(level):
            return 80e-9
        table = steps_table(tau, tau, 0, 0)
        table["v(out)"] = 1.8 - table["v(out)"]
        with self.assertRaises(BenchDataError):
            fit_steps(table)


def ladder_table(vcm=0.7, rf=10e3, rth=9e3, droop=0.02):
    # segments of 62.5 mV and binary weights of 2^i lsb; from every line high each step is droop lsb
    # smaller, so the chord is droop / 2 below the step from every line low
    weights = np.array([64.0] * 15 + [2.0**index for index in range(6)]) * LSB
    low_current = 70e-6
    high_current = low_current - weights.sum() / rf
    base = [0] * 22 + [1] * 22 + [0, 0]
    line = list(range(-1, 21)) * 2 + [100, 101]
    drawn = np.concatenate(([low_current], low_current - weights / rf,
                            [high_current], high_current + (weights - droop * LSB) / rf,
                            [low_current - 0.1 / rf, low_current + 0.01 / rth]))
    s = np.full(46, vcm)
    s[45] += 0.01
    out = s.copy()
    out[44] += 0.1
    feedback = np.zeros(46)
    feedback[44] = 0.1 / rf
    return {"run": np.arange(46.0), "base": np.array(base, float), "line": np.array(line, float),
            "vcm": np.full(46, vcm), "s": s, "out": out, "drawn": drawn, "feedback": feedback}, weights


class Ladder(unittest.TestCase):
    def test_known_network(self):
        table, weights = ladder_table()
        block = measure.ladder_block(table)
        self.assertAlmostEqual(block["rf"], 10e3, delta=0.1)
        self.assertAlmostEqual(block["rth"], 9e3, delta=0.1)
        self.assertAlmostEqual(block["vcm"], 0.7)
        self.assertAlmostEqual(block["v_zero"], 0.7 + 10e3 * 70e-6, places=9)
        np.testing.assert_allclose(block["weights"], weights - 0.01 * LSB, atol=1e-9)
        self.assertAlmostEqual(block["bow"] / LSB, 21 * 0.02, places=6)

    def test_runs_out_of_order_fail(self):
        table, _ = ladder_table()
        table["line"][[3, 4]] = table["line"][[4, 3]]
        with self.assertRaises(BenchDataError):
            measure.ladder_block(table)

    def test_garbled_table_fails(self):
        with self.assertRaises(BenchDataError):
            read_table(CASES / "model_ladder_garbled.txt", measure.LADDER_COLUMNS, scale="run")
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BenchDataError):
            read_table(Path(folder) / "ladder_legs.txt", measure.LADDER_COLUMNS, scale="run")


class Amplifier(unittest.TestCase):
    def ota_table(self, offset, gain):
        out = np.linspace(0.4, 1.4, 5)
        return {"point": np.arange(5.0), "target": out, "out": out, "input": offset - out / gain}

    def test_offset_and_gain(self):
        ota = measure.ota_loop(self.ota_table(0.5e-3, 3000.0))
        self.assertAlmostEqual(ota["offset"], 0.5e-3, places=9)
        self.assertAlmostEqual(ota["gain"], 3000.0, delta=0.01)
        self.assertLess(ota["residual"], 1e-9)

    def test_closed_loop(self):
        block = {"rf": 10e3, "rth": 10e3, "v_zero": 1.4, "weights": np.array([0.0625, 0.001]), "bow": 0.8e-3}
        for offset in (1e-3, -1e-3):
            loop = measure.closed_loop(block, {"offset": offset, "gain": 2000.0})
            self.assertAlmostEqual(loop["noise_gain"], 2.0)
            self.assertAlmostEqual(loop["v_zero"], (1.4 + 2 * offset) / 1.001, places=12)
            np.testing.assert_allclose(loop["weights"], block["weights"] / 1.001, rtol=1e-12)
            self.assertAlmostEqual(loop["bow_v"], 0.1e-3 / 1.001, places=12)

    def test_positive_feedback_fails(self):
        with self.assertRaises(BenchDataError):
            measure.ota_loop(self.ota_table(0.5e-3, -3000.0))


def decay_table(tau, start=1.4, lag=0.0, floor=0.0, stop=3e-6):
    # pd crosses half vdd at 100.5 ns, and out falls from there, lag later, toward floor with tau
    time = np.union1d(np.arange(0, stop, 1e-9), [100.5e-9 + lag])
    pd = np.interp(time, [0, 100e-9, 101e-9, stop], [0, 0, 1.8, 1.8])
    fall = np.clip(time - 100.5e-9 - lag, 0, None)
    out = floor + (start - floor) * np.exp(-fall / tau)
    return {"time": time, "v(pd)": pd, "v(vdd)": np.full(time.size, 1.8), "v(out)": out}


class PowerDownDecay(unittest.TestCase):
    def test_exponentials_give_their_taus(self):
        for tau in (150e-9, 326e-9):
            with self.subTest(tau=tau):
                self.assertAlmostEqual(measure.powerdown_tau(decay_table(tau)), 1e9 * tau, delta=0.05)

    def test_tail_beyond_the_run(self):
        # five time constants leave 0.7 % of the fall, which the tail adds back
        self.assertAlmostEqual(measure.powerdown_tau(decay_table(300e-9, stop=100.5e-9 + 1.5e-6)), 300.0,
                               delta=0.1)

    def test_late_fall_counts_its_delay(self):
        self.assertAlmostEqual(measure.powerdown_tau(decay_table(200e-9, lag=40e-9)), 240.0, delta=0.1)

    def test_no_fall_to_zero_fails(self):
        for table in (decay_table(200e-9, floor=0.05), decay_table(1.5e-6), decay_table(200e-9, start=0.1)):
            with self.assertRaises(BenchDataError):
                measure.powerdown_tau(table)

    def test_pd_edges_wrong_fail(self):
        table = decay_table(200e-9)
        for pd in (np.zeros(table["time"].size), np.where(table["time"] > 2e-6, 0.0, table["v(pd)"]),
                   1.8 - table["v(pd)"]):
            with self.subTest(), self.assertRaises(BenchDataError):
                measure.powerdown_tau(dict(table, **{"v(pd)": pd}))

    def test_garbled_or_missing_table_fails(self):
        with self.assertRaises(BenchDataError):
            read_table(CASES / "model_decay_garbled.txt", measure.DECAY_COLUMNS)
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BenchDataError):
            read_table(Path(folder) / "powerdown_decay.txt", measure.DECAY_COLUMNS)


class ParameterFile(unittest.TestCase):
    def test_round_trip(self):
        values = measure.read_parameters(CASES / "model_params.txt")
        self.assertEqual(list(values), measure.PARAMETERS)
        self.assertEqual(len(values), 33)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            measure.write_parameters(path, values)
            self.assertEqual(measure.read_parameters(path), values)

    def test_bad_files_fail(self):
        for name in ("model_params_garbled.txt", "model_params_short.txt"):
            with self.subTest(name=name), self.assertRaises(BenchDataError):
                measure.read_parameters(CASES / name)
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BenchDataError):
            measure.read_parameters(Path(folder) / "model_params.txt")

    def test_duplicate_or_unknown_fails(self):
        text = (CASES / "model_params.txt").read_text()
        with tempfile.TemporaryDirectory() as folder:
            for changed in (text.replace("w_t5", "w_t4"), text.replace("w_t5", "w_t15"),
                            text + "w_t0 0.0625\n", text.replace("tau_rise_slope", "tau_rise_slop"),
                            text.replace("tau_fall_curve_ns_per_v2", "tau_fall_ns")):
                path = Path(folder) / "params.txt"
                path.write_text(changed)
                with self.assertRaises(BenchDataError):
                    measure.read_parameters(path)

    def test_incomplete_set_not_written(self):
        values = measure.read_parameters(CASES / "model_params.txt")
        del values["tau_fall_curve_ns_per_v2"]
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BenchDataError):
            measure.write_parameters(Path(folder) / "params.txt", values)


class BenchEnvironment(unittest.TestCase):
    def run_bench(self, environment):
        return subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")], cwd=ROOT,
                              env=environment, capture_output=True, text=True)

    def test_no_signoff_environment_fails(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF")}
        result = self.run_bench(environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* header\n")
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=str(header),
                               SIGNOFF_NETLIST=str(Path(folder) / "cells.spice"),
                               SIGNOFF_CORNER="tt", SIGNOFF_VREF="1.0")
            result = self.run_bench(environment)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("cells.spice", result.stderr)


if __name__ == "__main__":
    unittest.main()
