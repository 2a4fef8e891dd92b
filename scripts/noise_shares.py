#!/usr/bin/env python3
"""Splits the noise bench's output noise by block and prints each block's ENC share.

Reads noise_summary.txt, which the noise bench writes with ngspice's per-device
summary, from $SIGNOFF_DIR (or the folder given as the only argument). Devices
are grouped by the block instance in their name; shares add in power.
"""

import math
import os
import re
import sys
from pathlib import Path

BLOCKS = {"xpa": "preamp", "xsh": "shaper", "xblr": "blr", "xth": "thresh", "xcmp": "comp", "xbias": "bias", "xmon": "monitor"}
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read(path):
    values = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip():
            continue
        match = LINE.match(text)
        if not match:
            raise ValueError(f"{path.name}:{number}: not a name and a value: {text.strip()[:60]}")
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise ValueError(f"{path.name}:{number}: {match[2]} is not a number") from None
    return values


def block(name):
    """The block a device belongs to: the instance under xchannel, the detector, or the bench."""
    parts = re.split(r"[._]", name)
    if "xchannel" in parts[:-1]:
        inner = parts[parts.index("xchannel") + 1]
        if inner not in BLOCKS:
            raise ValueError(f"{name}: {inner} is no block of the channel")
        return BLOCKS[inner]
    return "detector" if "xdetector" in parts else "bench"


def shares(values):
    """{block: ENC share in electrons} from the summary's onoise_total entries."""
    for needed in ("onoise_total", "enc_e"):
        if needed not in values:
            raise ValueError(f"the summary has no {needed}")
    total, enc = values["onoise_total"], values["enc_e"]
    if not total > 0 or not enc > 0:
        raise ValueError(f"onoise_total {total} and enc_e {enc} must be positive")

    # A device's own entry, without its parts (.id, .1overf, _thermal and so on)
    devices = [name for name in values if name.startswith("onoise_total") and name != "onoise_total"]
    own = [name for name in devices if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in devices)]
    if not own:
        raise ValueError("the summary lists no device (was the noise summary count left out?)")

    power = {}
    for name in own:
        power[block(name)] = power.get(block(name), 0.0) + values[name] ** 2
    found = math.sqrt(sum(power.values()))
    if abs(found - total) > 0.02 * total:
        raise ValueError(f"the devices add to {found:.4g} V rms, not onoise_total {total:.4g}")
    return {name: enc * math.sqrt(value) / total for name, value in power.items()}


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = shares(read(folder / "noise_summary.txt"))
    except (OSError, ValueError) as error:
        print(f"error: noise_shares: {error}")
        return 1
    for name in sorted(found, key=found.get, reverse=True):
        print(f"noise_{name}_e = {found[name]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
