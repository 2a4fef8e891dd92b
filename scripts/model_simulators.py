"""Compiles and runs testbenches of the channel model in Icarus and Verilator."""

import re
import resource
import subprocess
from pathlib import Path

SIMULATORS = ("icarus", "verilator")

# $error as Icarus and Verilator print it
ERROR_LINE = re.compile(r"^(ERROR: |\[\d+\] %Error: )(.*)$", re.M)

# Verilator stops at the first $error unless told otherwise, while Icarus goes
# on, so every Verilator run is given a high limit and both report and continue.
VERILATOR_ERROR_LIMIT = "+verilator+error+limit+1000000"


class SimulatorError(Exception):
    pass


def errors(output):
    """The messages of the $error reports in a simulator's output, in order."""
    return [match.group(2) for match in ERROR_LINE.finditer(output)]


def run(command, cwd, minutes, errors_allowed=False):
    """Runs one command in cwd, keeps its output in a log there; returns its stdout and CPU seconds.
    A $error in the output fails the run unless errors_allowed."""
    command = [str(part) for part in command]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise SimulatorError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulatorError(f"{command[0]} timed out") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (Path(cwd) / (Path(command[0]).name + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulatorError(f"{' '.join(command)} failed (exit {done.returncode}): {done.stderr.strip()[-400:]}")
    reported = errors(done.stdout + done.stderr)
    if reported and not errors_allowed:
        raise SimulatorError(f"{' '.join(command)} reported {len(reported)} errors, the first: {reported[0]}")
    return done.stdout, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def build(simulator, work, top, sources, include, minutes):
    """Compiles the testbench top in work; returns the command that runs it."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    if simulator == "icarus":
        run(["iverilog", "-g2012", "-I", include, "-s", top, "-o", work / f"{top}.vvp", *sources], work, minutes)
        return ["vvp", "-n", str(work / f"{top}.vvp")]
    if simulator == "verilator":
        run(["verilator", "--binary", "--timing", f"-I{include}", "--top-module", top, "--Mdir", work,
             "-o", top, "-j", "1", *sources], work, minutes)
        return [str(work / top), VERILATOR_ERROR_LIMIT]
    raise SimulatorError(f"unknown simulator {simulator}")
