"""Known answers for the model's fitting script."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import fit_model  # noqa: E402


def write_table(path, names, columns):
    rows = [" ".join(f"{value:.9g}" for value in row) for row in zip(*columns)]
    Path(path).write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


class Edges(unittest.TestCase):
    def test_crossing_is_interpolated(self):
        time = np.arange(0, 10, 1.0)
        self.assertAlmostEqual(fit_model.crossing_time(time, time * 2.0, 5.0), 2.5)

    def test_no_crossing(self):
        time = np.arange(0, 10, 1.0)
        self.assertIsNone(fit_model.crossing_time(time, -time, 1.0))

    def test_pole_step_response(self):
        step = np.ones(1000)
        out = fit_model.pole(step, 5.0)
        # 5 ns is 50 steps, so the response is 1 - e^-1 there
        self.assertAlmostEqual(out[49], 1 - math.exp(-1), places=3)

    def test_unit_peak_scales_with_nothing_but_shape(self):
        shape = [3.0, 5.0, 0.8, 3.0, 0.5]
        model, _ = fit_model.shaper(2.0, shape, 1.25, 100.0, 3000)
        self.assertAlmostEqual(model.max(), 2.5, places=2)

    def test_falling_crossing_after_the_peak(self):
        time = np.arange(0, 10, 1.0)
        value = np.array([0, 2, 4, 6, 8, 6, 4, 2, 0, -2], float)
        self.assertAlmostEqual(fit_model.falling_time(time, value, 5.0), 5.5)
        self.assertIsNone(fit_model.falling_time(time, value, -3.0))


class Pair(unittest.TestCase):
    def test_unit_gain_at_dc(self):
        out = fit_model.pair(np.ones(3000), 5.0, 0.8)
        self.assertAlmostEqual(out[-1], 1.0, places=6)

    def test_impulse_follows_the_continuous_pair(self):
        # h(t) = w^2 / w_d e^(-w t / 2Q) sin(w_d t), sampled, for a unit area impulse
        tau, quality = 5.0, 0.8
        impulse = np.zeros(1000)
        impulse[0] = 1.0 / fit_model.STEP_NS
        out = fit_model.pair(impulse, tau, quality)
        time = np.arange(1000) * fit_model.STEP_NS
        turn = np.sqrt(1 - 0.25 / quality ** 2) / tau
        wanted = np.exp(-time / (2 * quality * tau)) * np.sin(turn * time) / (tau ** 2 * turn)
        self.assertLess(np.max(np.abs(out - wanted)), 0.01 * wanted.max())
        self.assertLess(out.min(), -0.01 * out.max())

    def test_overdamped_pair_fails(self):
        with self.assertRaises(fit_model.FitError):
            fit_model.pair(np.ones(100), 5.0, 0.5)


class OutputPole(unittest.TestCase):
    def test_small_signal_is_the_plain_pole(self):
        pulse = np.zeros(2000)
        pulse[100:300] = 1e-3
        plain = fit_model.pole(pulse, 3.0)
        slowed = fit_model.output_pole(pulse, 3.0, 0.5)
        self.assertLess(np.max(np.abs(plain - slowed)), 1e-8)

    def test_large_signal_falls_later(self):
        # dv/dt = -v / (tau (1 + 4 v^2)) takes tau (ln 2 + 1.5) from 1 V to 0.5 V
        step = np.zeros(3000)
        step[:1500] = 1.0
        time = np.arange(3000) * fit_model.STEP_NS - 150.0
        slowed = fit_model.output_pole(step, 3.0, 0.5)
        plain = fit_model.pole(step, 3.0)
        self.assertAlmostEqual(fit_model.falling_time(time, plain, 0.5), 3.0 * math.log(2), delta=0.1)
        self.assertAlmostEqual(fit_model.falling_time(time, slowed, 0.5), 3.0 * (math.log(2) + 1.5), delta=0.1)


class Comparator(unittest.TestCase):
    def synthesise(self, folder, fixed, tau, trip, falling=False):
        step = 0.05
        time = np.arange(0, 4200, step)
        drive = np.full(len(time), -0.02)
        node = np.full(len(time), -0.02)
        output = np.zeros(len(time))
        for k, overdrive in enumerate(fit_model.OVERDRIVES_MV):
            start = fit_model.COMP_FIRST_NS + k * fit_model.COMP_PERIOD_NS
            high = (time >= start) & (time < start + fit_model.COMP_HIGH_NS)
            drive[high] = overdrive * 1e-3
            age = time[high] - start
            node[high] = -0.02 + (overdrive * 1e-3 + 0.02) * (1 - np.exp(-age / 0.8))
            grid, sampled = fit_model.resample(time * 1e-9, node, start - 30, start + fit_model.COMP_HIGH_NS)
            fire = fit_model.comparator_fire(grid, sampled, trip, tau) + fixed
            after = (time >= fire) & (time < start + fit_model.COMP_HIGH_NS + 50)
            output[after] = 1.0
            node[(time >= fire) & high] += 0.003
        if falling:
            output = 1.0 - output
        path = Path(folder) / "comparator.txt"
        write_table(path, ["time", "drive", "node", "output"], [time * 1e-9, drive, node, output])
        return fit_model.read_table(path, ["drive", "node", "output"])

    def test_recovers_a_known_comparator(self):
        with tempfile.TemporaryDirectory() as folder:
            table = self.synthesise(folder, 1.2, 0.6, -0.001)
            result = fit_model.fit_comparator(table)
        self.assertAlmostEqual(result["delay_ns"], 1.2, delta=0.1)
        self.assertAlmostEqual(result["tau_ns"], 0.6, delta=0.05)
        self.assertAlmostEqual(result["trip_v"], -0.001, delta=0.0002)
        self.assertAlmostEqual(result["node_shift_v"], 0.003, delta=0.0003)
        self.assertLess(result["residual_ns"], 0.05)

    def test_inverted_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            table = self.synthesise(folder, 1.2, 0.6, -0.001, falling=True)
            with self.assertRaises(fit_model.FitError):
                fit_model.fit_comparator(table)


class Hysteresis(unittest.TestCase):
    def sweep(self, trip, release, chatter=False):
        """The sweep deck's setting from 50 down to -60 mV and back, with HIT a comparator of known points."""
        time = np.arange(0, 8300, 1.0)
        setting = np.interp(time, [0, 1000, 4500, 4700, 8200, 8300], [0.05, 0.05, -0.06, -0.06, 0.05, 0.05])
        output = np.zeros(len(time))
        state = 0.0
        for k, level in enumerate(setting):
            if state == 0.0 and level <= trip:
                state = 1.0
            elif state == 1.0 and level >= release:
                state = 0.0
            output[k] = state
        if chatter:
            output[3000:3010] = 1.0 - output[3000:3010]
        return {"time": time * 1e-9, "setting": setting, "output": output}

    def test_known_points(self):
        result = fit_model.fit_hysteresis(self.sweep(-0.001, 0.02), 0.13)
        self.assertAlmostEqual(result["trip_setting_v"], -0.001, delta=0.0001)
        self.assertAlmostEqual(result["release_setting_v"], 0.02, delta=0.0001)
        self.assertAlmostEqual(result["hysteresis_v"], 0.13 * 0.021, delta=2e-5)

    def test_from_a_file(self):
        table = self.sweep(0.0, 0.01)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sweep.txt"
            write_table(path, ["time", "setting", "output"], [table["time"], table["setting"], table["output"]])
            result = fit_model.fit_hysteresis(fit_model.read_table(path, ["setting", "output"]), 0.1)
        self.assertAlmostEqual(result["hysteresis_v"], 0.001, delta=2e-5)

    def test_chatter_fails(self):
        with self.assertRaises(fit_model.FitError):
            fit_model.fit_hysteresis(self.sweep(-0.001, 0.02, chatter=True), 0.13)

    def test_no_trip_fails(self):
        with self.assertRaises(fit_model.FitError):
            fit_model.fit_hysteresis(self.sweep(-0.08, -0.07), 0.13)

    def test_stuck_high_fails(self):
        with self.assertRaises(fit_model.FitError):
            fit_model.fit_hysteresis(self.sweep(-0.001, 0.08), 0.13)

    def test_missing_or_garbled_sweep_fails(self):
        with self.assertRaises(fit_model.FitError):
            fit_model.read_table("/nonexistent/sweep.txt", ["setting", "output"])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sweep.txt"
            path.write_text("time setting output\n0 0.05 0\n1e-9 0.05 nan\n2e-9 0.05 0\n")
            with self.assertRaises(fit_model.FitError):
                fit_model.read_table(path, ["setting", "output"])
            path.write_text("time setting\n0 0.05\n1e-9 0.05\n2e-9 0.05\n")
            with self.assertRaises(fit_model.FitError):
                fit_model.read_table(path, ["setting", "output"])

    def test_sweep_settings(self):
        channel = {"rest_low_v": -0.015, "rest_high_v": -0.028, "offset_v": 0.1, "rest_walk_v": -0.015}
        low, high = fit_model.sweep_settings(channel)
        self.assertAlmostEqual(low, 0.1 + (-0.015 + 0.009) / 0.13, places=9)
        self.assertAlmostEqual(high, 0.1 + (-0.015 - 0.006) / 0.13, places=9)
        with self.assertRaises(fit_model.FitError):
            fit_model.sweep_settings({**channel, "rest_high_v": -0.01})


