#!/usr/bin/env python3
"""Fits the channel model's parameters to block simulations and writes them as SystemVerilog."""

import argparse
import functools
import math
import sys
from pathlib import Path

import numpy as np

STEP_NS = 0.1
PULSE_SLOW_NS = 3.0
PULSE_FAST_NS = 0.3
GAIN_CHARGE_FC = 50.0
CLIP_CHARGE_PC = 2.0
GAIN_START_NS = 2000.0
CLIP_START_NS = 2500.0
OVERDRIVES_MV = [2, 5, 10, 20, 50, 100, 200, 500]
COMP_FIRST_NS = 1000.0
COMP_PERIOD_NS = 400.0
COMP_HIGH_NS = 200.0
FIT_WINDOW_NS = 100.0
SHAPE_WEIGHT = 10.0
OVERLOAD_WINDOW_NS = 150.0
SWEEP_LOW_V = -9e-3
WALK_CHARGES_PC = [0.1, 0.2, 0.5, 1.0, 2.0]
WALK_FALLS = ["f_0p1_ns", "f_0p2_ns", "f_0p5_ns", "f_1p0_ns", "f_2p0_ns"]
WALK_WINDOW_NS = 200.0
RELEASE_SPREAD_NS = 3.0
SWEEP_HIGH_V = 6e-3
DETECTOR_PF = 150.0
LARGE_PULSES = [(10.0, 2000.0, 500.0), (100.0, 2500.0, 2000.0)]
PREAMP_LEVELS = [0.7, 0.5, 0.3, 0.2, 0.1, 0.05]
RECOVERY_LEVELS = [0.3, 0.2, 0.1, 0.05]


class FitError(Exception):
    pass


# reading

