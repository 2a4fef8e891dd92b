"""Known answers and bad inputs for scripts/noise_shares.py."""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import noise_shares  # noqa: E402

# Preamplifier device 3 V, detector resistor 4 V, total 5 V, ENC 1000 e. The
# entries with a part suffix repeat their device and must not count again.
SUMMARY = """enc_e = 1.0e+03
onoise_total = 5.0
inoise_total = 2.0
onoise_total.m.xchannel.xpa.xmin.msky130_fd_pr__nfet_01v8 = 3.0
onoise_total.m.xchannel.xpa.xmin.msky130_fd_pr__nfet_01v8.id = 2.9
onoise_total.m.xchannel.xpa.xmin.msky130_fd_pr__nfet_01v8.1overf = 0.7
onoise_total_r.xdetector.rdet = 4.0
onoise_total_r.xdetector.rdet_thermal = 4.0
"""


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            Path(folder, "noise_summary.txt").write_text(text)
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            code = noise_shares.main([folder])
    return code, dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line), out.getvalue()


class KnownAnswers(unittest.TestCase):
    def test_split_in_power(self):
        code, found, _ = run(SUMMARY)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(float(found["noise_preamp_e"]), 600.0, places=1)
        self.assertAlmostEqual(float(found["noise_detector_e"]), 800.0, places=1)

    def test_line_order_does_not_matter(self):
        lines = SUMMARY.strip().splitlines()
        self.assertEqual(run(SUMMARY)[1], run("\n".join(reversed(lines)) + "\n")[1])

    def test_two_devices_of_one_block_add_in_power(self):
        text = "enc_e = 1000\nonoise_total = 5\n" \
               "onoise_total.m.xchannel.xsh.xmip.msky130_fd_pr__nfet_01v8 = 4\n" \
               "onoise_total_r.xchannel.xsh.xr2p.rbody = 3\n"
        code, found, _ = run(text)
        self.assertEqual(code, 0)
        self.assertEqual(list(found), ["noise_shaper_e"])
        self.assertAlmostEqual(float(found["noise_shaper_e"]), 1000.0, places=1)

    def test_largest_share_first_in_both_orders(self):
        for first, second in ((3.0, 4.0), (4.0, 3.0)):
            text = f"enc_e = 1000\nonoise_total = 5\nonoise_total.m.xchannel.xblr.xmnb.m = {first}\n" \
                   f"onoise_total.m.xchannel.xth.xmp.m = {second}\n"
            names = list(run(text)[1])
            self.assertEqual(names[0], "noise_blr_e" if first > second else "noise_thresh_e")


class BadInputs(unittest.TestCase):
    def assertFails(self, text):
        code, found, out = run(text)
        self.assertEqual(code, 1)
        self.assertEqual(found, {})
        self.assertIn("error:", out)

    def test_missing_file(self):
        self.assertFails(None)

    def test_not_a_number(self):
        self.assertFails(SUMMARY.replace("= 3.0", "= three"))

    def test_unparsed_line(self):
        self.assertFails(SUMMARY + "Warning: something went wrong\n")

    def test_missing_total(self):
        self.assertFails(SUMMARY.replace("onoise_total = 5.0\n", ""))

    def test_devices_do_not_add_up(self):
        self.assertFails(SUMMARY.replace("onoise_total = 5.0", "onoise_total = 10.0"))

    def test_no_devices(self):
        self.assertFails("enc_e = 1000\nonoise_total = 5\n")

    def test_unknown_block(self):
        self.assertFails(SUMMARY.replace("xchannel.xpa", "xchannel.xfoo"))


if __name__ == "__main__":
    unittest.main()
