#!/usr/bin/env python3
"""Long records on the channel model in Icarus and Verilator: Poisson trains and walk histograms."""

import argparse
import statistics
import sys
from pathlib import Path

import model_simulators

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches/model/records.sv", ROOT / "model/gasdpet_channel.sv"]
SIMULATORS = model_simulators.SIMULATORS
QUIET_US = 2.0
SETTLE_US = 5.0
SPACING_US = 0.4
TRAIN_RATES_MHZ = [1.0, 2.0, 5.0, 10.0]
RATED_MHZ = 5.0
DARK_MHZ = 1.0
TRAIN_PULSES = 1000
SPECTRUM_PULSES = 1000
SEED = 7
HISTOGRAM = ROOT / "doc/model/walk_histogram.png"
RUN_MINUTES = 30


class RecordError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


# parsing

def parse_train(text):
    """Levels before each signal (fC) and the counts of one train run. The shift is the restorer's
    correction against its value at rest; the level also holds the tails of earlier pulses."""
    rest = None
    levels = []
    shifts = []
    summary = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "rest" and len(words) == 3:
                rest = float(words[1])
            elif words[0] == "signal" and len(words) == 4:
                levels.append(float(words[2]))
                shifts.append(float(words[3]))
            elif words[0] == "train" and len(words) == 6:
                summary = {"rate_mhz": float(words[1]), "dark_mhz": float(words[2]), "signals": int(words[3]),
                           "darks": int(words[4]), "hit": int(words[5])}
        except ValueError:
            raise RecordError(f"unparsed line: {line!r}") from None
    if rest is None or summary is None:
        raise RecordError("train output without its rest level or summary")
    if summary["signals"] != len(levels) or summary["signals"] == 0:
        raise RecordError(f"{summary['signals']} signals counted, {len(levels)} levels printed")
    if not 0 <= summary["hit"] <= summary["signals"]:
        raise RecordError(f"{summary['hit']} hits for {summary['signals']} signals")
    return {**summary, "levels": levels,
            "fraction": summary["hit"] / summary["signals"],
            "shift_fc": statistics.fmean(shifts),
            "worst_fc": max(shifts, key=abs),
            "level_fc": statistics.median(levels)}


def parse_spectrum(text, pulses):
    """(charge in pC, hit time in ns) for every pulse that was hit; every pulse must be."""
    hits = []
    done = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "pulse" and len(words) == 3:
                hits.append((float(words[1]), float(words[2])))
            elif words[0] == "spectrum" and len(words) == 2:
                done = int(words[1])
        except ValueError:
            raise RecordError(f"unparsed line: {line!r}") from None
    if done != pulses:
        raise RecordError(f"spectrum run ended after {done} of {pulses} pulses")
    if len(hits) != pulses:
        raise RecordError(f"{len(hits)} hits for {pulses} pulses")
    return hits


# simulators

def build(simulator, folder):
    return model_simulators.build(simulator, folder / simulator, "records", SOURCES, ROOT / "model", RUN_MINUTES)


def run(command, cwd):
    """Runs one command; returns its stdout and the CPU seconds it took."""
    return model_simulators.run(command, cwd, RUN_MINUTES)