class Shape(unittest.TestCase):
    SHAPE = [3.0, 5.0, 0.8, 3.0, 1.0]
    GAIN = 1.2
    CLIP_V = 1.5
    SLEW_V_NS = 0.06
    SLOW_V = 0.9

    @classmethod
    def response(cls, stuck=False):
        """The channel deck's response traces for a model of known shape, clip, slew and slowing."""
        length = int(300 / fit_model.STEP_NS)
        small, small_sense = fit_model.shaper(0.05, cls.SHAPE, cls.GAIN, cls.CLIP_V, length, cls.SLOW_V,
                                              None, cls.SLEW_V_NS)
        large, large_sense = fit_model.shaper(2.0, cls.SHAPE, cls.GAIN, cls.CLIP_V, length, cls.SLOW_V,
                                              None, cls.SLEW_V_NS)
        if stuck:
            large[int(20 / fit_model.STEP_NS):] = large.max()
        time = np.arange(0, 2900, fit_model.STEP_NS)
        shaped = np.zeros(len(time))
        sense = np.zeros(len(time))
        for start, pulse, amplifier in ((fit_model.GAIN_START_NS, small, small_sense),
                                        (fit_model.CLIP_START_NS, large, large_sense)):
            index = int(round(start / fit_model.STEP_NS))
            shaped[index:index + length] += pulse
            sense[index:index + length] += amplifier
        return {"time": time * 1e-9, "shaped": shaped, "sense": sense}, small.max() / 50 * 1e3

    @classmethod
    def setUpClass(cls):
        response, cls.gain = cls.response()
        cls.output_pole = fit_model.fit_output_pole(response)
        cls.result = fit_model.fit_shape(response, cls.gain, cls.output_pole["tau_ns"])
        cls.overload = fit_model.fit_overload(cls.result, cls.gain)

    def test_recovers_the_output_pole(self):
        self.assertAlmostEqual(self.output_pole["tau_ns"], 3.0, delta=0.05)
        self.assertLess(self.output_pole["rms_mv"], 0.1)

    def test_recovers_the_pole_pair(self):
        tau_in, pair_tau, pair_q, tau_out, delay = self.result["shape"]
        self.assertAlmostEqual(pair_tau, 5.0, delta=0.15)
        self.assertAlmostEqual(pair_q, 0.8, delta=0.02)
        self.assertAlmostEqual(tau_in, 3.0, delta=0.1)
        self.assertEqual(tau_out, self.output_pole["tau_ns"])
        self.assertAlmostEqual(delay, 1.0, delta=0.05)
        self.assertLess(self.result["residual_ns"], 0.05)
        self.assertLess(self.result["pulse_rms_mv"], 0.1)
        self.assertGreater(self.result["undershoot_mv"], 1.0)

    def test_recovers_clip_slew_and_slowing(self):
        self.assertAlmostEqual(self.overload["clip_v"], self.CLIP_V, delta=0.03)
        self.assertAlmostEqual(self.overload["slew_v_ns"], self.SLEW_V_NS, delta=0.005)
        self.assertAlmostEqual(self.overload["slow_v"], self.SLOW_V, delta=0.1)
        self.assertLess(self.overload["residual_ns"], 0.1)

    def test_fitted_large_pulse_falls_in_place(self):
        length = int(300 / fit_model.STEP_NS)
        wanted, _ = fit_model.shaper(2.0, self.SHAPE, self.GAIN, self.CLIP_V, length, self.SLOW_V, None, self.SLEW_V_NS)
        fitted, _ = fit_model.shaper(2.0, self.result["shape"], self.gain, self.overload["clip_v"], length,
                                     self.overload["slow_v"], None, self.overload["slew_v_ns"])
        grid = np.arange(length) * fit_model.STEP_NS
        for level in (0.012, 0.05, 0.2):
            self.assertAlmostEqual(fit_model.crossing_time(grid, fitted, level),
                                   fit_model.crossing_time(grid, wanted, level), delta=0.1)
        for level in (1.0, 0.3, 0.03, 0.015):
            self.assertAlmostEqual(fit_model.falling_time(grid, fitted, level),
                                   fit_model.falling_time(grid, wanted, level), delta=0.2)

    def test_slew_limits_the_fall_only(self):
        time = np.arange(0, 100, fit_model.STEP_NS)
        pulse = np.where((time >= 10) & (time < 50), 1.0, 0.0)
        limited = fit_model.slew_limit(pulse, 0.05)
        self.assertEqual(limited[int(10 / fit_model.STEP_NS)], 1.0)
        self.assertAlmostEqual(limited[int(60 / fit_model.STEP_NS)], 0.5, delta=0.006)
        self.assertEqual(limited[int(75 / fit_model.STEP_NS)], 0.0)
        self.assertTrue(np.array_equal(fit_model.slew_limit(pulse, math.inf), pulse))

    def test_output_pole_of_an_inverted_or_missing_sense_fails(self):
        response, _ = self.response()
        with self.assertRaises(fit_model.FitError):
            fit_model.fit_output_pole({**response, "sense": -response["sense"]})
        with self.assertRaises(fit_model.FitError):
            fit_model.fit_output_pole({**response, "sense": np.zeros(len(response["time"]))})
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "response.txt"
            write_table(path, ["time", "shaped"], [response["time"], response["shaped"]])
            with self.assertRaises(fit_model.FitError):
                fit_model.read_table(path, ["shaped", "sense"])

    def test_large_pulse_that_never_falls_fails(self):
        response, gain = self.response(stuck=True)
        result = dict(self.result)
        grid, large = fit_model.resample(response["time"], response["shaped"], fit_model.CLIP_START_NS,
                                         fit_model.CLIP_START_NS + 300)
        result.update(large=large, grid=grid - fit_model.CLIP_START_NS, clip_top_v=float(large.max()))
        with self.assertRaises(fit_model.FitError):
            fit_model.fit_overload(result, gain)

    def test_small_pulse_that_never_falls_fails(self):
        response, gain = self.response()
        shaped = response["shaped"].copy()
        time_ns = response["time"] * 1e9
        late = (time_ns > fit_model.GAIN_START_NS + 20) & (time_ns < fit_model.CLIP_START_NS)
        shaped[late] = shaped[(time_ns >= fit_model.GAIN_START_NS) & (time_ns < fit_model.CLIP_START_NS)].max()
        with self.assertRaises(fit_model.FitError):
            fit_model.fit_shape({**response, "shaped": shaped}, gain)