def read_table(path, columns):
    """Reads a wrdata file with a header line; returns {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise FitError(f"{path}: too short")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise FitError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise FitError(f"{path}: {len(names)} names but rows of another width")
    table = {}
    for name in columns:
        matches = [i for i, found in enumerate(names) if found == name or found.startswith(name + "#")]
        if not matches:
            raise FitError(f"{path}: no column {name}")
        table[name] = data[:, matches[0]]
    table["time"] = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: values that are not finite")
    return table


def read_figures(text, names):
    """Picks name = value lines out of ngspice output; every name must be there once."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip()
        if name in names:
            if name in found:
                raise FitError(f"{name} printed twice")
            try:
                found[name] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise FitError(f"{name}: unparsed value {parts[1].strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError("missing figures: " + ", ".join(missing))
    return found


def resample(time_s, value, start_ns, stop_ns):
    grid = np.arange(start_ns, stop_ns, STEP_NS)
    return grid, np.interp(grid, time_s * 1e9, value)


# the model's shaper, the same difference equations as model/gasdpet_channel.sv

def pole(signal, tau_ns):
    decay = math.exp(-STEP_NS / tau_ns)
    length = min(len(signal), int(12 * tau_ns / STEP_NS) + 2)
    kernel = (1 - decay) * decay ** np.arange(length)
    return np.convolve(signal, kernel)[:len(signal)]


def pair_coefficients(tau_ns, quality):
    """Per-step rotation and decay of a complex pole pair of natural frequency 1/tau_ns and quality
    factor quality, and the output scale that gives it unit gain at DC."""
    if not quality > 0.5:
        raise FitError(f"pole pair quality {quality} not above 0.5")
    damping = 0.5 / (quality * tau_ns)
    turn = math.sqrt(1.0 - 0.25 / quality ** 2) / tau_ns
    pole_z = math.exp(-damping * STEP_NS) * complex(math.cos(turn * STEP_NS), math.sin(turn * STEP_NS))
    scale = 1.0 / (1.0 / (1.0 - pole_z)).imag
    return math.exp(-damping * STEP_NS), turn * STEP_NS, scale


def pair(signal, tau_ns, quality):
    """The model's resonant section: z[n] = p z[n-1] + x[n] on a complex state, output scale Im z."""
    decay, angle, scale = pair_coefficients(tau_ns, quality)
    steps = np.arange(min(len(signal), int(40 * quality * tau_ns / STEP_NS) + 2))
    kernel = scale * decay ** steps * np.sin(angle * steps)
    return np.convolve(signal, kernel)[:len(signal)]


def detector_current(charge_pc, delay_ns, length):
    """Samples of the standard pulse (pC/ns) on the grid, arriving delay_ns after t = 0."""
    time = np.arange(length) * STEP_NS - delay_ns
    age = np.where(time >= 0, time, 0.0)
    current = charge_pc / (PULSE_SLOW_NS - PULSE_FAST_NS) * (np.exp(-age / PULSE_SLOW_NS) - np.exp(-age / PULSE_FAST_NS))
    return np.where(time >= 0, current, 0.0)


def clip(value, clip_v):
    return clip_v * np.tanh(value / clip_v)


def slew_limit(signal, rate_v_ns):
    """The amplifier's output, which may fall no faster than rate_v_ns; it rises freely."""
    if math.isinf(rate_v_ns):
        return np.array(signal, float)
    out = np.empty(len(signal))
    state = signal[0]
    for n, value in enumerate(signal):
        state = max(value, state - rate_v_ns * STEP_NS)
        out[n] = state
    return out


def output_pole(signal, tau_ns, slow_v):
    """The output pole, whose time constant grows as TAU_OUT_NS (1 + (v / SLOW_V)^2) with its own output."""
    if math.isinf(slow_v):
        return pole(signal, tau_ns)
    out = np.empty(len(signal))
    state = 0.0
    for n, value in enumerate(signal):
        decay = math.exp(-STEP_NS / (tau_ns * (1.0 + (state / slow_v) ** 2)))
        state = decay * state + (1.0 - decay) * value
        out[n] = state
    return out


def preamp(current, tau_in, saturation):
    """The preamplifier as the model steps it: returns the current that reaches the shaper and the
    charge left at the input node. The loop takes the input node's charge onto Cf with tau_in. Once
    Cf holds PA_SAT_PC the loop takes only what Rf lets off Cf, and Rf also drains the input node,
    which now moves, with PA_DRAIN_NS. When the input node has emptied, the current to the shaper
    falls from that flat level no faster than PA_RECOVER_NS allows. saturation is (PA_SAT_PC,
    PA_TAU_NS, PA_DRAIN_NS) with PA_RECOVER_NS as an optional fourth, or None for the linear
    preamplifier."""
    if saturation is None:
        return pole(current, tau_in), None
    saturated_pc, feedback_ns, drain_ns = saturation[:3]
    recover = math.exp(-STEP_NS / saturation[3]) if len(saturation) > 3 and saturation[3] > 0 else 0.0
    take = 1.0 - math.exp(-STEP_NS / tau_in)
    keep = math.exp(-STEP_NS / feedback_ns)
    drain = math.exp(-STEP_NS / drain_ns)
    out = np.empty(len(current))
    left = np.empty(len(current))
    node = feedback = held = 0.0
    for n, value in enumerate(current):
        node += value * STEP_NS
        taken = take * node
        feedback = keep * feedback + taken
        if feedback >= saturated_pc:
            taken -= feedback - saturated_pc
            feedback = saturated_pc
            node = drain * (node - taken)
            held = taken / STEP_NS
        else:
            node -= taken
            held *= recover
        out[n] = max(taken / STEP_NS, held)
        left[n] = node
    return out, left


@functools.lru_cache(maxsize=64)
def linear_chain(charge_pc, shape, length, saturation):
    """Preamplifier and pole pair for one pulse, kept because the overload fits repeat it."""
    tau_in, pair_tau, pair_q, _, delay = shape
    taken, _ = preamp(detector_current(charge_pc, delay, length), tau_in, saturation)
    return pair(taken, pair_tau, pair_q)


def shaper(charge_pc, shape, gain_mv_fc, clip_v, length, slow_v=math.inf, saturation=None, slew_v_ns=math.inf):
    """Comparator input (V) and restorer input for one pulse at t = 0, baseline at zero."""
    tau_out = shape[3]
    chain = linear_chain(float(charge_pc), tuple(float(value) for value in shape), int(length),
                         None if saturation is None else tuple(float(value) for value in saturation))
    unit = unit_peak(shape)
    sense = slew_limit(clip(gain_mv_fc / unit * chain, clip_v), slew_v_ns)
    return output_pole(sense, tau_out, slow_v), sense


def unit_peak(shape):
    tau_in, pair_tau, pair_q, tau_out, _ = shape
    length = int(400 / STEP_NS)
    chain = pole(pair(pole(detector_current(1.0, 0.0, length), tau_in), pair_tau, pair_q), tau_out)
    return chain.max()


def falling_time(time, value, level):
    """First downward crossing of level after the peak, linearly interpolated; None when there is none."""
    peak = int(np.argmax(value))
    below = np.nonzero(value[peak:] < level)[0]
    if len(below) == 0:
        return None
    k = peak + below[0]
    return time[k - 1] + (level - value[k - 1]) / (value[k] - value[k - 1]) * (time[k] - time[k - 1])


def crossing_time(time, value, level):
    """First upward crossing of level, linearly interpolated; None when there is none."""
    above = np.nonzero(value >= level)[0]
    if len(above) == 0:
        return None
    k = above[0]
    if k == 0:
        return time[0]
    return time[k - 1] + (level - value[k - 1]) / (value[k] - value[k - 1]) * (time[k] - time[k - 1])


# a plain Nelder-Mead, so that the fit needs numpy only

def minimise(cost, start, scale, iterations=600):
    points = [np.array(start, float)]
    for i in range(len(start)):
        point = np.array(start, float)
        point[i] += scale[i]
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [values[0]] + [cost(point) for point in points[1:]]
    best = int(np.argmin(values))
    return points[best], values[best]


# fits

def fit_output_pole(response):
    """TAU_OUT_NS from the 50 fC pulse at the amplifier's output (sense) and at the comparator input
    (shaped), which the output resistors' pole alone separates. Golden section on the rms error."""
    time = response["time"]
    before = (time > 1.9e-6) & (time < 1.99e-6)
    _, sense = resample(time, response["sense"] - np.mean(response["sense"][before]), GAIN_START_NS, GAIN_START_NS + FIT_WINDOW_NS)
    _, shaped = resample(time, response["shaped"] - np.mean(response["shaped"][before]), GAIN_START_NS, GAIN_START_NS + FIT_WINDOW_NS)
    top = shaped.max()
    if not top > 0 or not sense.max() > 0:
        raise FitError("the 50 fC response has no positive peak at the amplifier or the comparator")

    def error(tau_ns):
        return float(np.sqrt(np.mean((pole(sense, tau_ns) - shaped) ** 2)))

    low, high = math.log(0.2), math.log(30.0)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if error(math.exp(left)) < error(math.exp(right)):
            high = right
        else:
            low = left
    tau_ns = math.exp(0.5 * (low + high))
    if tau_ns > 25.0 or tau_ns < 0.25:
        raise FitError(f"output pole of {tau_ns:.3g} ns at the edge of its range")
    if error(tau_ns) > 0.1 * top:
        raise FitError(f"no output pole takes the amplifier's output to the comparator input ({error(tau_ns) * 1e3:.3g} mV rms)")
    return {"tau_ns": tau_ns, "rms_mv": error(tau_ns) * 1e3}


def fit_shape(response, gain_mv_fc, tau_out=None):
    """Time constants, pole pair and transit delay from the 50 fC and 2 pC responses.

    The cost is the error in time at fixed levels of the leading edge of both
    responses and of the falling edge of the 50 fC one, because the hit times
    hang on where the edges cross a level, not on volts. The voltage error over
    the whole 50 fC pulse, undershoot included, is added, so that the tail
    that the restorer and the trains see follows the transistors too. The
    output pole is linear here. SLOW_V, fitted afterwards, would lengthen it
    by 1 to 2 % at the 50 fC peak. With tau_out given, the output pole is held
    there and the other four are fitted. The 2 pC pulse's top at the amplifier's
    output (sense) is kept for the clip."""
    time = response["time"]
    shaped = response["shaped"]
    baseline = np.mean(shaped[(time > 1.9e-6) & (time < 1.99e-6)])
    grid, small = resample(time, shaped - baseline, GAIN_START_NS, GAIN_START_NS + 300)
    grid = grid - GAIN_START_NS
    _, large = resample(time, shaped - baseline, CLIP_START_NS, CLIP_START_NS + 300)
    sense = response["sense"]
    _, large_sense = resample(time, sense - np.mean(sense[(time > 1.9e-6) & (time < 1.99e-6)]),
                              CLIP_START_NS, CLIP_START_NS + 300)
    top = small.max()
    if top <= 0:
        raise FitError("the 50 fC response has no positive peak")
    peak_index = int(np.argmax(small))
    peaking_ns = grid[peak_index]
    linear_peak = gain_mv_fc * CLIP_CHARGE_PC
    large_top = large.max()

    # leading edges: 50 fC from 5 % to the peak, 2 pC from 0.3 % to a quarter of its clipped top
    small_levels = top * np.array([0.05, 0.1, 0.2, 0.35, 0.5, 0.7, 0.85, 0.95])
    large_levels = np.array([0.003, 0.005, 0.01, 0.02, 0.04, 0.1]) * linear_peak
    large_levels = large_levels[large_levels < 0.25 * large_top]
    small_times = [crossing_time(grid, small, level) for level in small_levels]
    large_times = [crossing_time(grid, large, level) for level in large_levels]

    # falling edge of 50 fC, from 95 % down to 5 %
    fall_levels = top * np.array([0.95, 0.85, 0.7, 0.5, 0.35, 0.2, 0.1, 0.05])
    fall_times = [falling_time(grid, small, level) for level in fall_levels]
    if None in small_times or None in large_times or None in fall_times:
        raise FitError("a response never reaches its fitting levels")
    length = int(FIT_WINDOW_NS / STEP_NS)
    model_grid = np.arange(length) * STEP_NS
    wanted_pulse = small[:length]

    def edge_error(shape):
        model_small, _ = shaper(GAIN_CHARGE_FC * 1e-3, shape, gain_mv_fc, 10.0, length)
        model_large, _ = shaper(CLIP_CHARGE_PC, shape, gain_mv_fc, 10.0, length)
        error = 0.0
        edges = ((small_levels, small_times, model_small, crossing_time),
                 (large_levels, large_times, model_large, crossing_time),
                 (fall_levels, fall_times, model_small, falling_time))
        for levels, times, model, find in edges:
            for level, wanted in zip(levels, times):
                got = find(model_grid, model, level)
                error += 100.0 if got is None else (got - wanted) ** 2
        return error, model_small

    # The voltage term is the squared error integrated over the pulse in ns,
    # relative to the peak, so that it weighs like a time error.
    def full(point):
        return list(point) if tau_out is None else [point[0], point[1], point[2], tau_out, point[3]]

    def cost(point):
        shape = full(point)
        tau_in, pair_tau, pair_q, tau_out_ns, delay = shape
        if min(tau_in, pair_tau, tau_out_ns) < 0.2 or not 0.51 < pair_q < 5 or not 0 <= delay <= 5:
            return 1e9
        error, model_small = edge_error(shape)
        return error + SHAPE_WEIGHT * np.sum((model_small - wanted_pulse) ** 2) * STEP_NS / top ** 2

    start, scale = [3.0, 5.0, 0.8, 3.0, 1.0], [1.0, 1.0, 0.2, 1.0, 0.3]
    if tau_out is not None:
        start, scale = [3.0, 5.0, 0.8, 1.0], [1.0, 1.0, 0.2, 0.3]
    best, residual = minimise(cost, start, scale, iterations=600)
    best, residual = minimise(cost, best, [value * 0.3 for value in scale], iterations=300)
    best = full(best)
    edges, model_small = edge_error(best)
    edge_count = len(small_levels) + len(large_levels) + len(fall_levels)
    return {"shape": [float(value) for value in best], "residual_ns": math.sqrt(edges / edge_count),
            "pulse_rms_mv": float(np.sqrt(np.mean((model_small - wanted_pulse) ** 2)) * 1e3),
            "undershoot_mv": float(-small[peak_index:].min() * 1e3),
            "peaking_ns": float(peaking_ns), "clip_top_v": float(large_top), "large": large, "grid": grid,
            "sense_top_v": float(large_sense.max())}


def fit_clip(shape_fit, gain_mv_fc, saturation=None):
    """CLIP_V that gives the amplifier's output (sense) its clipped top in the 2 pC response. The clip
    sits ahead of the slew and the output pole, so neither moves it."""
    wanted = shape_fit["sense_top_v"]
    length = int(OVERLOAD_WINDOW_NS / STEP_NS)
    low, high = 0.05, 5.0
    for _ in range(30):
        middle = 0.5 * (low + high)
        _, sense = shaper(CLIP_CHARGE_PC, shape_fit["shape"], gain_mv_fc, middle, length, math.inf, saturation)
        if sense.max() > wanted:
            high = middle
        else:
            low = middle
    if high > 4.9:
        raise FitError("the 2 pC response is not clipped")
    return 0.5 * (low + high)


def fit_overload(shape_fit, gain_mv_fc, saturation=None):
    """CLIP_V from the amplifier's clipped top in the 2 pC response, then SLEW_V_NS and SLOW_V from
    the times at which the comparator input's fall crosses fixed fractions of its own top, down to
    1 %, where the comparator releases."""
    large = shape_fit["large"]
    grid = shape_fit["grid"]
    top = shape_fit["clip_top_v"]
    levels = top * np.array([0.7, 0.5, 0.3, 0.1, 0.03, 0.01])
    wanted = [falling_time(grid, large, level) for level in levels]
    if None in wanted:
        raise FitError("the 2 pC response does not fall back through its fitting levels")
    length = int(OVERLOAD_WINDOW_NS / STEP_NS)
    model_grid = np.arange(length) * STEP_NS
    clip_v = fit_clip(shape_fit, gain_mv_fc, saturation)

    def cost(point):
        log_slew, log_slow = point
        if not -3.0 < log_slew < 1.0 or not -1.0 < log_slow < 1.5:
            return 1e9
        model, _ = shaper(CLIP_CHARGE_PC, shape_fit["shape"], gain_mv_fc, clip_v, length, 10.0 ** log_slow,
                          saturation, 10.0 ** log_slew)
        error = 0.0
        for level, time in zip(levels, wanted):
            got = falling_time(model_grid, model, level)
            error += 100.0 if got is None else (got - time) ** 2
        return error

    best, residual = None, None
    for start in ([-1.0, 0.0], [-1.3, 0.3], [-0.7, -0.3]):
        point, value = minimise(cost, start, [0.2, 0.2], iterations=60)
        if residual is None or value < residual:
            best, residual = point, value
    best, residual = minimise(cost, best, [0.05, 0.05], iterations=40)
    if residual >= 100.0:
        raise FitError("no slew and slowing make the 2 pC response fall through its levels")
    return {"clip_v": clip_v, "slew_v_ns": 10.0 ** best[0], "slow_v": 10.0 ** best[1],
            "residual_ns": math.sqrt(residual / len(levels))}


def final_fall(time, value, level):
    """Last downward crossing of level, linearly interpolated; None when the trace ends above it."""
    above = np.nonzero(value >= level)[0]
    if len(above) == 0 or above[-1] == len(value) - 1:
        return None
    k = above[-1]
    return time[k] + (level - value[k]) / (value[k + 1] - value[k]) * (time[k + 1] - time[k])


def fit_recovery(table, shape, gain_mv_fc, clip_v, slow_v, slew_v_ns, saturation):
    """PA_RECOVER_NS from the comparator input's final fall after the 10 and 100 pC pulses, in time at
    fixed fractions of each pulse's top. The input node empties when the fitted saturation says, but
    the shaper's input current dies away more slowly on the transistors, so their output holds up
    for some nanoseconds longer. Golden section on the log of the time constant."""
    time_ns = table["time"] * 1e9
    rest = np.mean(table["largeshaped"][(time_ns > LARGE_PULSES[0][1] - 100) & (time_ns < LARGE_PULSES[0][1] - 5)])
    pulses = []
    for charge, start, span in LARGE_PULSES:
        grid, node = resample(table["time"], table["largeshaped"] - rest, start, start + span)
        grid = grid - start
        levels = node.max() * np.array(RECOVERY_LEVELS)
        times = [final_fall(grid, node, level) for level in levels]
        if None in times:
            raise FitError(f"the comparator input does not fall back within {span:g} ns of the {charge:g} pC pulse")
        pulses.append((charge, grid, levels, times))

    def error(log_recover):
        total = 0.0
        for charge, grid, levels, times in pulses:
            model, _ = shaper(charge, shape, gain_mv_fc, clip_v, len(grid), slow_v,
                              (*saturation, 10.0 ** log_recover), slew_v_ns)
            for level, wanted in zip(levels, times):
                got = final_fall(grid, model, level)
                total += 1e4 if got is None else (got - wanted) ** 2
        return total

    low, high = -1.0, 2.5
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    left_cost, right_cost = error(left), error(right)
    for _ in range(20):
        if left_cost < right_cost:
            high, right, right_cost = right, left, left_cost
            left = high - ratio * (high - low)
            left_cost = error(left)
        else:
            low, left, left_cost = left, right, right_cost
            right = low + ratio * (high - low)
            right_cost = error(right)
    log_recover = 0.5 * (low + high)
    if log_recover > 2.45:
        raise FitError("the shaper's current after saturation needs a recovery beyond 280 ns")
    count = sum(len(levels) for _, _, levels, _ in pulses)
    return {"recover_ns": 10.0 ** log_recover, "residual_ns": math.sqrt(error(log_recover) / count)}


def fit_preamp(table, shape):
    """PA_SAT_PC, PA_TAU_NS and PA_DRAIN_NS from the input node during the 10 and 100 pC pulses.

    The charge left at the input node is DETECTOR_PF times the node's drop from its rest. The cost
    is the error in time at which that charge falls through fixed fractions of its top, as a
    fraction of the last crossing's time, so that both pulses weigh alike. These times set how long
    the preamplifier stays saturated, and with it HIT's width."""
    tau_in, delay = shape[0], shape[4]
    time_ns = table["time"] * 1e9
    rest = np.mean(table["largeinput"][(time_ns > LARGE_PULSES[0][1] - 100) & (time_ns < LARGE_PULSES[0][1] - 5)])
    pulses = []
    for charge, start, span in LARGE_PULSES:
        grid, node = resample(table["time"], table["largeinput"], start, start + span)
        left = DETECTOR_PF * (rest - node)
        top = left.max()
        if not top > 0.05 * charge:
            raise FitError(f"the input node holds only {top:.3g} pC of the {charge:g} pC pulse, so the preamplifier never saturates")
        levels = top * np.array(PREAMP_LEVELS)
        times = [falling_time(grid - start, left, level) for level in levels]
        if None in times:
            raise FitError(f"the input node does not recover within {span:g} ns of the {charge:g} pC pulse")
        if times[-1] < 10 * tau_in:
            raise FitError(f"the input node recovers {times[-1]:.3g} ns after the {charge:g} pC pulse, "
                           "too soon for a saturated preamplifier")
        pulses.append((levels, times, detector_current(charge, delay, len(grid)), grid - start))

    def error(saturation):
        total = 0.0
        for levels, times, current, grid in pulses:
            _, left = preamp(current, tau_in, saturation)
            for level, wanted in zip(levels, times):
                got = falling_time(grid, left, level)
                total += 1.0 if got is None else ((got - wanted) / times[-1]) ** 2
        return total

    def cost(point):
        saturated_pc, feedback_ns, drain_ns = point
        if saturated_pc < 0.1 or feedback_ns < 1.0 or drain_ns < 10.0:
            return 1e9
        return error(point)

    best, _ = minimise(cost, [3.0, 40.0, 1000.0], [1.0, 15.0, 500.0], iterations=150)
    best, residual = minimise(cost, best, [0.2, 3.0, 100.0], iterations=80)
    if residual >= 1e9:
        raise FitError("no preamplifier saturation fits the input node")
    return {"saturated_pc": float(best[0]), "feedback_ns": float(best[1]), "drain_ns": float(best[2]),
            "residual_pct": 100.0 * math.sqrt(residual / (len(PREAMP_LEVELS) * len(pulses)))}


def comparator_steps(table):
    """Drive step times, hit times and the node waveforms around each step."""
    time = table["time"] * 1e9
    steps = []
    for k, overdrive in enumerate(OVERDRIVES_MV):
        start = COMP_FIRST_NS + k * COMP_PERIOD_NS
        window = (time >= start - 20) & (time < start + COMP_HIGH_NS)
        output = table["output"][window]
        hit = crossing_time(time[window], output, 0.5)
        if hit is None or hit < start:
            raise FitError(f"no comparator output at {overdrive} mV")
        if output[0] > 0.5:
            raise FitError(f"comparator output high before the {overdrive} mV step")
        # the drive crosses its midpoint half way up its 1 ns edge
        steps.append({"overdrive_mv": overdrive, "start_ns": start, "delay_ns": hit - start - 0.5,
                      "hit_ns": hit, "window": window})
    return steps


def comparator_fire(node_grid, node, trip_v, tau_ns):
    """Time at which the overdrive through two poles of tau_ns first turns positive, as in
    the model, from a state settled on the first sample; None if never."""
    overdrive = node - trip_v
    decision = pole(pole(overdrive - overdrive[0], tau_ns), tau_ns) + overdrive[0]
    if decision[0] > 0:
        return None
    above = np.nonzero(decision > 0)[0]
    if len(above) == 0:
        return None
    n = above[0]
    return node_grid[n - 1] + (0.0 - decision[n - 1]) / (decision[n] - decision[n - 1]) * STEP_NS


def fit_comparator(table):
    steps = comparator_steps(table)
    time = table["time"]
    traces = []
    for step in steps:
        grid, node = resample(time, table["node"], step["start_ns"] - 30, step["start_ns"] + COMP_HIGH_NS)
        traces.append((grid, node, step["hit_ns"]))

    # The node's shift against the drive between the low and high states, at 50 mV. It is
    # reported only: the comparator's own trip point moves with its state, so the static
    # hysteresis comes from the channel's sweep instead.
    step = steps[OVERDRIVES_MV.index(50)]
    drive_grid, shift = resample(time, table["node"] - table["drive"], step["start_ns"] - 20, step["start_ns"] + COMP_HIGH_NS)
    node_shift = float(np.mean(shift[drive_grid > step["start_ns"] + 150]) - np.mean(shift[drive_grid < step["start_ns"] - 5]))

    def cost(parameters):
        fixed, tau, trip = parameters
        # The model can place an output change no earlier than one step after
        # the decision, so the fixed delay stays at least a step.
        if fixed < STEP_NS or tau < 0.05 or abs(trip) > 0.005:
            return 1e9
        error = 0.0
        for grid, node, hit in traces:
            fire = comparator_fire(grid, node, trip, tau)
            error += 100.0 if fire is None else (fire + fixed - hit) ** 2
        return error

    best, residual = None, None
    for start in ([1.0, 0.5, 0.0], [0.5, 1.0, -0.001], [1.5, 0.3, 0.001]):
        point, value = minimise(cost, start, [0.3, 0.3, 0.001], iterations=300)
        if residual is None or value < residual:
            best, residual = point, value
    fixed, tau, trip = best
    return {"delay_ns": float(fixed), "tau_ns": float(tau), "trip_v": float(trip),
            "node_shift_v": node_shift, "residual_ns": math.sqrt(residual / len(traces)), "steps": steps}


def sweep_settings(channel):
    """Threshold settings at which the channel's comparator input rests at SWEEP_LOW_V and SWEEP_HIGH_V,
    from its rest at the walk threshold and the threshold stage's slope."""
    slope = (channel["rest_low_v"] - channel["rest_high_v"]) / 0.1
    if not slope > 0:
        raise FitError(f"threshold slope {slope} V/V not positive")
    low = channel["offset_v"] + (channel["rest_walk_v"] - SWEEP_LOW_V) / slope
    high = channel["offset_v"] + (channel["rest_walk_v"] - SWEEP_HIGH_V) / slope
    return low, high


def single_crossing(setting, output, rising):
    """Setting at the one crossing of HIT's 50 % level in the given direction. None or several fail."""
    above = output >= 0.5
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) != 1:
        raise FitError(f"HIT {'rises' if rising else 'falls'} {len(changes)} times in its half of the sweep")
    k = changes[0]
    if above[k + 1] != rising:
        raise FitError("HIT crosses the wrong way in its half of the sweep")
    return setting[k] + (0.5 - output[k]) / (output[k + 1] - output[k]) * (setting[k + 1] - setting[k])