def trains(folder):
    results = {}
    for simulator in SIMULATORS:
        binary = build(simulator, folder)
        for rate in TRAIN_RATES_MHZ:
            duration = TRAIN_PULSES / rate
            text, cpu = run([*binary, "+mode=train", f"+seed={SEED}", f"+rate_mhz={rate}", f"+dark_mhz={DARK_MHZ}",
                             f"+duration_us={duration}"], folder / simulator)
            result = parse_train(text)
            result["speed"] = (QUIET_US + SETTLE_US + duration) / cpu
            results[(simulator, rate)] = result

    print(f"Poisson trains of 1 pC with {DARK_MHZ:g} MHz of 0.1 pC dark counts, seed {SEED}, "
          f"threshold 10 fC equivalent, model with model/gasdpet_channel_params.svh")
    print(f"{'simulator':<10} {'rate MHz':>8} {'signals':>8} {'hit %':>7} {'shift fC':>9} {'worst fC':>9} "
          f"{'level fC':>9} {'us/CPU s':>9}")
    for (simulator, rate), result in results.items():
        note = "" if rate <= RATED_MHZ else "  beyond the rating"
        print(f"{simulator:<10} {rate:>8g} {result['signals']:>8} {100 * result['fraction']:>7.1f} "
              f"{result['shift_fc']:>9.3f} {result['worst_fc']:>9.3f} {result['level_fc']:>9.3f} "
              f"{result['speed']:>9.1f}{note}")
    for rate in TRAIN_RATES_MHZ:
        icarus, verilator = results[("icarus", rate)], results[("verilator", rate)]
        if icarus["hit"] != verilator["hit"] or icarus["signals"] != verilator["signals"]:
            print(f"note: the simulators disagree at {rate:g} MHz")
    return results


def histograms(folder, output):
    hits = {}
    speeds = {}
    for simulator in SIMULATORS:
        binary = build(simulator, folder)
        text, cpu = run([*binary, "+mode=spectrum", f"+seed={SEED}", f"+pulses={SPECTRUM_PULSES}"], folder / simulator)
        hits[simulator] = parse_spectrum(text, SPECTRUM_PULSES)
        speeds[simulator] = (QUIET_US + SPECTRUM_PULSES * SPACING_US) / cpu

    print(f"Walk over {SPECTRUM_PULSES} pulses from 0.1 to 2 pC (log-uniform, seed {SEED}), "
          f"threshold 10 fC equivalent, model with model/gasdpet_channel_params.svh")
    print(f"{'simulator':<10} {'first ns':>9} {'last ns':>8} {'walk ns':>8} {'median ns':>10} {'us/CPU s':>9}")
    for simulator in SIMULATORS:
        times = [time for _, time in hits[simulator]]
        print(f"{simulator:<10} {min(times):>9.3f} {max(times):>8.3f} {max(times) - min(times):>8.3f} "
              f"{statistics.median(times):>10.3f} {speeds[simulator]:>9.1f}")
    plot(hits, output)
    print(f"wrote {output.relative_to(ROOT) if output.is_relative_to(ROOT) else output}")
    return hits


def plot(hits, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=100)
    times = {simulator: [time for _, time in pairs] for simulator, pairs in hits.items()}
    low = min(min(values) for values in times.values())
    high = max(max(values) for values in times.values())
    bins = [low - 0.05 + 0.1 * k for k in range(int((high - low) / 0.1) + 3)]
    left.hist(times["icarus"], bins=bins, color="tab:blue", alpha=0.6, label="Icarus")
    left.hist(times["verilator"], bins=bins, histtype="step", color="black", label="Verilator")
    left.set_xlabel("hit time after pulse start (ns)")
    left.set_ylabel("pulses per 0.1 ns")
    left.legend(frameon=False, fontsize=8)
    charges = [charge for charge, _ in hits["icarus"]]
    right.semilogx(charges, times["icarus"], ".", markersize=2, color="tab:blue")
    right.set_xlabel("charge (pC)")
    right.set_ylabel("hit time (ns)")
    for axis in (left, right):
        axis.tick_params(labelsize=8)
    figure.text(0.01, 0.01, "Generated by scripts/model_records.py histograms: model, tt parameters", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, metadata={"Software": "scripts/model_records.py histograms"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["trains", "histograms"])
    parser.add_argument("--folder", default=str(ROOT / "build/model"), help="build and run folder")
    parser.add_argument("--output", default=str(HISTOGRAM), help="histogram PNG")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    try:
        if args.record == "trains":
            trains(folder)
        else:
            histograms(folder, Path(args.output).resolve())
    except (RecordError, model_simulators.SimulatorError) as error:
        log(f"model_records: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
