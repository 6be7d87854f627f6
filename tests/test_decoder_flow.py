import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import decoder_figures  # noqa: E402


def session(setup_slow=5.0, hold_slow=1.0, setup_fast=8.0, hold_fast=0.5, antenna=0, cells=78):
    return "\n".join([
        "[INFO ORD-0030] Using 2 thread(s).",
        f"figure setup slow {setup_slow}",
        f"figure hold slow {hold_slow}",
        f"figure setup fast {setup_fast}",
        f"figure hold fast {hold_fast}",
        f"[INFO ANT-0002] Found {antenna} net violations.",
        f"figure antenna_nets {antenna}",
        f"figure cells {cells}",
    ])


def run_reader(session_path, route_path):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "decoder_figures.py"),
                           str(session_path), str(route_path)],
                          capture_output=True, text=True)


class SessionTest(unittest.TestCase):
    def test_known_run(self):
        run = run_reader(CASES / "decoder_sta.log", CASES / "decoder_route.json")
        self.assertEqual(run.returncode, 0, run.stderr)
        lines = [line for line in run.stdout.splitlines() if not line.startswith("#")]
        self.assertEqual(lines, ["setup_slack_ns = 7.3755", "hold_slack_ns = 0.6889",
                                 "violations = 0", "cells = 78"])

    def test_worst_corner_in_both_orders(self):
        for slow, fast in ((2.0, 4.0), (4.0, 2.0)):
            slacks, counts = decoder_figures.read_session(
                session(setup_slow=slow, setup_fast=fast, hold_slow=slow / 4, hold_fast=fast / 4))
            result = decoder_figures.figures(slacks, counts, 0)
            self.assertEqual(result["setup_slack_ns"], 2.0)
            self.assertEqual(result["hold_slack_ns"], 0.5)

    def test_negative_slack_keeps_its_sign(self):
        slacks, counts = decoder_figures.read_session(session(hold_fast=-0.25))
        self.assertEqual(decoder_figures.figures(slacks, counts, 0)["hold_slack_ns"], -0.25)

    def test_violations_add_routing_and_antenna(self):
        slacks, counts = decoder_figures.read_session(session(antenna=2))
        self.assertEqual(decoder_figures.figures(slacks, counts, 3)["violations"], 5)

    def test_missing_corner(self):
        text = "\n".join(line for line in session().splitlines() if "hold fast" not in line)
        with self.assertRaisesRegex(decoder_figures.FigureError, "no hold slack at fast"):
            decoder_figures.read_session(text)

    def test_unconstrained_slack(self):
        with self.assertRaisesRegex(decoder_figures.FigureError, "no constrained path"):
            decoder_figures.read_session(session(setup_fast="1e+30"))

    def test_repeated_figure(self):
        with self.assertRaisesRegex(decoder_figures.FigureError, "twice"):
            decoder_figures.read_session(session() + "\nfigure setup slow 9.0")

    def test_garbled_session(self):
        run = run_reader(CASES / "decoder_sta_garbled.log", CASES / "decoder_route.json")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("=", run.stdout)
        self.assertIn("unreadable figure", run.stderr)

    def test_missing_session(self):
        run = run_reader(CASES / "no_such_file.log", CASES / "decoder_route.json")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("=", run.stdout)


class RouteTest(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(decoder_figures.read_route('{"detailedroute__route__drc_errors": 3}'), 3)

    def test_garbled_metrics(self):
        run = run_reader(CASES / "decoder_sta.log", CASES / "decoder_route_garbled.json")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("=", run.stdout)

    def test_count_missing(self):
        for text in ('{"detailedroute__route__drc_errors__iter:0": 2}',
                     '{"detailedroute__route__drc_errors": "0"}', "[]"):
            with self.assertRaises(decoder_figures.FigureError):
                decoder_figures.read_route(text)

    def test_missing_metrics(self):
        run = run_reader(CASES / "decoder_sta.log", CASES / "no_such_file.json")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("=", run.stdout)


if __name__ == "__main__":
    unittest.main()
