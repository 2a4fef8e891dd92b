"""Known answers and bad inputs for scripts/headroom.py."""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import headroom  # noqa: E402


def table(devices):
    """A `show m` table as ngspice writes it, from (device, model, vds, vgs, vdsat, id) tuples."""
    rows = list(zip(*devices))
    lines = [" BSIM4v5: Berkeley Short Channel IGFET Model-4"]
    for label, values in zip(headroom.ROWS, rows):
        lines.append(f"{label:>11} " + " ".join(f"{value:>21}" for value in values))
    return "\n".join(lines) + "\n\n"


# preamp: source 0.30 - 0.20 = 100 mV, sink 0.50 - 0.25 = 250 mV (a pfet's
# vds comes with its sign turned); blr: tail 0.16 - 0.12 = 40 mV
PREAMP = [("m.xchannel.xpa.xmsource", "xchannel.xpa.xmsource", 0.30, 1.2, 0.20, 3e-3),
          ("m.xchannel.xpa.xmsink:n", "xchannel.xpa.xmsink:ns", -0.50, 0.8, 0.25, 3e-4)]
BLR = [("m.xchannel.xblr.xmtaila", "xchannel.xblr.xmtaila", 0.16, 0.7, 0.12, 3e-5)]
# the comparator's output NOR sits in triode by design and is left out
LOGIC = [("m.xchannel.xcmp.xmnorn1", "xchannel.xcmp.xmnorn1", 0.0, 1.8, 0.32, 5e-12),
         ("m.xchannel.xcmp.xmprea:", "xchannel.xcmp.xmprea:", 0.75, 0.5, 0.07, 1e-4)]
BENCH = [("m.xbuffer.x5.msky130_", "xbuffer.x5:nshort_mod", 1.8, 0.0, 0.04, 1e-14)]


# the comparator as simulated: its NOR drives hit, its input pair does not
CELLS = """.subckt gasdpet_comp cmpp cmpn hit ib vdd vss
xmnorn1 hit d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmprea pn cmpp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=136 l=0.35
xrprea pn vss vss sky130_fd_pr__res_high_po w=1 l=17.5
.ends gasdpet_comp
"""


def run(devices, supply="1.8", cells=CELLS):
    with tempfile.TemporaryDirectory() as folder:
        if cells is not None:
            Path(folder, "cells.spice").write_text(cells)
        if devices is not None:
            Path(folder, "devices.txt").write_text(devices)
        if supply is not None:
            Path(folder, "supply.txt").write_text(supply + "\n")
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            code = headroom.main([folder])
    found = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return code, found, out.getvalue()


class KnownAnswers(unittest.TestCase):
    def test_worst_device_of_each_block(self):
        code, found, _ = run(table(PREAMP + BLR + BENCH))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(found["headroom_preamp_mv"], 100.0, places=1)
        self.assertAlmostEqual(found["headroom_blr_mv"], 40.0, places=1)
        self.assertAlmostEqual(found["headroom_mv"], 40.0, places=1)

    def test_blocks_in_both_orders(self):
        first = run(table(PREAMP) + table(BLR))[1]
        second = run(table(BLR) + table(list(reversed(PREAMP))))[1]
        self.assertEqual(first, second)

    def test_logic_left_out_and_analog_kept(self):
        code, found, text = run(table(LOGIC))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(found["headroom_comp_mv"], 680.0, places=1)
        self.assertIn("xchannel.xcmp.xmnorn1", text)

    def test_drawn_cell_found_by_its_nets(self):
        drawn = CELLS.replace("xmnorn1", "X12").replace("xmprea", "X7")
        renamed = [("m.xchannel.xcmp.x12.ms", "xchannel.xcmp.x12:nsho", 0.0, 1.8, 0.32, 5e-12),
                   ("m.xchannel.xcmp.x7.msk", "xchannel.xcmp.x7:pshor", 0.75, 0.5, 0.07, 1e-4)]
        code, found, text = run(table(renamed), cells=drawn)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(found["headroom_comp_mv"], 680.0, places=1)
        self.assertIn("xchannel.xcmp.x12", text)

    def test_shorted_dummy_left_out(self):
        dummy = [("m.xchannel.xth.x7.msk", "xchannel.xth.x7:nshor", 0.0, 0.0, 0.045, 0.0)]
        code, found, _ = run(table(PREAMP + dummy))
        self.assertEqual(code, 0)
        self.assertNotIn("headroom_thresh_mv", found)

    def test_bench_devices_do_not_count(self):
        self.assertEqual(run(table(BENCH))[0], 1)

    def test_triode_device_reads_negative(self):
        code, found, _ = run(table([("m.xchannel.xsh.xmkcp:n", "xchannel.xsh.xmkcp:nshort", 0.08, 0.8, 0.13, 1e-4)]))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(found["headroom_shaper_mv"], -50.0, places=1)


class BadInputs(unittest.TestCase):
    def test_missing_table(self):
        self.assertEqual(run(None)[0], 1)

    def test_missing_supply(self):
        self.assertEqual(run(table(PREAMP), supply=None)[0], 1)

    def test_garbled_value(self):
        text = table(PREAMP).replace("0.3 ", "0.3x ", 1)
        self.assertIn("0.3x", text)
        self.assertEqual(run(text)[0], 1)

    def test_missing_row(self):
        text = "\n".join(line for line in table(PREAMP).splitlines() if not line.strip().startswith("vdsat"))
        self.assertEqual(run(text)[0], 1)

    def test_missing_netlist(self):
        self.assertEqual(run(table(PREAMP), cells=None)[0], 1)

    def test_netlist_without_the_comparator(self):
        self.assertEqual(run(table(PREAMP), cells=".subckt gasdpet_thresh a b\n.ends\n")[0], 1)

    def test_device_missing_from_netlist(self):
        stray = [("m.xchannel.xcmp.xmfoo:", "xchannel.xcmp.xmfoo:n", 0.3, 0.7, 0.1, 1e-5)]
        self.assertEqual(run(table(stray))[0], 1)

    def test_unknown_block(self):
        self.assertEqual(run(table([("m.xchannel.xfoo.xm1", "xchannel.xfoo.xm1:n", 0.3, 0.7, 0.1, 1e-5)]))[0], 1)

    def test_empty_file(self):
        self.assertEqual(run("")[0], 1)


if __name__ == "__main__":
    unittest.main()
