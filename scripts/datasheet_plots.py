#!/usr/bin/env python3
"""Generator of the plots in doc/datasheet/*.png, from the runs of `make datasheet`.

Usage: datasheet_plots.py [PLOT ...], with PLOT among pulse_shape, hit_time, enc,
threshold, pulse_threshold, settling and phase_margin (all of them by default). A plot whose run
is missing or incomplete fails on its own, the others are still drawn, and the
script then exits non-zero.
"""

import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff"
OUTPUT = ROOT / "doc/datasheet"
DATASHEET = "gasdpet_datasheet"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CAPACITANCES_PF = (20, 50, 100, 150, 220, 330)
STABILITY_PF = (0, 1, 2, 3, 5, 7, 10, 15, 20, 30, 50, 100, 150, 220, 330)
SETTINGS_MV = (20, 50, 100, 150, 200, 300, 400, 500, 600)
PULSE_SETTINGS_FC = (5, 10, 20, 50)
MARGIN_DEG = 45.0
SPECIFIED_MARGIN_DEG = 50.0
MODEL_LIMIT_NS = 0.5
SOURCE = "\n(all leaves extracted)"
HIT_TIME_COLUMNS = ("charge_pc", "transistor_ns", "icarus_ns", "verilator_ns")

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def run_folder(bench, corner, config=DATASHEET):
    return RUNS / f"{config}.sim.{bench}" / "spec" / bench / corner


def figures(log):
    """Every `name = number` line of an ngspice log, as floats; a second value under a name wins."""
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return found


def required(found, names, log):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise PlotError(f"{log} lacks {', '.join(missing)}")
    return [found[name] for name in names]


def columns(path, names):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise PlotError(f"{path} is empty")
    header = lines[0].split()
    if any(name not in header for name in names):
        raise PlotError(f"{path} has columns {header}, not {list(names)}")
    picks = [header.index(name) for name in names]
    data = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            for values, pick in zip(data, picks):
                values.append(float(fields[pick]))
        except (IndexError, ValueError):
            raise PlotError(f"{path} line {number} is not a row of numbers: {line!r}") from None
    if len(data[0]) < 2:
        raise PlotError(f"{path} holds fewer than two rows")
    return data


def smallest_capacitance(sweep, margin=MARGIN_DEG):
    """The smallest detector capacitance from which the margin holds up to the sweep's end.

    sweep is a list of (capacitance, margin) pairs in any order. Between the last
    point below the margin and the next one the crossing is interpolated. None
    if the largest capacitance already misses the margin.
    """
    points = sorted(sweep)
    if not points:
        raise ValueError("empty sweep")
    if points[-1][1] < margin:
        return None
    index = len(points) - 1
    while index > 0 and points[index - 1][1] >= margin:
        index -= 1
    if index == 0:
        return points[0][0]
    (low_c, low_m), (high_c, high_m) = points[index - 1], points[index]
    return low_c + (margin - low_m) * (high_c - low_c) / (high_m - low_m)


