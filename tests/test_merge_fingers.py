import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "merge_fingers.py"

NETLIST = """* two devices, one of them in three fingers
.subckt pair in out bias vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5 ps=2 w=2 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=1 as=2 ps=8 w=2 l=0.15
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5 ps=2 w=2 l=0.15
X3 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.5k pd=1 as=1 ps=1 w=3 l=0.5
X4 in out sky130_fd_pr__res_high_po_0p35 l=10
Cw0 out vss 1.5e-15
.ends pair
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sky130_fd_pr__") and "fet" in words[5]:
            found[words[2]] = (words[1], words[3], dict(word.split("=") for word in words[6:]))
    return found


class MergeFingers(unittest.TestCase):
    def test_fingers_in_either_orientation_add_up(self):
        merged = devices(merge_fingers.merge(NETLIST))
        drain, source, sizes = merged["in"]
        self.assertEqual((drain, source), ("out", "vss"))
        self.assertEqual(float(sizes["nf"]), 3)
        self.assertAlmostEqual(float(sizes["w"]), 6)
        self.assertAlmostEqual(float(sizes["l"]), 0.15)
        # the swapped finger brings its source area to the drain side
        self.assertAlmostEqual(float(sizes["ad"]), 1 + 2 + 1)
        self.assertAlmostEqual(float(sizes["as"]), 0.5 + 0.25 + 0.5)
        self.assertAlmostEqual(float(sizes["pd"]), 4 + 8 + 4)
        self.assertAlmostEqual(float(sizes["ps"]), 2 + 1 + 2)

    def test_other_gates_and_elements_are_kept(self):
        text = merge_fingers.merge(NETLIST)
        merged = devices(text)
        self.assertEqual(float(merged["bias"][2]["nf"]), 1)
        self.assertAlmostEqual(float(merged["bias"][2]["ad"]), 1500)
        self.assertIn("X4 in out sky130_fd_pr__res_high_po_0p35 l=10", text)
        self.assertIn("Cw0 out vss 1.5e-15", text)
        self.assertIn(".subckt pair in out bias vdd vss", text)

    def test_garbled_size_fails(self):
        with self.assertRaises(ValueError):
            merge_fingers.merge(NETLIST.replace("w=3 l=0.5", "w=three l=0.5"))

    def test_missing_size_fails(self):
        with self.assertRaises(ValueError):
            merge_fingers.merge(NETLIST.replace(" ad=1.5k", ""))

    def test_file_without_mosfets_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "empty.spice"
            source.write_text(".subckt empty a b\nCw0 a b 1f\n.ends empty\n")
            run = subprocess.run([sys.executable, str(SCRIPT), str(source), str(Path(folder) / "out.spice")],
                                 capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)
            self.assertFalse((Path(folder) / "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
