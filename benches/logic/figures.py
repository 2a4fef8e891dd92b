#!/usr/bin/env python3
"""Figures of the logic bench from the Icarus and Verilator logs of its testbench."""

import re
import sys
from pathlib import Path

RESULT = re.compile(r"^RESULT (\w+) (.*)$")
# Icarus prints "ERROR: ...", Verilator "%Error: ..." or, from $error, "[time] %Error: ..."
ERROR = re.compile(r"^(\[\d+\] )?(ERROR|FATAL|%Error|%Fatal)")


class LogError(Exception):
    pass


def number(text, kind, where):
    try:
        return kind(text)
    except ValueError:
        raise LogError(f"{where}: '{text}' is not a number") from None


def read_log(path):
    """The RESULT lines of one simulator's log, and the count of its error lines."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: missing")
    results = {}
    errors = 0
    for line in path.read_text(errors="replace").splitlines():
        if ERROR.match(line):
            errors += 1
        match = RESULT.match(line)
        if not match:
            continue
        name, rest = match.groups()
        if name in results:
            raise LogError(f"{path}: RESULT {name} printed twice")
        if name == "failures":
            fields = re.fullmatch(r"(\S+) checks (\S+)", rest)
            if not fields:
                raise LogError(f"{path}: garbled line '{line}'")
            results["failures"] = number(fields.group(1), int, path)
            results["checks"] = number(fields.group(2), int, path)
        elif name == "reset_unknowns":
            results[name] = number(rest, int, path)
        else:
            results[name] = number(rest, float, path)
    if "failures" not in results:
        raise LogError(f"{path}: no RESULT failures line, so the testbench did not finish")
    if results["checks"] <= 0:
        raise LogError(f"{path}: no checks ran")
    return results, errors


def figures(icarus_log, verilator_log):
    icarus, icarus_errors = read_log(icarus_log)
    verilator, verilator_errors = read_log(verilator_log)
    if "reset_unknowns" not in icarus:
        raise LogError(f"{icarus_log}: no RESULT reset_unknowns line")
    for name in ("threshold_fc", "trim_step_fc"):
        if name not in icarus:
            raise LogError(f"{icarus_log}: no RESULT {name} line")
    icarus_failures = icarus["failures"] + icarus_errors
    verilator_failures = verilator["failures"] + verilator_errors
    return {
        "failures": icarus_failures + verilator_failures,
        "reset_unknowns": icarus["reset_unknowns"],
        "icarus_failures": icarus_failures,
        "verilator_failures": verilator_failures,
        "icarus_checks": icarus["checks"],
        "verilator_checks": verilator["checks"],
        "threshold_fc": icarus["threshold_fc"],
        "trim_step_fc": icarus["trim_step_fc"],
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py ICARUS_LOG VERILATOR_LOG", file=sys.stderr)
        return 2
    try:
        found = figures(*argv)
    except LogError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
