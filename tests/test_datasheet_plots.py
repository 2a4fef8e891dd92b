"""Known answers and bad inputs for the readers and the arithmetic of scripts/datasheet_plots.py."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_plots  # noqa: E402


class SmallestCapacitance(unittest.TestCase):
    def test_every_point_holds(self):
        self.assertEqual(datasheet_plots.smallest_capacitance([(0, 45.8), (10, 53.6), (150, 96.7)]), 0)

    def test_crossing_is_interpolated(self):
        self.assertAlmostEqual(datasheet_plots.smallest_capacitance([(0, 40.0), (10, 50.0), (20, 60.0)]), 5.0)

    def test_dip_in_the_middle_counts(self):
        # 50 deg at 0 pF does not count, because 5 pF misses again
        sweep = [(0, 50.0), (5, 40.0), (10, 50.0), (20, 60.0)]
        self.assertAlmostEqual(datasheet_plots.smallest_capacitance(sweep), 7.5)

    def test_order_does_not_matter(self):
        sweep = [(0, 40.0), (2, 44.0), (4, 46.0), (8, 52.0)]
        self.assertAlmostEqual(datasheet_plots.smallest_capacitance(sweep), 3.0)
        self.assertAlmostEqual(datasheet_plots.smallest_capacitance(list(reversed(sweep))), 3.0)

    def test_margin_missed_at_the_end(self):
        self.assertIsNone(datasheet_plots.smallest_capacitance([(0, 50.0), (10, 44.0)]))

    def test_empty_sweep(self):
        with self.assertRaises(ValueError):
            datasheet_plots.smallest_capacitance([])


class Arithmetic(unittest.TestCase):
    ROWS = [{"charge_pc": 0.1, "transistor_ns": 7.82, "icarus_ns": 7.60, "verilator_ns": 7.70},
            {"charge_pc": 2.0, "transistor_ns": 4.76, "icarus_ns": 5.06, "verilator_ns": 4.86}]

    def test_model_errors_are_model_minus_transistors(self):
        icarus, verilator = datasheet_plots.model_errors(self.ROWS)
        for got, want in zip(icarus + verilator, [-0.22, 0.30, -0.12, 0.10]):
            self.assertAlmostEqual(got, want)

    def test_worst_error_keeps_its_sign_in_either_order(self):
        self.assertAlmostEqual(datasheet_plots.worst_error(self.ROWS), 0.30)
        self.assertAlmostEqual(datasheet_plots.worst_error(list(reversed(self.ROWS))), 0.30)
        late = [dict(row, icarus_ns=row["transistor_ns"], verilator_ns=row["transistor_ns"] - 0.4)
                for row in self.ROWS]
        self.assertAlmostEqual(datasheet_plots.worst_error(late), -0.4)

    def test_walk(self):
        self.assertAlmostEqual(datasheet_plots.walk([7.82, 4.76, 5.84]), 3.06)
        self.assertAlmostEqual(datasheet_plots.walk([4.76, 7.82]), 3.06)

    def test_window_is_relative_to_the_pulse_start(self):
        time = [1.9e-6, 1.995e-6, 2.0e-6, 2.01675e-6, 2.2e-6]
        values = [0.0, -0.015, -0.015, 0.116, -0.015]
        points = datasheet_plots.window(time, values, 2e-6)
        self.assertEqual(len(points), 3)
        self.assertAlmostEqual(points[0][0], -5.0)
        self.assertAlmostEqual(points[2][0], 16.75)
        self.assertAlmostEqual(points[2][1], 116.0)


class Readers(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = self.path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    def test_figures(self):
        log = self.write("run.log", "enc_20pf_e = 3.5941e+03\nnoise = garbled\nenc_50pf_e = 4730.2\n"
                                    "baseline            =  -7.787292e-02 from=  5.0e-08\n")
        found = datasheet_plots.figures(log)
        self.assertEqual(datasheet_plots.required(found, ["enc_50pf_e", "enc_20pf_e"], log), [4730.2, 3594.1])
        self.assertNotIn("noise", found)
        self.assertNotIn("baseline", found)

    def test_missing_figure_fails(self):
        log = self.write("run.log", "enc_20pf_e = 3594.1\nenc_50pf_e = nan\n")
        with self.assertRaises(datasheet_plots.PlotError):
            datasheet_plots.required(datasheet_plots.figures(log), ["enc_20pf_e", "enc_50pf_e"], log)
        with self.assertRaises(datasheet_plots.PlotError):
            datasheet_plots.required(datasheet_plots.figures(log), ["enc_100pf_e"], log)

    def test_missing_log_fails(self):
        with self.assertRaises(datasheet_plots.PlotError):
            datasheet_plots.figures(self.path / "absent.log")

    def test_columns(self):
        data = self.write("wave.txt", " time shaped hit_v\n 0 -1.5e-02 0\n 1e-9 2.0e-02 1.8\n")
        self.assertEqual(datasheet_plots.columns(data, ("hit_v", "time")), [[0.0, 1.8], [0.0, 1e-9]])

    def test_garbled_columns_fail(self):
        for text in (" time shaped\n 0 1\n 1e-9\n", " time shaped\n 0 x\n 1 2\n", " time other\n 0 1\n 1 2\n", ""):
            with self.subTest(text=text), self.assertRaises(datasheet_plots.PlotError):
                datasheet_plots.columns(self.write("wave.txt", text), ("time", "shaped"))

    def test_hit_times(self):
        original = datasheet_plots.RUNS
        datasheet_plots.RUNS = self.path
        try:
            with self.assertRaises(datasheet_plots.PlotError):
                datasheet_plots.read_hit_times("tt")
            folder = "gasdpet.sim.model/spec/model/tt"
            self.write(f"{folder}/hit_times.csv", "charge_pc,icarus_ns,transistor_ns,verilator_ns\n0.1,7.8,7.9,7.8\n")
            with self.assertRaises(datasheet_plots.PlotError):
                datasheet_plots.read_hit_times("tt")
            self.write(f"{folder}/hit_times.csv", "charge_pc,transistor_ns,icarus_ns,verilator_ns\n0.1,7.82,7.9,7.91\n")
            path, rows = datasheet_plots.read_hit_times("tt")
            self.assertEqual(rows, [{"charge_pc": 0.1, "transistor_ns": 7.82, "icarus_ns": 7.9, "verilator_ns": 7.91}])
            self.write(f"{folder}/hit_times.csv", "charge_pc,transistor_ns,icarus_ns,verilator_ns\n0.1,7.82,,7.91\n")
            with self.assertRaises(datasheet_plots.PlotError):
                datasheet_plots.read_hit_times("tt")
        finally:
            datasheet_plots.RUNS = original

    def test_newer_hit_times_win(self):
        original = datasheet_plots.RUNS
        datasheet_plots.RUNS = self.path
        header = "charge_pc,transistor_ns,icarus_ns,verilator_ns\n"
        try:
            single = self.write("gasdpet.sim.model/spec/model/ss_cold/hit_times.csv", header + "0.1,8.66,8.9,8.9\n")
            whole = self.write("gasdpet/spec/model/ss_cold/hit_times.csv", header + "0.1,8.66,8.7,8.7\n")
            for older, newer, icarus in ((single, whole, 8.7), (whole, single, 8.9)):
                os.utime(older, (1000, 1000))
                os.utime(newer, (2000, 2000))
                path, rows = datasheet_plots.read_hit_times("ss_cold")
                self.assertEqual((path, rows[0]["icarus_ns"]), (newer, icarus))
        finally:
            datasheet_plots.RUNS = original

    def test_unknown_plot(self):
        self.assertEqual(datasheet_plots.main(["pulse"]), 2)


class Drawing(unittest.TestCase):
    """Draws the hit-time plot from a case file, which needs matplotlib."""

    CASE = Path(__file__).resolve().parent / "cases" / "datasheet" / "hit_times.csv"

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.path = Path(self.directory.name)
        self.saved = datasheet_plots.RUNS, datasheet_plots.OUTPUT
        datasheet_plots.RUNS = self.path / "runs"
        datasheet_plots.OUTPUT = self.path / "plots"

    def tearDown(self):
        datasheet_plots.RUNS, datasheet_plots.OUTPUT = self.saved
        self.directory.cleanup()

    def place(self, corners):
        for corner in corners:
            folder = datasheet_plots.RUNS / "gasdpet.sim.model" / "spec" / "model" / corner
            folder.mkdir(parents=True)
            (folder / "hit_times.csv").write_text(self.CASE.read_text())

    def test_hit_time_is_drawn_and_says_its_generator(self):
        self.place(datasheet_plots.CORNERS)
        self.assertEqual(datasheet_plots.main(["hit_time"]), 0)
        picture = (datasheet_plots.OUTPUT / "hit_time.png").read_bytes()
        self.assertEqual(picture[:8], b"\x89PNG\r\n\x1a\n")
        self.assertIn(b"Generated by scripts/datasheet_plots.py", picture)

    def test_missing_corner_draws_nothing(self):
        self.place(["tt", "ff_hot"])
        self.assertEqual(datasheet_plots.main(["hit_time"]), 1)
        self.assertFalse((datasheet_plots.OUTPUT / "hit_time.png").exists())


if __name__ == "__main__":
    unittest.main()