class Preamp(unittest.TestCase):
    SHAPE = [3.0, 5.0, 0.8, 3.0, 1.0]
    SATURATION = (3.5, 50.0, 900.0)
    REST_V = 0.6

    @classmethod
    def table(cls, saturation=SATURATION, sign=1.0):
        """The channel deck's input node for the 10 and 100 pC pulses of a preamplifier of known saturation."""
        time = np.arange(0, 4500, fit_model.STEP_NS)
        node = np.full(len(time), cls.REST_V)
        for charge, start, span in fit_model.LARGE_PULSES:
            index = int(round(start / fit_model.STEP_NS))
            length = int(span / fit_model.STEP_NS)
            current = fit_model.detector_current(charge, cls.SHAPE[4], length)
            _, left = fit_model.preamp(current, cls.SHAPE[0], saturation)
            node[index:index + length] -= sign * left / fit_model.DETECTOR_PF
        return {"time": time * 1e-9, "largeinput": node}

    @classmethod
    def setUpClass(cls):
        cls.result = fit_model.fit_preamp(cls.table(), cls.SHAPE)

    def test_linear_preamplifier_is_the_input_pole(self):
        current = fit_model.detector_current(0.05, 1.0, 2000)
        taken, left = fit_model.preamp(current, 3.0, (3.5, 50.0, 900.0))
        self.assertLess(np.max(np.abs(taken - fit_model.pole(current, 3.0))), 1e-4 * taken.max())
        self.assertLess(left.max(), 0.05)

    def test_saturated_preamplifier_conserves_charge(self):
        # what reaches the shaper and what Rf drains from the input node add up to the pulse
        current = fit_model.detector_current(20.0, 1.0, 20000)
        taken, left = fit_model.preamp(current, 3.0, (3.5, 50.0, math.inf))
        self.assertAlmostEqual(np.sum(taken) * fit_model.STEP_NS + left[-1], np.sum(current) * fit_model.STEP_NS, delta=1e-6)
        # pinned at 3.5 pC, the loop takes 3.5 pC / 50 ns
        self.assertAlmostEqual(taken[int(100 / fit_model.STEP_NS)], 0.07, delta=0.001)

    def test_pinned_input_node_drains_with_its_own_time_constant(self):
        # Cf never lets go, so only Rf's drain of the input node is left: 10 pC decays as e^(-t / 900 ns)
        current = fit_model.detector_current(10.0, 0.0, 10000)
        _, left = fit_model.preamp(current, 3.0, (2.0, math.inf, 900.0))
        step = int(300 / fit_model.STEP_NS)
        self.assertAlmostEqual(left[2 * step] / left[step], math.exp(-300 / 900), places=4)
        self.assertAlmostEqual(left[step], 8.0 * math.exp(-300 / 900), delta=0.15)

    def test_recovers_a_known_preamplifier(self):
        self.assertAlmostEqual(self.result["saturated_pc"], 3.5, delta=0.1)
        self.assertAlmostEqual(self.result["feedback_ns"], 50.0, delta=2.5)
        self.assertAlmostEqual(self.result["drain_ns"], 900.0, delta=45.0)
        self.assertLess(self.result["residual_pct"], 0.5)

    def test_input_node_that_rises_fails(self):
        with self.assertRaises(fit_model.FitError):
            fit_model.fit_preamp(self.table(sign=-1.0), self.SHAPE)

    def test_linear_preamplifier_fails(self):
        with self.assertRaises(fit_model.FitError):
            fit_model.fit_preamp(self.table(saturation=(1000.0, 50.0, 900.0)), self.SHAPE)

    def test_input_node_that_never_recovers_fails(self):
        table = self.table()
        time_ns = table["time"] * 1e9
        table["largeinput"][time_ns > 2700] = table["largeinput"].min()
        with self.assertRaises(fit_model.FitError):
            fit_model.fit_preamp(table, self.SHAPE)

    def test_missing_or_garbled_input_fails(self):
        table = self.table()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "large.txt"
            write_table(path, ["time", "largeshaped"], [table["time"], table["largeinput"]])
            with self.assertRaises(fit_model.FitError):
                fit_model.read_table(path, ["largeinput"])
            path.write_text("time largeinput\n0 0.6\n1e-10 nan\n2e-10 0.6\n")
            with self.assertRaises(fit_model.FitError):
                fit_model.read_table(path, ["largeinput"])
        with self.assertRaises(fit_model.FitError):
            fit_model.fit_preamp({"time": table["time"][:1000], "largeinput": table["largeinput"][:1000]}, self.SHAPE)


