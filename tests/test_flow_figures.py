"""Known answers and bad inputs for flow/figures.py."""

import contextlib
import importlib.util
import io
import unittest
from pathlib import Path

# Both benches name their script figures.py, so each is loaded by its path.
SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "figures.py"
SPEC = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def run(timing="timing_slow_setup.rpt", timing_log="timing_clean.log", drc="route_clean.rpt",
        route_log="route_clean.log"):
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
        code = flow.main(["--timing", str(CASES / timing), "--timing-log", str(CASES / timing_log),
                          "--drc", str(CASES / drc), "--route-log", str(CASES / route_log)])
    found = dict(line.split(" = ") for line in out.getvalue().splitlines())
    return code, {name: float(value) for name, value in found.items()}


class FlowFigures(unittest.TestCase):
    def test_slow_corner_binds_setup_and_fast_hold(self):
        code, found = run()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(found["setup_slack_ns"], 5.005)
        self.assertAlmostEqual(found["hold_slack_ns"], 0.120)
        self.assertAlmostEqual(found["setup_slack_fast_ns"], 7.031)
        self.assertAlmostEqual(found["hold_slack_slow_ns"], 0.345)
        self.assertEqual(found["violations"], 0)
        self.assertEqual(found["period_ns"], 10)
        self.assertEqual(found["cells"], 217)
        self.assertAlmostEqual(found["die_um2"], 7993.4)

    def test_fast_corner_binds_setup_and_slow_hold(self):
        # the worst is taken over corners and over path groups, here the
        # recovery group at fast and the removal group at slow
        code, found = run(timing="timing_fast_setup.rpt")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(found["setup_slack_ns"], 3.250)
        self.assertAlmostEqual(found["hold_slack_ns"], -0.210)
        self.assertAlmostEqual(found["setup_slack_slow_ns"], 6.100)

    def test_routing_and_antenna_violations_add(self):
        code, found = run(timing_log="timing_antenna.log", drc="route_two.rpt", route_log="route_two.log")
        self.assertEqual(code, 0)
        self.assertEqual(found["drc_violations"], 2)
        self.assertEqual(found["antenna_violations"], 3)
        self.assertEqual(found["violations"], 5)

    def test_report_and_log_that_disagree_fail(self):
        self.assertEqual(run(drc="route_two.rpt")[0], 1)
        self.assertEqual(run(route_log="route_two.log")[0], 1)

    def test_missing_corner_fails(self):
        self.assertEqual(run(timing="timing_no_fast_hold.rpt")[0], 1)

    def test_garbled_slack_fails(self):
        self.assertEqual(run(timing="timing_garbled.rpt")[0], 1)

    def test_unended_table_fails(self):
        self.assertEqual(run(timing="timing_unended.rpt")[0], 1)

    def test_missing_die_area_fails(self):
        self.assertEqual(run(timing="timing_no_die.rpt")[0], 1)

    def test_antenna_count_missing_fails(self):
        self.assertEqual(run(timing_log="timing_no_antenna.log")[0], 1)

    def test_missing_report_fails(self):
        self.assertEqual(run(drc="no_such.rpt")[0], 1)


if __name__ == "__main__":
    unittest.main()
