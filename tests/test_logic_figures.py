"""Known answers and bad inputs for benches/logic/figures.py."""

import contextlib
import importlib.util
import io
import unittest
from pathlib import Path

# Both benches name their script figures.py, so each is loaded by its path.
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "logic" / "figures.py"
SPEC = importlib.util.spec_from_file_location("logic_figures", SCRIPT)
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def run(icarus, verilator):
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
        code = logic.main([str(CASES / icarus), str(CASES / verilator)])
    found = dict(line.split(" = ") for line in out.getvalue().splitlines())
    return code, {name: float(value) for name, value in found.items()}


class LogicFigures(unittest.TestCase):
    def test_clean_logs(self):
        code, found = run("icarus_pass.log", "verilator_pass.log")
        self.assertEqual(code, 0)
        self.assertEqual(found["failures"], 0)
        self.assertEqual(found["reset_unknowns"], 0)
        self.assertEqual(found["icarus_checks"], 384)
        self.assertAlmostEqual(found["trim_step_fc"], 0.5054)
        self.assertAlmostEqual(found["threshold_fc"], 10.4114)

    def test_failures_add_over_both_simulators(self):
        # Icarus: 2 counted and one model error line; Verilator: 3
        code, found = run("icarus_fail.log", "verilator_fail.log")
        self.assertEqual(code, 0)
        self.assertEqual(found["icarus_failures"], 3)
        self.assertEqual(found["verilator_failures"], 3)
        self.assertEqual(found["failures"], 6)

    def test_reset_unknowns_come_from_icarus(self):
        code, found = run("icarus_fail.log", "verilator_pass.log")
        self.assertEqual(found["reset_unknowns"], 14)
        code, found = run("icarus_pass.log", "verilator_fail.log")
        self.assertEqual(found["reset_unknowns"], 0)
        self.assertEqual(found["failures"], 3)

    def test_unfinished_log_fails(self):
        code, found = run("icarus_unfinished.log", "verilator_pass.log")
        self.assertEqual(code, 1)
        self.assertEqual(found, {})

    def test_aborted_verilator_run_fails(self):
        self.assertEqual(run("icarus_pass.log", "verilator_aborted.log")[0], 1)

    def test_error_lines_count_as_failures(self):
        self.assertEqual(logic.read_log(CASES / "verilator_error.log")[1], 1)

    def test_icarus_log_without_reset_line_fails(self):
        self.assertEqual(run("icarus_no_reset.log", "verilator_pass.log")[0], 1)

    def test_icarus_log_without_trim_step_fails(self):
        self.assertEqual(run("icarus_no_step.log", "verilator_pass.log")[0], 1)

    def test_garbled_count_fails(self):
        self.assertEqual(run("icarus_garbled.log", "verilator_pass.log")[0], 1)

    def test_no_checks_fails(self):
        self.assertEqual(run("icarus_no_checks.log", "verilator_pass.log")[0], 1)

    def test_missing_log_fails(self):
        self.assertEqual(run("icarus_pass.log", "no_such.log")[0], 1)

    def test_verilator_log_without_reset_line_is_read(self):
        # Verilator's reset count is never used, so its log may lack it
        code, found = run("icarus_pass.log", "icarus_pass.log")
        self.assertEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
