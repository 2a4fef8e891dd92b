#!/usr/bin/env python3
"""The model bench: block simulations, the model's fit, and its hit times against the transistors'."""

import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "scripts"))
import fit_model  # noqa: E402
import model_simulators  # noqa: E402

CHARGES_PC = [0.1, 0.2, 0.5, 1.0, 2.0]
TRANSISTOR_NAMES = ["t_0p1_ns", "t_0p2_ns", "t_0p5_ns", "t_1p0_ns", "t_2p0_ns"]
FALL_NAMES = ["f_0p1_ns", "f_0p2_ns", "f_0p5_ns", "f_1p0_ns", "f_2p0_ns"]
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
    sources = [HERE / "model_walk.sv", ROOT / "model/gasdpet_channel.sv"]
    log(f"model bench: {simulator}")
    command = model_simulators.build(simulator, work, "model_walk", sources, folder / "model", SIMULATOR_MINUTES)
    output, _ = model_simulators.run([*command, f"+threshold_v={threshold_v:.9g}"], work, SIMULATOR_MINUTES)
    times = {"hit_time": {}, "hit_fall": {}}
    for line in output.splitlines():
        match = re.fullmatch(r"(hit_time|hit_fall) (\S+) (\S+)", line.strip())
        if match:
            times[match.group(1)][float(match.group(2))] = float(match.group(3))
    for kind, found in times.items():
        missing = [charge for charge in CHARGES_PC if charge not in found]
        if missing:
            raise BenchError(f"{simulator}: no {kind} at {missing} pC")
    return [times["hit_time"][charge] for charge in CHARGES_PC], [times["hit_fall"][charge] for charge in CHARGES_PC]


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
    channel = fit_model.read_figures((folder / "channel.log").read_text(),
                                     TRANSISTOR_NAMES + FALL_NAMES + ["offset_v"])
    transistor = [channel[name] for name in TRANSISTOR_NAMES]
    falls = [channel[name] for name in FALL_NAMES]

    runs = {simulator: run_model(folder, simulator, channel["offset_v"]) for simulator in ("icarus", "verilator")}
    model = {simulator: rises for simulator, (rises, _) in runs.items()}
    model_falls = {simulator: falls for simulator, (_, falls) in runs.items()}
    walk_error = fit_model.walk_error(transistor, model)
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
    except (BenchError, fit_model.FitError, model_simulators.SimulatorError, OSError) as error:
        log(f"model bench: {error}")
        sys.exit(1)