class Recovery(unittest.TestCase):
    SHAPE = [3.0, 5.0, 0.8, 3.0, 1.0]
    SATURATION = (3.5, 50.0, 900.0)
    RECOVER_NS = 12.0
    OVERLOAD = {"gain_mv_fc": 1.2, "clip_v": 1.5, "slow_v": 0.9, "slew_v_ns": 0.06}

    @classmethod
    def table(cls, recover_ns=None, stuck=False):
        """The large-pulse run's comparator input for a model of known recovery, on a 0.6 V rest."""
        time = np.arange(0, 4500, fit_model.STEP_NS)
        shaped = np.full(len(time), 0.6)
        for charge, start, span in fit_model.LARGE_PULSES:
            index = int(round(start / fit_model.STEP_NS))
            length = int(span / fit_model.STEP_NS)
            pulse, _ = fit_model.shaper(charge, cls.SHAPE, cls.OVERLOAD["gain_mv_fc"], cls.OVERLOAD["clip_v"], length,
                                        cls.OVERLOAD["slow_v"], (*cls.SATURATION, recover_ns or cls.RECOVER_NS),
                                        cls.OVERLOAD["slew_v_ns"])
            if stuck:
                pulse[pulse.argmax():] = pulse.max()
            shaped[index:index + length] += pulse
        return {"time": time * 1e-9, "largeshaped": shaped}

    def fit(self, table):
        return fit_model.fit_recovery(table, self.SHAPE, self.OVERLOAD["gain_mv_fc"], self.OVERLOAD["clip_v"],
                                      self.OVERLOAD["slow_v"], self.OVERLOAD["slew_v_ns"], self.SATURATION)

    def test_current_dies_away_with_its_time_constant(self):
        current = fit_model.detector_current(10.0, 0.0, 5000)
        abrupt, _ = fit_model.preamp(current, 3.0, self.SATURATION)
        held, _ = fit_model.preamp(current, 3.0, (*self.SATURATION, self.RECOVER_NS))
        flat = self.SATURATION[0] / self.SATURATION[1]
        last = int(np.nonzero(abrupt >= 0.999 * flat)[0][-1])
        self.assertGreater(last, int(50 / fit_model.STEP_NS))
        self.assertLess(np.max(np.abs(abrupt[:last + 1] - held[:last + 1])), 1e-3 * flat)
        step = int(self.RECOVER_NS / fit_model.STEP_NS)
        later = last + 2 * step
        self.assertAlmostEqual(held[later + step] / held[later], math.exp(-1.0), delta=0.01)
        self.assertLess(abrupt[later], 0.01 * held[later])

    def test_recovers_a_known_recovery(self):
        result = self.fit(self.table())
        self.assertAlmostEqual(result["recover_ns"], self.RECOVER_NS, delta=0.05 * self.RECOVER_NS)
        self.assertLess(result["residual_ns"], 0.3)
        doubled = self.fit(self.table(recover_ns=2 * self.RECOVER_NS))
        self.assertAlmostEqual(doubled["recover_ns"], 2 * self.RECOVER_NS, delta=0.1 * self.RECOVER_NS)

    def test_trace_that_never_falls_fails(self):
        with self.assertRaises(fit_model.FitError):
            self.fit(self.table(stuck=True))

    def test_missing_or_garbled_trace_fails(self):
        table = self.table()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "large.txt"
            write_table(path, ["time", "largeinput"], [table["time"], table["largeshaped"]])
            with self.assertRaises(fit_model.FitError):
                fit_model.read_table(path, ["largeinput", "largeshaped"])
            path.write_text("time largeinput largeshaped\n0 0.6 0.6\n1e-10 0.6 nan\n2e-10 0.6 0.6\n")
            with self.assertRaises(fit_model.FitError):
                fit_model.read_table(path, ["largeinput", "largeshaped"])
        with self.assertRaises(fit_model.FitError):
            self.fit({"time": table["time"][:30000], "largeshaped": table["largeshaped"][:30000]})