def read_hit_times(corner):
    """Rows of the model bench's hit_times.csv at one corner, from the newer of its two run folders."""
    candidates = [run_folder("model", corner, "gasdpet") / "hit_times.csv",
                  RUNS / "gasdpet" / "spec" / "model" / corner / "hit_times.csv"]
    present = [path for path in candidates if path.is_file()]
    if not present:
        raise PlotError(f"no hit_times.csv at {corner}; looked for {', '.join(str(path) for path in candidates)}")
    path = max(present, key=lambda path: path.stat().st_mtime)
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != HIT_TIME_COLUMNS:
            raise PlotError(f"{path} has the header {reader.fieldnames}, not {list(HIT_TIME_COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append({name: float(row[name]) for name in HIT_TIME_COLUMNS})
            except (TypeError, ValueError):
                raise PlotError(f"{path} line {number} is not a row of numbers") from None
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return path, rows


def window(time, values, start, before=10e-9, after=150e-9):
    """One pulse of a waveform, as (ns from start, mV) pairs."""
    return [((t - start) * 1e9, v * 1e3) for t, v in zip(time, values) if -before <= t - start <= after]


def model_errors(rows):
    """Model minus transistors at each charge, in ns, for Icarus and Verilator."""
    return ([row["icarus_ns"] - row["transistor_ns"] for row in rows],
            [row["verilator_ns"] - row["transistor_ns"] for row in rows])


def worst_error(rows):
    """The largest model error at any charge in either simulator, by magnitude, with its sign."""
    icarus, verilator = model_errors(rows)
    return max(icarus + verilator, key=abs)


def walk(values):
    return max(values) - min(values)


def new_figure(plt, height=3.4):
    figure, axes = plt.subplots(figsize=(6.0, height), dpi=100)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def save(figure, name, title, sources):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    path = OUTPUT / f"{name}.png"
    figure.tight_layout()
    runs = ", ".join(str(Path(source).relative_to(ROOT)) if Path(source).is_relative_to(ROOT) else str(source)
                     for source in sources)
    figure.savefig(path, metadata={"Software": "scripts/datasheet_plots.py", "Title": title,
                                   "Description": f"Generated by scripts/datasheet_plots.py from {runs}"})
    return path


def plot_pulse_shape(plt):
    folder = run_folder("pulse_shape", "tt")
    time, shaped = columns(folder / "pulse_shape.txt", ("time", "shaped"))
    found = figures(folder / "run.log")
    peaks = required(found, ["peak_0p1_mv", "peak_0p5_mv", "peak_2p0_mv"], folder / "run.log")
    figure, axes = new_figure(plt)
    for start, label in ((2e-6, "0.1 pC"), (3e-6, "0.5 pC"), (4e-6, "2 pC")):
        points = window(time, shaped, start)
        axes.plot([p[0] for p in points], [p[1] for p in points], label=label)
    axes.axhline(0, color="0.3", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time from the pulse start (ns)")
    axes.set_ylabel("v(cmpp,cmpn) (mV)")
    axes.set_title(f"Comparator input, threshold setting 100 mV, tt{SOURCE}", fontsize=9)
    axes.legend(fontsize=8)
    path = save(figure, "pulse_shape", "pulse shape at tt", [folder])
    print(f"pulse_shape: peaks {peaks[0]:.0f} / {peaks[1]:.0f} / {peaks[2]:.0f} mV at 0.1 / 0.5 / 2 pC -> {path}")


def plot_hit_time(plt):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.8), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": (2, 1)})
    for axes in (top, bottom):
        axes.grid(True, color="0.85", linewidth=0.6)
    sources = []
    for corner in CORNERS:
        path, rows = read_hit_times(corner)
        sources.append(path.parent)
        charge = [row["charge_pc"] for row in rows]
        transistor = [row["transistor_ns"] for row in rows]
        icarus, verilator = model_errors(rows)
        top.plot(charge, transistor, "o-", color=COLOURS[corner], markersize=4, label=f"{corner} transistors")
        top.plot(charge, [row["icarus_ns"] for row in rows], "x--", color=COLOURS[corner], label=f"{corner} model")
        bottom.plot(charge, icarus, "x--", color=COLOURS[corner])
        bottom.plot(charge, verilator, "+:", color=COLOURS[corner])
        print(f"hit_time {corner}: transistor walk {walk(transistor):.3f} ns, model walk "
              f"{walk([row['icarus_ns'] for row in rows]):.3f} ns, worst model error "
              f"{worst_error(rows):+.3f} ns over {len(rows)} charges, from {path}")
    for limit in (-MODEL_LIMIT_NS, MODEL_LIMIT_NS):
        bottom.axhline(limit, color="0.3", linewidth=0.8, linestyle="--")
    top.set_xscale("log")
    bottom.set_xticks(charge, [f"{value:g}" for value in charge])
    bottom.minorticks_off()
    top.set_ylabel("hit time (ns)")
    top.set_title("Hit time, threshold at 10 fC equivalent, model against transistors\n"
                  "(transistors: all leaves extracted)", fontsize=9)
    top.legend(fontsize=7, ncol=3)
    bottom.set_ylabel("model error (ns)")
    bottom.set_xlabel("charge (pC); Icarus x, Verilator +")
    path = save(figure, "hit_time", "hit time against charge, model and transistors", sources)
    print(f"hit_time -> {path}")


def plot_enc(plt):
    figure, axes = new_figure(plt)
    sources = []
    for corner in CORNERS:
        log = run_folder("enc_sweep", corner) / "run.log"
        sources.append(log.parent)
        enc = required(figures(log), [f"enc_{c}pf_e" for c in CAPACITANCES_PF], log)
        axes.plot(CAPACITANCES_PF, enc, "o-", color=COLOURS[corner], label=corner)
        print(f"enc {corner}: " + ", ".join(f"{c} pF {e:,.0f} e" for c, e in zip(CAPACITANCES_PF, enc)))
    axes.plot([150], [11000], "k_", markersize=14, markeredgewidth=2, label="limit at 150 pF")
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("ENC (e rms)")
    axes.set_title(f"ENC from .noise, 1 kHz to 10 GHz{SOURCE}", fontsize=9)
    axes.set_xlim(0, 350)
    axes.set_ylim(0, None)
    axes.legend(fontsize=8)
    path = save(figure, "enc", "ENC against detector capacitance", sources)
    print(f"enc -> {path}")


def plot_threshold(plt):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": (2, 1)})
    for axes in (top, bottom):
        axes.grid(True, color="0.85", linewidth=0.6)
    settings_fc = [mv / 10 for mv in SETTINGS_MV]
    top.plot([0, 60], [0, 60], color="0.6", linewidth=0.8, linestyle="--", label="10 mV a fC")
    bottom.axhline(0, color="0.6", linewidth=0.8, linestyle="--")
    sources = []
    for corner in CORNERS:
        log = run_folder("threshold_sweep", corner) / "run.log"
        sources.append(log.parent)
        values = required(figures(log), [f"thr_{mv}mv_fc" for mv in SETTINGS_MV], log)
        top.plot(settings_fc, values, "o-", color=COLOURS[corner], markersize=4, label=corner)
        bottom.plot(settings_fc, [v - s for v, s in zip(values, settings_fc)], "o-", color=COLOURS[corner],
                    markersize=4)
        print(f"threshold {corner}: " + ", ".join(f"{s:g} -> {v:.1f} fC" for s, v in zip(settings_fc, values)))
    top.set_ylabel("effective threshold (fC)")
    top.set_title(f"Effective threshold at rest{SOURCE}", fontsize=9)
    top.legend(fontsize=8)
    bottom.set_ylabel("above setting (fC)")
    bottom.set_xlabel("setting, (VTH - VTHREF) / 10 mV (fC)")
    path = save(figure, "threshold", "effective threshold against setting", sources)
    print(f"threshold -> {path}")


def plot_pulse_threshold(plt):
    figure, axes = new_figure(plt)
    axes.plot([0, 55], [0, 55], color="0.6", linewidth=0.8, linestyle="--", label="setting")
    sources = []
    for corner in CORNERS:
        log = run_folder("pulse_threshold", corner) / "run.log"
        model_log = ROOT / "build/model_threshold" / f"{corner}.log"
        sources += [log.parent, model_log]
        names = [f"thr50_fc_at_{setting}" for setting in PULSE_SETTINGS_FC]
        transistors = required(figures(log), names, log)
        model = required(figures(model_log), names, model_log)
        axes.plot(PULSE_SETTINGS_FC, transistors, "o-", color=COLOURS[corner], markersize=4,
                  label=f"{corner}, transistors")
        axes.plot(PULSE_SETTINGS_FC, model, "x--", color=COLOURS[corner], markersize=5, label=f"{corner}, model")
        print(f"pulse_threshold {corner}: " + ", ".join(f"{s} -> {t:.2f} / {m:.2f} fC"
                                                         for s, t, m in zip(PULSE_SETTINGS_FC, transistors, model)))
    axes.set_xlabel("setting, (VTH - VTHREF) / 10 mV (fC)")
    axes.set_ylabel("charge hit half the time (fC)")
    axes.set_title(f"50 % point of the standard pulse{SOURCE}", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    path = save(figure, "pulse_threshold", "standard pulse's 50 % point against setting", sources)
    print(f"pulse_threshold -> {path}")


def plot_settling(plt):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), dpi=100, sharex=True)
    for axes in (top, bottom):
        axes.grid(True, color="0.85", linewidth=0.6)
    sources = []
    for corner in CORNERS:
        folder = run_folder("settling", corner)
        sources.append(folder)
        time, hold, common, shaped = columns(folder / "settling.txt", ("time", "hold", "common", "shaped"))
        settle, = required(figures(folder / "run.log"), ["vb_settle_us"], folder / "run.log")
        if settle < 0:
            raise PlotError(f"{folder / 'run.log'}: V_b never settled at {corner}")
        step = max(1, len(time) // 3000)
        microseconds = [t * 1e6 for t in time[::step]]
        top.plot(microseconds, hold[::step], color=COLOURS[corner], label=f"{corner} V_b")
        top.plot(microseconds, common[::step], color=COLOURS[corner], linestyle="--", linewidth=0.8)
        bottom.plot(microseconds, [v * 1e3 for v in shaped[::step]], color=COLOURS[corner])
        print(f"settling {corner}: V_b settled at {settle:.1f} us")
    top.set_ylabel("V_b, VOCM dashed (V)")
    top.set_title(f"Restorer from power-up, supply ramp 0 to 10 us{SOURCE}", fontsize=9)
    top.legend(fontsize=8)
    bottom.set_ylabel("v(cmpp,cmpn) (mV)")
    bottom.set_ylim(-300, 300)
    bottom.set_xlabel("time (us)")
    path = save(figure, "settling", "restorer settling from power-up", sources)
    print(f"settling -> {path}")


def plot_phase_margin(plt):
    figure, axes = new_figure(plt)
    sources = []
    for corner in CORNERS:
        log = run_folder("stab_sweep", corner) / "run.log"
        sources.append(log.parent)
        margins = required(figures(log), [f"pm_{c}pf_deg" for c in STABILITY_PF], log)
        axes.plot(STABILITY_PF, margins, "o-", color=COLOURS[corner], markersize=4, label=corner)
        for margin in (MARGIN_DEG, SPECIFIED_MARGIN_DEG):
            smallest = smallest_capacitance(list(zip(STABILITY_PF, margins)), margin)
            text = "none in the sweep" if smallest is None else f"{smallest:.3g} pF"
            print(f"phase_margin {corner}: smallest capacitance for {margin:g} deg: {text}")
        print(f"phase_margin {corner}: {margins[0]:.1f} deg with the input open")
    axes.axhline(MARGIN_DEG, color="0.3", linewidth=0.8, linestyle="--")
    axes.axhline(SPECIFIED_MARGIN_DEG, color="0.3", linewidth=0.8, linestyle=":")
    axes.set_xscale("symlog", linthresh=1)
    axes.set_xlim(0, 400)
    axes.set_xlabel("detector capacitance (pF), 0 being the input open")
    axes.set_ylabel("phase margin (deg)")
    axes.set_title(f"Preamplifier loop, Tian probe between out and fb{SOURCE}", fontsize=9)
    axes.legend(fontsize=8)
    path = save(figure, "phase_margin", "preamplifier phase margin against detector capacitance", sources)
    print(f"phase_margin -> {path}")


PLOTS = {
    "pulse_shape": plot_pulse_shape,
    "hit_time": plot_hit_time,
    "enc": plot_enc,
    "threshold": plot_threshold,
    "pulse_threshold": plot_pulse_threshold,
    "settling": plot_settling,
    "phase_margin": plot_phase_margin,
}


def main(names):
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        print(f"error: unknown plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
        return 2
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("error: matplotlib is missing (python3 -m pip install matplotlib)")
        return 1
    failed = []
    for name in names or list(PLOTS):
        try:
            PLOTS[name](plt)
        except PlotError as error:
            print(f"error: {name}: {error}")
            failed.append(name)
        finally:
            plt.close("all")
    if failed:
        print(f"error: not drawn: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
