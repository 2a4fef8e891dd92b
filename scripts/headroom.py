#!/usr/bin/env python3
"""Worst saturation margin (|V_DS| - V_DSAT) of each block's analog devices at the operating point.

Reads devices.txt, which the oppoint bench writes with ngspice's `show m`, from
$SIGNOFF_DIR (or the folder given as the only argument), with the supply that
the bench writes to supply.txt. Devices are grouped by their instance under xchannel.

The comparator's decision node and the logic behind it are left out, because
at rest each of them sits at a rail by design. They are found by their nets in
the netlist that was simulated (cells.spice in the same folder), so the same
rule holds for a drawn cell, whose devices the extraction renumbers: every
MOSFET of gasdpet_comp with a terminal on out2, d1, d2, nor1, hit, ok, nok,
nokx, low or lowb. In the schematic these are the two devices that drive the
decision node (xmcopye, xmmiro), the inverters, the output NOR, the bias timer
with its supply detector and the gate that raises nok from it, and the
hysteresis switches; the hysteresis source (xmhyst)
counts. Shorted dummies of a drawn cell (no current, and V_GS and V_DS both
under 1 mV) are left out too. Every other MOSFET of the channel counts, the
restorer's steering pair and the bias block's mirrors among them.

ngspice cuts a device's model field to 21 characters, so a name that was cut
is matched as a prefix; a prefix that fits both a logic device and a counted
one is an error.
"""

import os
import sys
from pathlib import Path

BLOCKS = {"xpa": "preamp", "xsh": "shaper", "xblr": "blr", "xth": "thresh", "xcmp": "comp", "xbias": "bias", "xmon": "monitor"}
ROWS = ("device", "model", "vds", "vgs", "vdsat", "id")
LOGIC_NETS = {"gasdpet_comp": {"out2", "d1", "d2", "nor1", "hit", "ok", "nok", "nokx", "low", "lowb"}}
CELLS = {"preamp": "gasdpet_preamp", "shaper": "gasdpet_shaper", "blr": "gasdpet_blr", "thresh": "gasdpet_thresh",
         "comp": "gasdpet_comp", "bias": "gasdpet_bias", "monitor": "gasdpet_monitor"}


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


def netlist(path):
    """{cell: {instance: is logic}} for the MOSFETs of each cell that has logic nets."""
    found = {}
    cell = None
    for text in path.read_text().splitlines():
        words = text.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            cell = words[1] if words[1] in LOGIC_NETS else None
            if cell:
                found[cell] = {}
        elif words[0] == ".ends":
            cell = None
        elif cell and words[0].startswith("x") and len(words) > 5 and "fet" in words[5]:
            found[cell][words[0]] = any(net in LOGIC_NETS[cell] for net in words[1:4])
    missing = [name for name in LOGIC_NETS if not found.get(name)]
    if missing:
        raise ValueError(f"{path.name} has no MOSFET of {', '.join(missing)}")
    return found


def instance(device, name):
    """The device's own instance name inside its block, and whether ngspice cut it short."""
    field = device["model"]
    prefix = f"xchannel.{next(key for key, value in BLOCKS.items() if value == name)}."
    if not field.startswith(prefix):
        raise ValueError(f"{device['device']}: its model field {field} does not start with {prefix}")
    rest = field[len(prefix):]
    return rest.split(":")[0], ":" not in rest


def is_logic(device, name, cells):
    instances = cells.get(CELLS[name])
    if instances is None:
        return False
    own, cut = instance(device, name)
    matches = {value for key, value in instances.items() if key == own or (cut and key.startswith(own))}
    if not matches:
        raise ValueError(f"{device['model']}: no such MOSFET in {CELLS[name]}")
    if len(matches) > 1:
        raise ValueError(f"{device['model']}: the name is cut too short to tell logic from analog")
    return matches.pop()


def margins(devices, vdd, cells):
    """{block: (worst margin in V, model field of that device)} and the devices left out."""
    if not vdd > 0:
        raise ValueError(f"the supply {vdd} must be positive")
    worst = {}
    left_out = []
    for device in devices:
        name = block(device)
        if name is None:
            continue
        dummy = abs(device["id"]) < 1e-12 and abs(device["vgs"]) < 1e-3 and abs(device["vds"]) < 1e-3
        if dummy or is_logic(device, name, cells):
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
        worst, left_out = margins(read(folder / "devices.txt"), vdd, netlist(folder / "cells.spice"))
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