class Release(unittest.TestCase):
    def test_known_levels(self):
        sweep = {"trip_setting_v": 0.02, "release_setting_v": 0.04}
        trip, release = fit_model.static_levels(-0.002, 0.13, sweep)
        self.assertAlmostEqual(trip, -0.002 - 0.0026, places=9)
        self.assertAlmostEqual(release, -0.002 - 0.0052, places=9)
        self.assertLess(release, trip)


class ReleaseDelay(unittest.TestCase):
    PARAMETERS = {
        "TAU_IN_NS": 3.0, "PAIR_TAU_NS": 5.0, "PAIR_Q": 0.8, "TAU_OUT_NS": 3.0, "DELAY_NS": 1.0,
        "GAIN_MV_FC": 1.25, "CLIP_V": 1.6, "SLEW_V_NS": 0.07, "SLOW_V": 1.2, "PA_SAT_PC": 3.5, "PA_TAU_NS": 50.0,
        "PA_DRAIN_NS": 900.0, "PA_RECOVER_NS": 8.0,
        "SLOPE_V_V": 0.13, "REST_V": -0.0024, "BLR_UP_UA": 0.55, "BLR_DOWN_UA": 0.58, "BLR_HOLD_PF": 5.4,
        "BLR_GAIN": 0.26, "BLR_LOW_V": -0.9, "BLR_HIGH_V": 0.48, "COMP_TRIP_V": 0.0001, "COMP_RELEASE_V": -0.005,
        "COMP_TAU_NS": 0.75, "COMP_DELAY_NS": 0.7,
    }
    THRESHOLD_V = 0.095

    def decisions(self):
        rest = self.PARAMETERS["REST_V"] - self.PARAMETERS["SLOPE_V_V"] * self.THRESHOLD_V
        length = int(fit_model.WALK_WINDOW_NS / fit_model.STEP_NS)
        found = []
        for charge in fit_model.WALK_CHARGES_PC:
            node = rest + fit_model.channel_response(charge, self.PARAMETERS, length)
            found.append(fit_model.comparator_edges(node, self.PARAMETERS["COMP_TRIP_V"], self.PARAMETERS["COMP_RELEASE_V"],
                                                    self.PARAMETERS["COMP_TAU_NS"], self.PARAMETERS["COMP_DELAY_NS"]))
        return found

    def test_known_delay(self):
        falls = [decision + 1.3 for _, decision in self.decisions()]
        result = fit_model.fit_release(self.PARAMETERS, self.THRESHOLD_V, falls)
        self.assertAlmostEqual(result["delay_ns"], 1.3, places=6)
        self.assertLess(result["residual_ns"], 1e-6)

    def test_worst_error_is_halved_and_an_outlier_left_out(self):
        offsets = [1.0, 1.2, 1.4, 2.0, 90.0]
        falls = [decision + offset for (_, decision), offset in zip(self.decisions(), offsets)]
        result = fit_model.fit_release(self.PARAMETERS, self.THRESHOLD_V, falls)
        self.assertAlmostEqual(result["delay_ns"], 1.5, places=6)
        self.assertEqual(result["left_out"], 1)

    def test_fall_before_the_decision_fails(self):
        falls = [decision - 1.3 for _, decision in self.decisions()]
        with self.assertRaises(fit_model.FitError):
            fit_model.fit_release(self.PARAMETERS, self.THRESHOLD_V, falls)

    def test_release_lags_a_ramp_by_two_poles(self):
        # 50 mV from 10 ns, then down at 1 mV/ns through the -5 mV release level at 165 ns; each
        # pole on the grid lags a ramp by a / (1 - a) steps
        time = np.arange(0, 300, fit_model.STEP_NS)
        node = np.where(time < 10, -0.01, np.minimum(0.05, 0.05 - 0.001 * (time - 110)))
        rise, decision = fit_model.comparator_edges(node, 0.0, -0.005, 0.75, 0.7)
        self.assertGreater(rise, 10.7)
        self.assertLess(rise, 10.7 + 5 * 0.75)
        decay = math.exp(-fit_model.STEP_NS / 0.75)
        self.assertAlmostEqual(decision, 165.0 + 2 * fit_model.STEP_NS * decay / (1 - decay), delta=0.02)

    def test_response_peaks_at_its_gain(self):
        linear = {**self.PARAMETERS, "CLIP_V": 1e3, "SLEW_V_NS": 1e3, "SLOW_V": 1e3, "BLR_GAIN": 0.0}
        response = fit_model.channel_response(0.1, linear, 3000)
        self.assertAlmostEqual(response.max(), 0.125, delta=0.0005)
        restored = fit_model.channel_response(0.1, {**linear, "BLR_GAIN": 0.26}, 3000)
        # 36 ns above zero, then 24 ns below, leave the baseline about 0.4 mV low
        self.assertLess(restored[600], response[600] - 0.0003)


