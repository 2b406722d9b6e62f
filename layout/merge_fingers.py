#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py         write identical extracted fingers as one instance
# ==============================================================================
"""Magic extracts every gate finger of a finger array as its own MOS. Fingers
that join the same four nets with the same model and sizes are written back
as one instance with the kit's multiplier m set to their count, which the
models evaluate once and scale exactly. Fingers that differ in any size, such
as the ends of an array with their wider diffusion, stay in groups of their
own, so the netlist simulates as Magic extracted it. Every other line, every
capacitor among them, is kept as it is.

usage: merge_fingers.py EXTRACTED OUT
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SIZES = ("w", "l", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([fpnumk]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = OrderedDict()
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"parameter without a value in {line!r}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in SIZES:
        if key not in params:
            raise NetlistError(f"{fields[0]} has no {key}")
    return {"name": fields[0], "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "model": fields[5], "params": params}


def merge(text):
    out, groups = [], OrderedDict()
    inside = False
    for line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = True
        if inside and lowered.startswith(".ends"):
            for key, members in groups.items():
                out.append(joined(members))
            groups.clear()
            inside = False
        device = parse_mos(line) if line[:1] in "Xx" else None
        if device is None:
            out.append(line)
            continue
        first, second = sorted((device["d"], device["s"]))
        if (device["d"], device["s"]) != (first, second):
            params = device["params"]
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
            device["d"], device["s"] = first, second
        if "m" in device["params"]:
            raise NetlistError(f"{device['name']} already has a multiplier")
        key = (device["model"], device["d"], device["g"], device["s"], device["b"],
               tuple(sorted((name, round(value(text), 18) if name in SIZES else text)
                            for name, text in device["params"].items())))
        groups.setdefault(key, []).append(device)
    if groups or inside:
        raise NetlistError("netlist ends inside a subcircuit")
    return "\n".join(out) + "\n"


def joined(members):
    first = members[0]
    text = " ".join(f"{key}={val}" for key, val in first["params"].items())
    count = f" m={len(members)}" if len(members) > 1 else ""
    return f"{first['name']} {first['d']} {first['g']} {first['s']} {first['b']} {first['model']} {text}{count}"


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        if ".subckt" not in text.lower():
            raise NetlistError("no subcircuit in the netlist")
        merged = merge(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {argv[1]}: {error}")
    with open(argv[2], "w") as handle:
        handle.write(merged)


if __name__ == "__main__":
    main(sys.argv)