def fit_hysteresis(table, slope):
    """Static hysteresis in the model's drive terms from the slow sweep of the threshold setting.

    The setting falls through the trip point and rises back through the release point. The
    model's comparator input moves by slope for each volt of setting, so the hysteresis is the
    slope times the settings' difference."""
    setting = table["setting"]
    output = table["output"]
    turn = int(np.argmin(setting))
    if output[0] >= 0.5 or output[-1] >= 0.5:
        raise FitError("HIT is not low at both ends of the sweep")
    if output[turn] < 0.5:
        raise FitError("HIT never rises in the sweep")
    trip = single_crossing(setting[:turn + 1], output[:turn + 1], True)
    release = single_crossing(setting[turn:], output[turn:], False)
    hysteresis = slope * (release - trip)
    if not hysteresis > 0:
        raise FitError(f"HIT releases at {release * 1e3:.3g} mV, not above its trip setting {trip * 1e3:.3g} mV")
    return {"hysteresis_v": float(hysteresis), "trip_setting_v": float(trip), "release_setting_v": float(release)}


def static_levels(rest_v, slope, hysteresis):
    """Comparator input at rest (V) at which HIT rises and falls in the sweep, from REST_V, the
    threshold slope and the sweep's trip and release settings."""
    return (rest_v - slope * hysteresis["trip_setting_v"], rest_v - slope * hysteresis["release_setting_v"])


