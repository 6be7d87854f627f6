import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "inl_bow.py"
sys.path.insert(0, str(ROOT / "benches"))
import inl_bow  # noqa: E402
from wavetable import BenchDataError  # noqa: E402

CELLS = (CASES / "inl_bow_cells.spice").read_text()


def device(netlist, name):
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            return fields
    raise AssertionError(f"{name} is not in the netlist")


def parameter(fields, name):
    for field in fields:
        key, _, value = field.partition("=")
        if key == name:
            return float(value)
    raise AssertionError(f"{fields[0]} has no {name}")


class ScaleTest(unittest.TestCase):
    def test_pull_ups_scaled(self):
        netlist = inl_bow.scale_pull_ups(CELLS, 0.75)
        for name, width, area in (("X13", 5.85, 0.84825), ("X47", 5.85, 1.6965), ("xout_p", 23.4, 3.393)):
            fields = device(netlist, name)
            self.assertAlmostEqual(parameter(fields, "w"), 0.75 * width, places=4)
            self.assertAlmostEqual(parameter(fields, "ad"), 0.75 * area, places=4)
            self.assertEqual(parameter(fields, "l"), 0.35)

    def test_other_devices_untouched(self):
        netlist = inl_bow.scale_pull_ups(CELLS, 2.0)
        self.assertEqual(parameter(device(netlist, "X2"), "w"), 1.5)
        self.assertEqual(parameter(device(netlist, "X9"), "w"), 2)
        self.assertEqual(parameter(device(netlist, "xout_n"), "w"), 6)
        self.assertEqual(parameter(device(netlist, "xpre_up_p"), "w"), 2)
        self.assertEqual(parameter(device(netlist, "xpre_down_p"), "w"), 2)
        self.assertEqual(parameter(device(netlist, "xm_inn"), "w"), 128)

    def test_no_pull_up_fails(self):
        with self.assertRaises(BenchDataError):
            inl_bow.scale_pull_ups(CELLS.replace("pfet_01v8_lvt", "pfet_01v8"), 0.75)


class CutTest(unittest.TestCase):
    def setUp(self):
        self.netlist = inl_bow.cut_leakage(CELLS)

    def switch(self, index):
        return device(self.netlist, f"s_cut{index}")

    def test_switch_on_the_output_side(self):
        # X13 has its drain on dt5, X47 its source on dt5, xout_p its drain on out
        for index, name, position, output, supply, gate in (
                (0, "X13", 1, "dt5__a_19512_n22381t1", "vref__label21xt59", "xdrv_t5_gate_up"),
                (1, "X47", 3, "dt5__a_19512_n22381t4", "vref__label21xt197", "xdrv_t5_gate_up__a_19295_n23360t2"),
                (2, "xout_p", 1, "out", "vref", "gate_up")):
            fields = device(self.netlist, name)
            inner = fields[position]
            self.assertNotEqual(inner, output)
            self.assertEqual(fields[4 - position], supply)
            self.assertEqual(self.switch(index)[1:], [inner, output, supply, gate, inl_bow.CUT_MODEL])

    def test_switch_closed_by_a_low_gate(self):
        model = [line for line in self.netlist.splitlines() if line.startswith(".model")]
        self.assertEqual(model, [f".model {inl_bow.CUT_MODEL} sw vt=0.5 vh=0 ron=1m roff=1e15"])

    def test_other_devices_left_alone(self):
        # the pull-down nfet and the pre-driver pfet on vdd get no switch
        self.assertEqual(device(self.netlist, "X2"), device(CELLS, "X2"))
        self.assertEqual(device(self.netlist, "X9"), device(CELLS, "X9"))
        self.assertNotIn("s_cut3", self.netlist)

    def test_output_not_found_fails(self):
        garbled = CELLS.replace("dt5__a_19512_n22381t4", "vref__a_19512_n22381t4")
        with self.assertRaises(BenchDataError):
            inl_bow.cut_leakage(garbled)

    def test_both_sides_off_the_well_fail(self):
        garbled = CELLS.replace("vref__label21xt197", "a_1_2#")
        with self.assertRaises(BenchDataError):
            inl_bow.cut_leakage(garbled)


class DeckTest(unittest.TestCase):
    def test_built(self):
        title, body = inl_bow.linearity_deck("built", "built.txt")
        self.assertTrue(title.startswith("*"))
        self.assertNotIn(".include", body)
        self.assertIn("wrdata built.txt out", body)
        self.assertIn("xota vcm s out out ibias pd_n vdd 0 ota", body)
        self.assertIn("rreference vref_source vref 10\n", body)

    def test_ideal_amplifier(self):
        _, body = inl_bow.linearity_deck("ideal_amplifier", "ideal_amplifier.txt")
        self.assertIn("e_ideal out 0 vcm s 1e+06", body)
        self.assertNotIn("xota", body)
        self.assertIn("v(xbias.nref)=0.7", body)
        self.assertNotIn("\n+\n", body + "\n")

    def test_ideal_reference(self):
        _, body = inl_bow.linearity_deck("ideal_reference", "ideal_reference.txt")
        self.assertIn("rreference vref_source vref 0.001\n", body)
        self.assertIn("xota vcm s out out", body)


class MatchTest(unittest.TestCase):
    def test_converges_on_a_curved_law(self):
        # the resistance falls a little faster than 1 / width
        factor, ratio = inl_bow.match_scale(lambda scale: 0.733 * scale ** -1.1)
        self.assertAlmostEqual(factor, 0.733 ** (1 / 1.1), delta=0.005)
        self.assertLessEqual(abs(ratio - 1), inl_bow.MATCH_TOLERANCE)

    def test_weak_pull_up_widened(self):
        factor, _ = inl_bow.match_scale(lambda scale: 1.57 / scale)
        self.assertAlmostEqual(factor, 1.57, places=6)

    def test_no_convergence_fails(self):
        with self.assertRaises(BenchDataError):
            inl_bow.match_scale(lambda scale: 2.0)

    def test_nonsense_ratio_fails(self):
        with self.assertRaises(BenchDataError):
            inl_bow.match_scale(lambda scale: float("nan"))


class ScriptTest(unittest.TestCase):
    def test_without_signoff_fails(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("environment", run.stderr)
        self.assertNotIn("inl_min_lsb", run.stdout)

    def test_missing_netlist_fails(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        environment = dict(os.environ, SIGNOFF_DIR=folder.name, SIGNOFF_HEADER=str(CASES / "inl_bow_cells.spice"),
                           SIGNOFF_NETLIST=str(CASES / "no_such_cells.spice"), SIGNOFF_CORNER="tt",
                           SIGNOFF_VREF="1.0")
        run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("missing", run.stderr)


if __name__ == "__main__":
    unittest.main()
