#!/usr/bin/env python3
"""Runs the decks in tests/cases against known answers, then the unit tests of the scripts."""

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"

# deck: {figure: (expected, tolerance)}
EXPECTED = {
    "pulse_charge.sp": {
        "charge_pc": (1.0, 0.005),
        "peak_ua": (258.1, 2.6),
        "rise_ns": (0.152, 0.05),
        "fall_ns": (3.164, 0.05),
    },
}


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    return found


def run(deck):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              timeout=300, env={**os.environ, "SPICE_USERINIT_DIR": folder})
    return done.returncode, done.stdout + done.stderr


def main():
    passed = failed = 0
    for name, wanted in EXPECTED.items():
        code, text = run(CASES / name)
        got = figures(text)
        errors = [line for line in text.splitlines() if re.match(r"\s*(Error|error:)", line)]
        for figure, (value, tolerance) in wanted.items():
            ok = code == 0 and not errors and figure in got and abs(got[figure] - value) <= tolerance
            print(f"{'pass' if ok else 'FAIL'} {name} {figure} = {got.get(figure, 'missing')} (want {value} +- {tolerance})")
            passed, failed = passed + ok, failed + (not ok)
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=2).run(
        unittest.defaultTestLoader.discover(str(CASES.parent), pattern="test_*.py", top_level_dir=str(CASES.parent.parent)))
    passed += result.testsRun - len(result.failures) - len(result.errors)
    failed += len(result.failures) + len(result.errors)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not passed else 0


if __name__ == "__main__":
    sys.exit(main())
