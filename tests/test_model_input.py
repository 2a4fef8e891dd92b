"""The channel model refuses bad charges and keeps working, in Icarus and in Verilator."""

import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_simulators  # noqa: E402

BENCH = ROOT / "tests/cases/model/bad_charge.sv"
BAD_STRIKES = 3
MINUTES = 5


def strike_reports(output):
    """For each strike of the bench: its charge as printed, the $error messages that follow it and its hits."""
    strikes = []
    for line in output.splitlines():
        started = re.fullmatch(r"strike (\d+) (\S+)", line.strip())
        counted = re.fullmatch(r"hits (\d+) (\d+)", line.strip())
        if started:
            strikes.append({"charge": started.group(2), "errors": [], "hits": None})
        elif counted and strikes and int(counted.group(1)) == len(strikes) - 1:
            strikes[-1]["hits"] = int(counted.group(2))
        elif strikes:
            strikes[-1]["errors"] += model_simulators.errors(line)
    return strikes


class ErrorLines(unittest.TestCase):
    def test_both_simulators_formats(self):
        output = ("strike 0 nan\n"
                  "ERROR: model/gasdpet_channel.sv:98: gasdpet_channel: strike of nan pC dropped\n"
                  "       Time: 1000000  Scope: bad_charge.channel\n"
                  "[2500000] %Error: gasdpet_channel.sv:98: Assertion failed in bad_charge.channel: strike of inf pC\n"
                  "-Info: model/gasdpet_channel.sv:98: Verilog $stop, ignored due to +verilator+error+limit\n")
        found = model_simulators.errors(output)
        self.assertEqual(len(found), 2)
        self.assertIn("nan", found[0])
        self.assertIn("inf", found[1])
        self.assertEqual(model_simulators.errors("hits 0 0\nerror: in a message\n"), [])

    def test_reports_per_strike(self):
        output = ("strike 0 nan\nERROR: x.sv:1: dropped\n       Time: 1\nhits 0 0\n"
                  "strike 1 0.5\nhits 1 1\ndone\n")
        strikes = strike_reports(output)
        self.assertEqual([len(strike["errors"]) for strike in strikes], [1, 0])
        self.assertEqual([strike["hits"] for strike in strikes], [0, 1])


class BadCharge(unittest.TestCase):
    def check(self, simulator):
        with tempfile.TemporaryDirectory() as folder:
            command = model_simulators.build(simulator, folder, "bad_charge", [BENCH, ROOT / "model/gasdpet_channel.sv"],
                                             ROOT / "model", MINUTES)
            output, _ = model_simulators.run(command, folder, MINUTES, errors_allowed=True)
        print(f"\n{simulator}:\n" + "\n".join("  " + line for line in output.splitlines()
                                              if not line.startswith(("- ", "       Time"))))
        strikes = strike_reports(output)
        self.assertEqual(len(strikes), BAD_STRIKES + 1, "the bench did not run to its end")
        self.assertIn("done", output.split())
        for strike in strikes[:BAD_STRIKES]:
            self.assertEqual(len(strike["errors"]), 1, f"{strike['charge']} pC: no single error")
            self.assertIn("dropped", strike["errors"][0])
            self.assertEqual(strike["hits"], 0, f"{strike['charge']} pC was hit")
        good = strikes[BAD_STRIKES]
        self.assertEqual(good["errors"], [])
        self.assertEqual(good["hits"], 1, "the good 0.5 pC strike after the bad ones was not hit once")

    def test_icarus(self):
        self.check("icarus")

    def test_verilator(self):
        self.check("verilator")


if __name__ == "__main__":
    unittest.main()