def channel_response(charge_pc, parameters, length):
    """Comparator input above its rest (V) for one pulse at t = 0, stepped as the model steps it:
    preamplifier, pole pair, clip, slew, restorer and the output pole that slows with swing."""
    shape = [parameters[name] for name in ("TAU_IN_NS", "PAIR_TAU_NS", "PAIR_Q", "TAU_OUT_NS", "DELAY_NS")]
    saturation = (parameters["PA_SAT_PC"], parameters["PA_TAU_NS"], parameters["PA_DRAIN_NS"],
                  parameters["PA_RECOVER_NS"])
    chain = linear_chain(float(charge_pc), tuple(shape), int(length), saturation)
    sense = clip(parameters["GAIN_MV_FC"] / unit_peak(shape) * chain, parameters["CLIP_V"])
    fall = parameters["SLEW_V_NS"] * STEP_NS
    down = parameters["BLR_DOWN_UA"] * STEP_NS / parameters["BLR_HOLD_PF"] * 1e-3
    up = parameters["BLR_UP_UA"] * STEP_NS / parameters["BLR_HOLD_PF"] * 1e-3
    out = np.empty(length)
    hold = state = 0.0
    value = sense[0]
    for n in range(length):
        value = max(sense[n] + parameters["BLR_GAIN"] * hold, value - fall)
        decay = math.exp(-STEP_NS / (parameters["TAU_OUT_NS"] * (1.0 + (state / parameters["SLOW_V"]) ** 2)))
        state = decay * state + (1.0 - decay) * value
        hold = min(max(hold - down if value > 0 else hold + up, parameters["BLR_LOW_V"]), parameters["BLR_HIGH_V"])
        out[n] = state
    return out


