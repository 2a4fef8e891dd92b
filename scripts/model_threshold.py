#!/usr/bin/env python3
"""Runs benches/datasheet/model_threshold.sv in Icarus with each corner's fitted model.

The parameters come from the model bench's run at that corner
(build/signoff/gasdpet.sim.model/spec/model/CORNER/model), as `make datasheet`
leaves them. Writes build/model_threshold/CORNER.log with one
`thr50_fc_at_SETTING = VALUE` line a setting.

Usage: model_threshold.py CORNER ...
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_simulators  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/gasdpet.sim.model/spec/model"
OUTPUT = ROOT / "build/model_threshold"
SETTINGS = (5, 10, 20, 50)
LINE = re.compile(r"^thr50_fc_at_(\d+) = (\S+)$", re.M)


def run(corner):
    parameters = RUNS / corner / "model"
    if not (parameters / "gasdpet_channel_params.svh").is_file():
        raise model_simulators.SimulatorError(f"no fitted model at {parameters}; run the model bench at {corner}")
    work = OUTPUT / corner
    command = model_simulators.build("icarus", work, "model_threshold",
                                     [ROOT / "model/gasdpet_channel.sv", ROOT / "benches/datasheet/model_threshold.sv"],
                                     parameters, minutes=5)
    output, _ = model_simulators.run(command, work, minutes=20)
    found = {int(setting): float(value) for setting, value in LINE.findall(output)}
    if sorted(found) != list(SETTINGS):
        raise model_simulators.SimulatorError(f"{corner}: the testbench printed {sorted(found)}, not {list(SETTINGS)}")
    text = "".join(f"thr50_fc_at_{setting} = {found[setting]:.4f}\n" for setting in SETTINGS)
    (OUTPUT / f"{corner}.log").write_text(text)
    print(f"{corner}: " + ", ".join(f"{setting} -> {found[setting]:.2f} fC" for setting in SETTINGS))


def main(corners):
    if not corners:
        print(__doc__.strip().splitlines()[-1])
        return 2
    try:
        for corner in corners:
            run(corner)
    except model_simulators.SimulatorError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
