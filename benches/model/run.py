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
LARGE_PC = [10.0, 100.0]
WALK_STARTS_NS = [2000.0, 3000.0, 4000.0, 5000.0, 6000.0]
WALK_STOP_NS = 6300.0
FALL_GRID_NS = (25.0, 75.0)
LARGE_STOP_NS = 4500.0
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


def fall_grid():
    """A source on a node of its own whose corners fall 0.1 ns apart wherever HIT falls in the walk run,
    so that the simulator steps finely there and nowhere else."""
    points = []
    for start in WALK_STARTS_NS:
        for k in range(int(round((FALL_GRID_NS[1] - FALL_GRID_NS[0]) / 0.1)) + 1):
            points.append(f"{start + FALL_GRID_NS[0] + 0.1 * k:.1f}n {k % 2}")
    lines = ["vgrid grid 0 pwl(0 0"]
    for first in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[first:first + 8]))
    lines[-1] += ")"
    return "\n".join(lines) + "\nrgrid grid 0 1meg\n"


def prepare(folder, cells):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "grid.inc").write_text(fall_grid())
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
    # ngspice reports a gmin step that it then recovers from as a warning ending in "failed"
    errors = SPICE_ERROR.findall("\n".join(line for line in text.splitlines() if not line.startswith("Warning:")))
    if done.returncode != 0 or errors:
        raise BenchError(f"{deck}.sp failed (exit {done.returncode}); see {folder / (deck + '.log')}")


def run_model(folder, simulator, threshold_v):
    """Builds the model bench in one simulator; returns {charge: hit edges} for every pulse."""
    work = folder / simulator
    if work.exists():
        shutil.rmtree(work)
    sources = [HERE / "model_walk.sv", ROOT / "model/gasdpet_channel.sv"]
    log(f"model bench: {simulator}")
    command = model_simulators.build(simulator, work, "model_walk", sources, folder / "model", SIMULATOR_MINUTES)
    output, _ = model_simulators.run([*command, f"+threshold_v={threshold_v:.9g}"], work, SIMULATOR_MINUTES)
    pulses = {}
    for line in output.splitlines():
        match = re.fullmatch(r"pulse (\S+) (\d+) (\S+) (\S+)", line.strip())
        if match:
            rise, fall = float(match.group(3)), float(match.group(4))
            pulses[float(match.group(1))] = {"rises": int(match.group(2)), "rise_ns": rise if rise >= 0 else None,
                                             "fall_ns": fall if fall >= 0 else None}
    check_pulses(simulator, pulses)
    return pulses


def check_pulses(name, pulses):
    for charge in CHARGES_PC + LARGE_PC:
        if charge not in pulses:
            raise BenchError(f"{name}: no result at {charge:g} pC")
        if pulses[charge]["rise_ns"] is None or pulses[charge]["fall_ns"] is None:
            raise BenchError(f"{name}: HIT does not rise and fall after {charge:g} pC")


def transistor_pulses(folder, channel):
    """Hit edges of the transistors, from the walk run's and the large-pulse run's HIT waveforms."""
    walk = fit_model.read_table(folder / "walk_hit.txt", ["walkhit"])
    large = fit_model.read_table(folder / "large.txt", ["largehit"])
    pulses = {}
    for k, charge in enumerate(CHARGES_PC):
        stop = WALK_STARTS_NS[k + 1] if k + 1 < len(CHARGES_PC) else WALK_STOP_NS
        pulses[charge] = fit_model.hit_edges(walk["time"] * 1e9, walk["walkhit"], WALK_STARTS_NS[k], stop)
        # the deck's own measures stay the hit and fall times
        pulses[charge]["rise_ns"] = channel[TRANSISTOR_NAMES[k]]
        pulses[charge]["fall_ns"] = channel[FALL_NAMES[k]]
    for k, (charge, start, _) in enumerate(fit_model.LARGE_PULSES):
        stop = fit_model.LARGE_PULSES[k + 1][1] if k + 1 < len(fit_model.LARGE_PULSES) else LARGE_STOP_NS
        pulses[charge] = fit_model.hit_edges(large["time"] * 1e9, large["largehit"], start, stop)
    check_pulses("transistors", pulses)
    return pulses


def write_times(path, runs, charges, value):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["charge_pc", *(f"{name}_ns" for name in runs)])
        for charge in charges:
            writer.writerow([charge, *(f"{value(pulses[charge]):.4f}" for pulses in runs.values())])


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
    runs = {"transistor": transistor_pulses(folder, channel)}
    for simulator in model_simulators.SIMULATORS:
        runs[simulator] = run_model(folder, simulator, channel["offset_v"])
    models = [name for name in runs if name != "transistor"]

    def times(charges, value):
        return {name: [value(runs[name][charge]) for charge in charges] for name in runs}

    rises = times(CHARGES_PC, lambda pulse: pulse["rise_ns"])
    falls = times(CHARGES_PC, lambda pulse: pulse["fall_ns"])
    widths = times(LARGE_PC, lambda pulse: pulse["fall_ns"] - pulse["rise_ns"])
    transistor = rises.pop("transistor")
    transistor_falls = falls.pop("transistor")
    transistor_widths = widths.pop("transistor")
    walk_error = fit_model.walk_error(transistor, rises)
    fall_error = fit_model.walk_error(transistor_falls, falls)
    width_error = fit_model.width_error(transistor_widths, widths)
    extra = {name: sum(max(pulse["rises"] - 1, 0) for pulse in runs[name].values()) for name in runs}

    write_times(folder / "hit_times.csv", runs, CHARGES_PC, lambda pulse: pulse["rise_ns"])
    write_times(folder / "fall_times.csv", runs, CHARGES_PC, lambda pulse: pulse["fall_ns"])
    write_times(folder / "widths.csv", runs, LARGE_PC, lambda pulse: pulse["fall_ns"] - pulse["rise_ns"])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"threshold_mv = {channel['offset_v'] * 1e3:.6g}")
    print(f"transistor_walk_ns = {max(transistor) - min(transistor):.6g}")
    print(f"model_walk_ns = {max(rises['icarus']) - min(rises['icarus']):.6g}")
    print(f"verilator_walk_ns = {max(rises['verilator']) - min(rises['verilator']):.6g}")
    for k, charge in enumerate(LARGE_PC):
        print(f"transistor_width_{charge:.0f}pc_ns = {transistor_widths[k]:.6g}")
        print(f"model_width_{charge:.0f}pc_ns = {widths['icarus'][k]:.6g}")
    print(f"transistor_extra_hits = {extra['transistor']}")
    print(f"walk_err_ns = {walk_error:.6g}")
    print(f"fall_err_ns = {fall_error:.6g}")
    print(f"width_err_pct = {width_error:.6g}")
    print(f"extra_hits = {max(extra[name] for name in models)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit_model.FitError, model_simulators.SimulatorError, OSError) as error:
        log(f"model bench: {error}")
        sys.exit(1)