def comparator_edges(node, trip_v, release_v, tau_ns, delay_ns):
    """HIT's rise (ns) and the time at which the release decision is taken (ns, before the release
    delay), for a comparator input sampled on the model's grid from t = 0, as the model steps it."""
    decay = math.exp(-STEP_NS / tau_ns)
    first = second = node[0] - trip_v
    if second > 0:
        raise FitError("the comparator input starts above the trip point")
    rise = decision = None
    for n, value in enumerate(node):
        level = release_v if rise is not None and rise < n * STEP_NS else trip_v
        last = second
        first = decay * first + (1.0 - decay) * (value - level)
        second = decay * second + (1.0 - decay) * first
        crossing = n * STEP_NS - STEP_NS * second / (second - last) if second != last else n * STEP_NS
        if rise is None and second > 0:
            rise = crossing + delay_ns
        elif rise is not None and rise < n * STEP_NS and second <= 0:
            decision = crossing
            break
    return rise, decision


def fit_release(parameters, threshold_v, falls):
    """COMP_RELEASE_NS, the comparator's delay from its release decision to HIT's fall, from the
    transistors' fall times in the walk sequence. A HIT that falls on the slow tail of a pulse is
    released about a nanosecond later than the step delays would have it. The fall is linear in
    the delay, so the delay is the midpoint of the smallest and largest lag, which makes the worst
    fall error as small as it can be. Lags more than RELEASE_SPREAD_NS from their median are left
    out, so that one pulse with a tail of its own cannot drag the others."""
    rest = parameters["REST_V"] - parameters["SLOPE_V_V"] * threshold_v
    length = int(WALK_WINDOW_NS / STEP_NS)
    lags = []
    for charge, fall in zip(WALK_CHARGES_PC, falls):
        node = rest + channel_response(charge, parameters, length)
        rise, decision = comparator_edges(node, parameters["COMP_TRIP_V"], parameters["COMP_RELEASE_V"],
                                          parameters["COMP_TAU_NS"], parameters["COMP_DELAY_NS"])
        if rise is None or decision is None:
            raise FitError(f"the model's comparator does not rise and fall at {charge:g} pC")
        lags.append(fall - decision)
    lags = np.array(lags)
    kept = lags[abs(lags - np.median(lags)) <= RELEASE_SPREAD_NS]
    delay = float(0.5 * (kept.min() + kept.max()))
    if not delay >= STEP_NS:
        raise FitError(f"release delay {delay:.3g} ns shorter than a step")
    return {"delay_ns": delay, "residual_ns": float(np.sqrt(np.mean((lags - delay) ** 2))),
            "left_out": int(len(lags) - len(kept))}