class Hits(unittest.TestCase):
    def test_edges_in_a_window(self):
        time = np.arange(0, 1000, 1.0)
        output = np.zeros(len(time))
        output[105:300] = 1.0
        output[400:420] = 1.0
        edges = fit_model.hit_edges(time, output, 100.0, 1000.0)
        self.assertEqual(edges["rises"], 2)
        self.assertAlmostEqual(edges["rise_ns"], 4.5)
        self.assertAlmostEqual(edges["fall_ns"], 199.5)
        self.assertEqual(fit_model.hit_edges(time, output, 500.0, 1000.0),
                         {"rises": 0, "rise_ns": None, "fall_ns": None})

    def test_high_at_the_start_fails(self):
        time = np.arange(0, 100, 1.0)
        with self.assertRaises(fit_model.FitError):
            fit_model.hit_edges(time, np.ones(len(time)), 10.0, 90.0)

    def test_width_error_in_both_orders(self):
        self.assertAlmostEqual(fit_model.width_error([100.0, 800.0], {"a": [110.0, 800.0], "b": [100.0, 760.0]}), 10.0)
        self.assertAlmostEqual(fit_model.width_error([100.0, 800.0], {"a": [100.0, 760.0], "b": [90.0, 800.0]}), 10.0)
        with self.assertRaises(fit_model.FitError):
            fit_model.width_error([100.0, 800.0], {"a": [100.0]})


