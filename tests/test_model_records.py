"""Known answers for the parsing of the model's long records."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_records  # noqa: E402

TRAIN = """rest 0.000000 0.000000
signal 7000.000 0.000000 -0.500000
signal 7200.000 40.000000 -1.500000
signal 7300.000 0.000000 -4.000000
train 5.000 1.000 3 2 2
"""


class Train(unittest.TestCase):
    def test_known_answer(self):
        result = model_records.parse_train(TRAIN)
        self.assertEqual(result["signals"], 3)
        self.assertAlmostEqual(result["fraction"], 2 / 3)
        self.assertAlmostEqual(result["shift_fc"], -2.0)
        self.assertAlmostEqual(result["worst_fc"], -4.0)
        self.assertAlmostEqual(result["level_fc"], 0.0)

    def test_worst_in_both_orders(self):
        swapped = TRAIN.replace("-4.000000", "-0.200000").replace("-0.500000", "-4.000000")
        self.assertAlmostEqual(model_records.parse_train(swapped)["worst_fc"], -4.0)
        positive = TRAIN.replace("-4.000000", "4.500000")
        self.assertAlmostEqual(model_records.parse_train(positive)["worst_fc"], 4.5)

    def test_missing_summary_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.parse_train(TRAIN.replace("train 5.000 1.000 3 2 2\n", ""))

    def test_count_mismatch_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.parse_train(TRAIN.replace("train 5.000 1.000 3 2 2", "train 5.000 1.000 4 2 2"))
        with self.assertRaises(model_records.RecordError):
            model_records.parse_train(TRAIN.replace("train 5.000 1.000 3 2 2", "train 5.000 1.000 3 2 5"))

    def test_garbled_line_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.parse_train(TRAIN.replace("40.000000", "4O.000000"))


class Spectrum(unittest.TestCase):
    TEXT = "rest 0.0 0.0\npulse 0.10000 8.0900\npulse 2.00000 5.0500\nspectrum 2\n"

    def test_known_answer(self):
        self.assertEqual(model_records.parse_spectrum(self.TEXT, 2), [(0.1, 8.09), (2.0, 5.05)])

    def test_missed_pulse_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.parse_spectrum(self.TEXT.replace("pulse 2.00000 5.0500\n", ""), 2)

    def test_unfinished_run_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.parse_spectrum(self.TEXT.replace("spectrum 2\n", ""), 2)


if __name__ == "__main__":
    unittest.main()