def fit_correction(table, hold_rest_v):
    """Output shift per volt of hold voltage at rest, the hold range where it is at least half, and the
    steered current either way, taken within 0.2 V of rest where the sense stage has clearly decided."""
    hold = table["hold"]
    sense = table["sense"]
    steered = table["steered"]
    slope = np.gradient(sense, hold)
    rest = int(np.argmin(abs(hold - hold_rest_v)))
    gain = float(slope[rest])
    if not gain > 0:
        raise FitError(f"restorer correction of the wrong sign or flat ({gain:.3g} V/V)")
    strong = slope >= 0.5 * gain
    low = rest
    while low > 0 and strong[low - 1]:
        low -= 1
    high = rest
    while high < len(hold) - 1 and strong[high + 1]:
        high += 1

    near = abs(hold - hold_rest_v) <= 0.2
    below = near & (sense < -0.01)
    above = near & (sense > 0.01)
    if not below.any() or not above.any():
        raise FitError("the restorer's sense does not change sign near rest")
    up = float(np.mean(steered[below]))
    down = float(-np.mean(steered[above]))
    if not up > 0 or not down > 0:
        raise FitError(f"steered current of the wrong sign (up {up:.3g} A, down {down:.3g} A)")
    return {"gain": gain, "low_v": float(hold[low] - hold_rest_v), "high_v": float(hold[high] - hold_rest_v),
            "up_a": up, "down_a": down}