class Restorer(unittest.TestCase):
    def test_gain_and_range(self):
        hold = np.arange(-0.9, 0.7, 0.025)
        sense = 0.3 * np.clip(hold, -0.5, 0.4)
        steered = np.where(sense > 0, -0.6e-6, 0.5e-6)
        result = fit_model.fit_correction({"hold": hold, "sense": sense, "steered": steered}, 0.0)
        self.assertAlmostEqual(result["gain"], 0.3, places=3)
        self.assertAlmostEqual(result["low_v"], -0.5, delta=0.03)
        self.assertAlmostEqual(result["high_v"], 0.4, delta=0.03)
        self.assertAlmostEqual(result["up_a"], 0.5e-6, delta=1e-9)
        self.assertAlmostEqual(result["down_a"], 0.6e-6, delta=1e-9)

    def test_steered_current_of_the_wrong_sign_fails(self):
        hold = np.arange(-0.9, 0.7, 0.025)
        sense = 0.3 * hold
        steered = np.where(sense > 0, 0.6e-6, -0.5e-6)
        with self.assertRaises(fit_model.FitError):
            fit_model.fit_correction({"hold": hold, "sense": sense, "steered": steered}, 0.0)

    def test_wrong_sign_fails(self):
        hold = np.arange(-0.9, 0.7, 0.025)
        with self.assertRaises(fit_model.FitError):
            fit_model.fit_correction({"hold": hold, "sense": -0.3 * hold, "steered": 0.5e-6 * np.sign(hold)}, 0.0)


