#!/usr/bin/env python3
"""The model bench: block simulations, the model's fit, and its hit times against the transistors'."""

import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "scripts"))
import fit_model  # noqa: E402

CHARGES_PC = [0.1, 0.2, 0.5, 1.0, 2.0]
PULSE_FIRST_NS = 2000.0
PULSE_PERIOD_NS = 1000.0
TRANSISTOR_NAMES = ["t_0p1_ns", "t_0p2_ns", "t_0p5_ns", "t_1p0_ns", "t_2p0_ns"]
DECKS = ["channel", "restorer", "correction", "comparator", "hysteresis"]
SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                         r"Timestep too small|no such command|Unable to open input file|failed!?\s*$|"
                         r"^Undefined parameter", re.M)
SIMULATOR_MINUTES = 20


class BenchError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    cells = Path(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    for path in [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], cells]:
        if not Path(path).is_file():
            raise BenchError(f"{path}: missing")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"], cells


def prepare(folder, cells):
    folder.mkdir(parents=True, exist_ok=True)
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], cells,
                ROOT / "cells/gasdpet_channel.spice", ROOT / "benches/detector.inc", ROOT / "benches/supply.inc"]
    (folder / "corner.inc").write_text("".join(f'.include "{path}"\n' for path in includes))
    (folder / "loaded.inc").write_text(f'.include "{ROOT / "benches/loaded_channel.inc"}"\n')
    init = folder / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    for deck in DECKS:
        shutil.copy(HERE / f"{deck}.sp", folder / f"{deck}.sp")


def simulate(folder, deck):
    log(f"model bench: ngspice {deck}.sp")
    try:
        done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=SIMULATOR_MINUTES * 60,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder / "spiceinit")})
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}.sp timed out") from None
    text = done.stdout + done.stderr
    (folder / f"{deck}.log").write_text(text)
    errors = SPICE_ERROR.findall(text)
    if done.returncode != 0 or errors:
        raise BenchError(f"{deck}.sp failed (exit {done.returncode}); see {folder / (deck + '.log')}")


def run_model(folder, simulator, threshold_v):
    """Builds the model bench in one simulator; returns the hit times and the fall times."""
    work = folder / simulator
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    sources = [str(HERE / "model_walk.sv"), str(ROOT / "model/gasdpet_channel.sv")]
    include = str(folder / "model")
    argument = f"+threshold_v={threshold_v:.9g}"
    if simulator == "icarus":
        build = ["iverilog", "-g2012", "-I", include, "-s", "model_walk", "-o", str(work / "model_walk.vvp"), *sources]
        run = ["vvp", "-n", str(work / "model_walk.vvp"), argument]
    else:
        build = ["verilator", "--binary", "--timing", "-I" + include, "--top-module", "model_walk",
                 "--Mdir", str(work), "-o", "model_walk", "-j", "1", *sources]
        run = [str(work / "model_walk"), argument]
    for command in (build, run):
        log("model bench: " + " ".join(command))
        try:
            done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=SIMULATOR_MINUTES * 60)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} timed out") from None
        (work / (Path(command[0]).name + ".log")).write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"{command[0]} failed (exit {done.returncode}): {done.stderr.strip()[-400:]}")
    times = {"hit_time": {}, "hit_fall": {}}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(hit_time|hit_fall) (\S+) (\S+)", line.strip())
        if match:
            times[match.group(1)][float(match.group(2))] = float(match.group(3))
    for kind, found in times.items():
        missing = [charge for charge in CHARGES_PC if charge not in found]
        if missing:
            raise BenchError(f"{simulator}: no {kind} at {missing} pC")
    return [times["hit_time"][charge] for charge in CHARGES_PC], [times["hit_fall"][charge] for charge in CHARGES_PC]


def transistor_falls(folder):
    """Fall of HIT after each of the walk bench's pulses, in ns from the pulse start."""
    table = fit_model.read_table(folder / "walk.txt", ["output"])
    time = table["time"] * 1e9
    falls = []
    for k, charge in enumerate(CHARGES_PC):
        start = PULSE_FIRST_NS + k * PULSE_PERIOD_NS
        window = (time >= start) & (time < start + 300)
        high = table["output"][window] >= 0.5
        drops = np.nonzero(high[:-1] & ~high[1:])[0]
        if high[0] or len(drops) != 1:
            raise BenchError(f"walk.txt: HIT does not rise and fall once after the {charge} pC pulse")
        n = drops[0]
        span = time[window][n:n + 2]
        level = table["output"][window][n:n + 2]
        falls.append(float(span[0] + (level[0] - 0.5) / (level[0] - level[1]) * (span[1] - span[0]) - start))
    return falls


def main():
    folder, corner, cells = environment()
    prepare(folder, cells)
    for deck in DECKS:
        if deck == "comparator":
            rest = fit_model.read_figures((folder / "channel.log").read_text(), ["rest_walk_v"])["rest_walk_v"]
            (folder / "rest.inc").write_text(f".param rest_node={rest:.9g}\n")
        if deck == "hysteresis":
            rests = fit_model.read_figures((folder / "channel.log").read_text(),
                                           ["rest_low_v", "rest_high_v", "offset_v", "rest_walk_v"])
            low, high = fit_model.sweep_settings(rests)
            (folder / "sweep.inc").write_text(f".param setting_low={low:.9g}\n.param setting_high={high:.9g}\n")
        simulate(folder, deck)

    (folder / "model").mkdir(exist_ok=True)
    parameters, figures = fit_model.fit(folder, corner)
    fit_model.write_parameters(folder / "model/gasdpet_channel_params.svh", parameters, corner,
                               f"signoff sim signoff/gasdpet.toml model --corner {corner}")
    channel = fit_model.read_figures((folder / "channel.log").read_text(), TRANSISTOR_NAMES + ["offset_v"])
    transistor = [channel[name] for name in TRANSISTOR_NAMES]

    runs = {simulator: run_model(folder, simulator, channel["offset_v"]) for simulator in ("icarus", "verilator")}
    model = {simulator: rises for simulator, (rises, _) in runs.items()}
    model_falls = {simulator: falls for simulator, (_, falls) in runs.items()}
    walk_error = fit_model.walk_error(transistor, model)
    falls = transistor_falls(folder)
    fall_error = fit_model.walk_error(falls, model_falls)

    with open(folder / "hit_times.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["charge_pc", "transistor_ns", "icarus_ns", "verilator_ns"])
        for k, charge in enumerate(CHARGES_PC):
            writer.writerow([charge, f"{transistor[k]:.4f}", f"{model['icarus'][k]:.4f}", f"{model['verilator'][k]:.4f}"])
    with open(folder / "fall_times.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["charge_pc", "transistor_ns", "icarus_ns", "verilator_ns"])
        for k, charge in enumerate(CHARGES_PC):
            writer.writerow([charge, f"{falls[k]:.4f}", f"{model_falls['icarus'][k]:.4f}",
                             f"{model_falls['verilator'][k]:.4f}"])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"threshold_mv = {channel['offset_v'] * 1e3:.6g}")
    print(f"transistor_walk_ns = {max(transistor) - min(transistor):.6g}")
    print(f"model_walk_ns = {max(model['icarus']) - min(model['icarus']):.6g}")
    print(f"verilator_walk_ns = {max(model['verilator']) - min(model['verilator']):.6g}")
    print(f"walk_err_ns = {walk_error:.6g}")
    print(f"fall_err_ns = {fall_error:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit_model.FitError, OSError) as error:
        log(f"model bench: {error}")
        sys.exit(1)