def hit_edges(time_ns, output, start_ns, stop_ns):
    """HIT's rises in a window, and the first rise and fall after start_ns (None when missing)."""
    window = (time_ns >= start_ns) & (time_ns < stop_ns)
    time = time_ns[window]
    above = output[window] >= 0.5
    if len(time) < 2:
        raise FitError(f"no HIT samples from {start_ns:g} to {stop_ns:g} ns")
    if above[0]:
        raise FitError(f"HIT already high at {start_ns:g} ns")
    changes = np.nonzero(above[1:] != above[:-1])[0]
    level = output[window]

    def at(k):
        return time[k] + (0.5 - level[k]) / (level[k + 1] - level[k]) * (time[k + 1] - time[k]) - start_ns

    rises = [k for k in changes if above[k + 1]]
    falls = [k for k in changes if not above[k + 1]]
    return {"rises": len(rises), "rise_ns": at(rises[0]) if rises else None,
            "fall_ns": at(falls[0]) if falls else None}


def width_error(transistor, models):
    """Worst error of HIT's width in percent of the transistors' width, over the charges and every
    simulator."""
    errors = []
    for name, widths in models.items():
        if len(widths) != len(transistor):
            raise FitError(f"{name}: {len(widths)} widths for {len(transistor)} charges")
        for got, wanted in zip(widths, transistor):
            if not wanted > 0:
                raise FitError(f"transistor width {wanted} ns not positive")
            errors.append(100.0 * abs(got - wanted) / wanted)
    if not errors:
        raise FitError("no model widths")
    return max(errors)


def walk_error(transistor, models):
    """Worst difference of hit time over the charges and every simulator."""
    errors = []
    for name, times in models.items():
        if len(times) != len(transistor):
            raise FitError(f"{name}: {len(times)} hit times for {len(transistor)} charges")
        errors += [abs(got - wanted) for got, wanted in zip(times, transistor)]
    if not errors:
        raise FitError("no model hit times")
    return max(errors)


PARAMETER_ORDER = ["STEP_NS", "GAIN_MV_FC", "TAU_IN_NS", "PAIR_TAU_NS", "PAIR_Q", "TAU_OUT_NS", "DELAY_NS",
                   "CLIP_V", "SLEW_V_NS", "SLOW_V", "PA_SAT_PC", "PA_TAU_NS", "PA_DRAIN_NS", "PA_RECOVER_NS", "SLOPE_V_V", "REST_V", "BLR_UP_UA", "BLR_DOWN_UA", "BLR_HOLD_PF", "BLR_GAIN",
                   "BLR_LOW_V", "BLR_HIGH_V", "COMP_TRIP_V", "COMP_RELEASE_V", "COMP_TAU_NS",
                   "COMP_DELAY_NS", "COMP_RELEASE_NS"]


def write_parameters(path, parameters, corner, command):
    missing = [name for name in PARAMETER_ORDER if name not in parameters]
    if missing:
        raise FitError("parameters not fitted: " + ", ".join(missing))
    lines = [f"// Generated by scripts/fit_model.py from the block simulations at {corner} ({command}); do not edit"]
    for name in PARAMETER_ORDER:
        value = parameters[name]
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
        lines.append(f"localparam real {name} = {value:.6g};")
    Path(path).write_text("\n".join(lines) + "\n")