class Worst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        transistor = [8.0, 7.0, 6.0]
        self.assertAlmostEqual(fit_model.walk_error(transistor, {"a": [8.1, 7.0, 6.0], "b": [8.0, 7.4, 6.0]}), 0.4)
        self.assertAlmostEqual(fit_model.walk_error(transistor, {"a": [8.0, 7.4, 6.0], "b": [8.1, 7.0, 6.0]}), 0.4)
        self.assertAlmostEqual(fit_model.walk_error(transistor, {"a": [8.0, 7.0, 5.3]}), 0.7)

    def test_missing_time_fails(self):
        with self.assertRaises(fit_model.FitError):
            fit_model.walk_error([8.0, 7.0], {"a": [8.0]})


class Parameters(unittest.TestCase):
    def test_first_line_names_the_generator(self):
        parameters = {name: 1.0 for name in fit_model.PARAMETER_ORDER}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.svh"
            fit_model.write_parameters(path, parameters, "tt", "make it")
            lines = path.read_text().splitlines()
        self.assertTrue(lines[0].startswith("// Generated by scripts/fit_model.py"))
        self.assertIn("(make it)", lines[0])
        self.assertEqual(len(lines), len(fit_model.PARAMETER_ORDER) + 1)

    def test_missing_or_infinite_parameter_fails(self):
        parameters = {name: 1.0 for name in fit_model.PARAMETER_ORDER}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.svh"
            with self.assertRaises(fit_model.FitError):
                fit_model.write_parameters(path, {**parameters, "GAIN_MV_FC": math.inf}, "tt", "make it")
            del parameters["COMP_RELEASE_V"]
            with self.assertRaises(fit_model.FitError):
                fit_model.write_parameters(path, parameters, "tt", "make it")


class Inputs(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(fit_model.FitError):
            fit_model.read_table("/nonexistent/response.txt", ["shaped"])

    def test_garbled_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "t.txt"
            path.write_text("time shaped\n0 1\n1 2\n2 x\n")
            with self.assertRaises(fit_model.FitError):
                fit_model.read_table(path, ["shaped"])

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "t.txt"
            path.write_text("time shaped\n0 1\n1 2\n2 3\n")
            with self.assertRaises(fit_model.FitError):
                fit_model.read_table(path, ["sense"])

    def test_missing_and_doubled_figures(self):
        with self.assertRaises(fit_model.FitError):
            fit_model.read_figures("gain_mv_fc = 1.2\n", ["gain_mv_fc", "offset_v"])
        with self.assertRaises(fit_model.FitError):
            fit_model.read_figures("gain_mv_fc = 1.2\ngain_mv_fc = 1.3\n", ["gain_mv_fc"])
        with self.assertRaises(fit_model.FitError):
            fit_model.read_figures("gain_mv_fc = nonsense\n", ["gain_mv_fc"])
        self.assertEqual(fit_model.read_figures("gain_mv_fc = 1.25e+00\n", ["gain_mv_fc"]), {"gain_mv_fc": 1.25})


if __name__ == "__main__":
    unittest.main()
