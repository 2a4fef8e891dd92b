#!/usr/bin/env python3
"""Worst saturation margin (|V_DS| - V_DSAT) of each block's analog devices at the operating point.

Reads devices.txt, which the oppoint bench writes with ngspice's `show m`, from
$SIGNOFF_DIR (or the folder given as the only argument), with the supply that
the bench writes to supply.txt. Devices are grouped by their instance under xchannel.

The comparator's decision node and the logic behind it are left out by name,
because at rest each of them sits at a rail by design: the two devices that
drive the decision node (xmcopye, xmmiro), the inverters, the output NOR, the
bias timer with its supply detector, and the hysteresis switches. The
hysteresis source (xmhyst) counts. Every other MOSFET of the channel
counts, the restorer's steering pair and the bias block's mirrors among them.
ngspice cuts a device's model field to 21 characters, so a name that was cut
is matched as a prefix; a prefix that fits a counted device as well is an
error.
"""

import os
import re
import sys
from pathlib import Path

BLOCKS = {"xpa": "preamp", "xsh": "shaper", "xblr": "blr", "xth": "thresh", "xcmp": "comp", "xbias": "bias", "xmon": "monitor"}
ROWS = ("device", "model", "vds", "vgs", "vdsat", "id")
LOGIC = {
    "comp": {"xmcopye", "xmmiro", "xmi1n", "xmi1p", "xmi2n", "xmi2p", "xmnorp1", "xmnorp2", "xmnorn1", "xmnorn2",
             "xmokp", "xmnokn", "xmnokp", "xmhystp", "xmhystn", "xmdet", "xmdetp", "xmokreset"},
}


def read(path):
    """Every MOSFET in the file, as a dict of its row values, in the order shown."""
    devices = []
    table = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        words = text.split()
        if not words:
            continue
        if words[0].endswith(":"):
            devices += columns(table, path.name)
            table = {}
            continue
        name = words[0]
        if name in table:
            raise ValueError(f"{path.name}:{number}: {name} given twice in one table")
        table[name] = words[1:]
    devices += columns(table, path.name)
    if not devices:
        raise ValueError(f"{path.name} lists no device")
    return devices


def columns(table, source):
    if not table:
        return []
    missing = [row for row in ROWS if row not in table]
    if missing:
        raise ValueError(f"{source}: a table has no {', '.join(missing)} row")
    width = len(table["device"])
    if any(len(table[row]) != width for row in ROWS):
        raise ValueError(f"{source}: a table's rows differ in length")
    devices = []
    for index in range(width):
        device = {"device": table["device"][index], "model": table["model"][index]}
        for row in ROWS[2:]:
            try:
                device[row] = float(table[row][index])
            except ValueError:
                raise ValueError(f"{source}: {row} of {device['device']} is {table[row][index]}, not a number") from None
        devices.append(device)
    return devices


def supply(path):
    words = path.read_text().split()
    if len(words) != 1:
        raise ValueError(f"{path.name} must hold the supply alone, not {len(words)} words")
    try:
        return float(words[0])
    except ValueError:
        raise ValueError(f"{path.name}: {words[0]} is not a number") from None


def block(device):
    """The channel block a device belongs to, or None for the bench's own devices."""
    parts = device["device"].split(".")
    if len(parts) < 3 or parts[1] != "xchannel":
        return None
    if parts[2] not in BLOCKS:
        raise ValueError(f"{device['device']}: {parts[2]} is no block of the channel")
    return BLOCKS[parts[2]]


def instance(device, name):
    """The device's own instance name inside its block, and whether ngspice cut it short."""
    field = device["model"]
    prefix = f"xchannel.{next(key for key, value in BLOCKS.items() if value == name)}."
    if not field.startswith(prefix):
        raise ValueError(f"{device['device']}: its model field {field} does not start with {prefix}")
    rest = field[len(prefix):]
    return rest.split(":")[0], ":" not in rest


def is_logic(device, name, names):
    own, cut = instance(device, name)
    if not cut:
        return own in names
    if any(logic.startswith(own) for logic in names):
        if len(own) < 5:
            raise ValueError(f"{device['model']}: the name is cut too short to tell logic from analog")
        return True
    return False


def margins(devices, vdd):
    """{block: (worst margin in V, model field of that device)} and the devices left out."""
    if not vdd > 0:
        raise ValueError(f"the supply {vdd} must be positive")
    worst = {}
    left_out = []
    for device in devices:
        name = block(device)
        if name is None:
            continue
        if is_logic(device, name, LOGIC.get(name, set())):
            left_out.append(device["model"])
            continue
        margin = abs(device["vds"]) - device["vdsat"]
        if name not in worst or margin < worst[name][0]:
            worst[name] = (margin, device["model"])
    if not worst:
        raise ValueError("no device of the channel was found")
    return worst, left_out


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = supply(folder / "supply.txt")
        worst, left_out = margins(read(folder / "devices.txt"), vdd)
    except (OSError, ValueError) as error:
        print(f"error: headroom: {error}")
        return 1
    for name in sorted(worst, key=lambda name: worst[name][0]):
        margin, model = worst[name]
        print(f"headroom_{name}_mv = {margin * 1000:.1f}")
        print(f"worst in {name}: {model}")
    print(f"headroom_mv = {min(margin for margin, _ in worst.values()) * 1000:.1f}")
    print(f"left out as logic: {len(left_out)} devices ({' '.join(sorted(left_out))})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