def fit(folder, corner):
    """Reads the five decks' outputs in folder; returns (parameters, figures)."""
    folder = Path(folder)
    channel = read_figures((folder / "channel.log").read_text() if (folder / "channel.log").is_file() else "",
                           ["rest_low_v", "rest_high_v", "hold_rest_v", "gain_mv_fc", "offset_v"] + WALK_FALLS)
    restorer = read_figures((folder / "restorer.log").read_text() if (folder / "restorer.log").is_file() else "",
                            ["up_v_us", "down_v_us"])
    gain = channel["gain_mv_fc"]
    slope = (channel["rest_low_v"] - channel["rest_high_v"]) / 0.1
    if not gain > 0 or not slope > 0:
        raise FitError(f"G {gain} mV/fC or threshold slope {slope} V/V not positive")
    if not restorer["up_v_us"] > 0 or not restorer["down_v_us"] > 0:
        raise FitError("the restorer does not slew both ways")

    response = read_table(folder / "response.txt", ["shaped", "sense"])
    output_pole = fit_output_pole(response)
    shape_fit = fit_shape(response, gain, output_pole["tau_ns"])
    large = read_table(folder / "large.txt", ["largeinput", "largeshaped"])
    preamp_fit = fit_preamp(large, shape_fit["shape"])
    saturation = (preamp_fit["saturated_pc"], preamp_fit["feedback_ns"], preamp_fit["drain_ns"])
    overload = fit_overload(shape_fit, gain, saturation)
    recovery = fit_recovery(large, shape_fit["shape"], gain, overload["clip_v"], overload["slow_v"],
                            overload["slew_v_ns"], saturation)
    comparator = fit_comparator(read_table(folder / "comparator.txt", ["drive", "node", "output"]))
    hysteresis = fit_hysteresis(read_table(folder / "sweep.txt", ["setting", "output"]), slope)
    rest_v = channel["rest_low_v"] + slope * 0.1
    static_trip_v, release_v = static_levels(rest_v, slope, hysteresis)
    correction = fit_correction(read_table(folder / "correction.txt", ["hold", "sense", "steered"]), channel["hold_rest_v"])

    # one hold capacitance from the steered currents and the slews they give
    hold_pf = 0.5 * (correction["up_a"] / restorer["up_v_us"] + correction["down_a"] / restorer["down_v_us"]) * 1e6

    tau_in, pair_tau, pair_q, tau_out, delay = shape_fit["shape"]
    parameters = {
        "STEP_NS": STEP_NS, "GAIN_MV_FC": gain, "TAU_IN_NS": tau_in, "PAIR_TAU_NS": pair_tau,
        "PAIR_Q": pair_q, "TAU_OUT_NS": tau_out, "DELAY_NS": delay, "CLIP_V": overload["clip_v"], "SLEW_V_NS": overload["slew_v_ns"],
        "SLOW_V": overload["slow_v"], "PA_SAT_PC": saturation[0], "PA_TAU_NS": saturation[1],
        "PA_DRAIN_NS": saturation[2], "PA_RECOVER_NS": recovery["recover_ns"],
        "SLOPE_V_V": slope, "REST_V": rest_v,
        "BLR_UP_UA": correction["up_a"] * 1e6, "BLR_DOWN_UA": correction["down_a"] * 1e6, "BLR_HOLD_PF": hold_pf,
        "BLR_GAIN": correction["gain"], "BLR_LOW_V": correction["low_v"], "BLR_HIGH_V": correction["high_v"],
        "COMP_TRIP_V": comparator["trip_v"], "COMP_RELEASE_V": release_v, "COMP_DELAY_NS": comparator["delay_ns"], "COMP_TAU_NS": comparator["tau_ns"],
    }
    release = fit_release(parameters, channel["offset_v"], [channel[name] for name in WALK_FALLS])
    parameters["COMP_RELEASE_NS"] = release["delay_ns"]
    figures = {
        "gain_mv_fc": gain,
        "peaking_ns": shape_fit["peaking_ns"],
        "shape_residual_ns": shape_fit["residual_ns"],
        "pulse_rms_mv": shape_fit["pulse_rms_mv"],
        "undershoot_mv": shape_fit["undershoot_mv"],
        "clip_mv": shape_fit["clip_top_v"] * 1e3,
        "sense_clip_mv": shape_fit["sense_top_v"] * 1e3,
        "output_pole_rms_mv": output_pole["rms_mv"],
        "overload_residual_ns": overload["residual_ns"],
        "slew_mv_ns": overload["slew_v_ns"] * 1e3,
        "pa_sat_pc": saturation[0],
        "pa_tau_ns": saturation[1],
        "pa_drain_ns": saturation[2],
        "pa_residual_pct": preamp_fit["residual_pct"],
        "pa_recover_ns": recovery["recover_ns"],
        "recovery_residual_ns": recovery["residual_ns"],
        "slope_mv_per_v": slope * 1e3,
        "hysteresis_mv": hysteresis["hysteresis_v"] * 1e3,
        "static_trip_mv": static_trip_v * 1e3,
        "static_release_mv": release_v * 1e3,
        "node_shift_mv": comparator["node_shift_v"] * 1e3,
        "blr_up_mv_us": restorer["up_v_us"] * 1e3,
        "blr_down_mv_us": restorer["down_v_us"] * 1e3,
        "blr_up_ua": correction["up_a"] * 1e6,
        "blr_down_ua": correction["down_a"] * 1e6,
        "blr_hold_pf": hold_pf,
        "blr_gain": correction["gain"],
        "comp_residual_ns": comparator["residual_ns"],
        "release_delay_ns": release["delay_ns"],
        "release_residual_ns": release["residual_ns"],
        "release_left_out": release["left_out"],
    }
    for step in comparator["steps"]:
        if step["overdrive_mv"] in (2, 10, 50, 500):
            figures[f"delay_{step['overdrive_mv']}mv_ns"] = step["delay_ns"]
    return parameters, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder with the model bench's simulation outputs")
    parser.add_argument("output", help="parameter file to write")
    parser.add_argument("--corner", default="unknown")
    args = parser.parse_args(argv)
    try:
        parameters, figures = fit(args.folder, args.corner)
        command = f"python3 scripts/fit_model.py {args.folder} {args.output} --corner {args.corner}"
        write_parameters(args.output, parameters, args.corner, command)
    except FitError as error:
        print(f"fit_model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
