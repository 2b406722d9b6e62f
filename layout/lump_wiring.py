#!/usr/bin/env python3
# ==============================================================================
# lump_wiring.py           schematic with the drawn wiring lumped per net
# ==============================================================================
"""Reads Magic's extraction of a drawn cell and adds each net's wiring
capacitance to the cell's schematic as one capacitor to the ground port.
A capacitor between two nets counts by how the other net moves: twice
between the two sides of a ring stage (p and n, fp and fn, p and fn, n and
fp), which swing against each other, not at all between a stage's node and
its own follower output (p and fp, n and fn), which follow it one Vbe lower,
and once between any other two nets. A capacitor between a ring node and a
band switch node stays between the two nets, because the switch node sits at
ground while its bit is closed and follows its ring node while it is open.
Nets of the extraction that the schematic does not name are listed in the
output's header, with their capacitance.

The schematic's kit transistors are written as the extraction writes them:
each finger an instance of its own, repeated with the kit's m, and with
pre_layout=0, because the kit's pre-layout estimate of the wiring would
otherwise be counted beside the drawn wiring.

usage: lump_wiring.py SCHEMATIC EXTRACTED CELL GROUND OUT [KIT_CELLS]
"""

import re
import sys
from collections import defaultdict

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
STAGE_NODE = re.compile(r"^(f?)([pn])(\d)$")
RING_NODE = re.compile(r"^[pn]\d$")
SWITCH_NODE = re.compile(r"^x[pn]\d\d$")
KIT_MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$", re.I)
PER_FINGER = {"w": "u", "ad": "p", "as": "p", "pd": "u", "ps": "u"}
# the kit's end and inner diffusion lengths, by which it estimates a
# multi-finger device's junctions when the schematic gives none
KIT_Z1, KIT_Z2, KIT_WMIN = 0.34e-6, 0.38e-6, 0.15e-6


class WiringError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise WiringError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def weight(net, other):
    """Share of a capacitor between net and other that loads net."""
    first, second = STAGE_NODE.match(net), STAGE_NODE.match(other)
    if not first or not second or first.group(3) != second.group(3):
        return 1.0
    return 2.0 if first.group(2) != second.group(2) else 0.0


def kept(net, other):
    """A capacitor that stays between its two nets rather than being lumped."""
    return bool(RING_NODE.match(net) and SWITCH_NODE.match(other) or
                RING_NODE.match(other) and SWITCH_NODE.match(net))


def wiring(extracted_text, ground):
    """Per-net lumped capacitance in farads, and the kept capacitors as
    (net, other, farads), from the extraction's capacitors."""
    lumped = defaultdict(float)
    between = defaultdict(float)
    seen = False
    for line in extracted_text.splitlines():
        if not line[:1] in "Cc":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise WiringError(f"capacitor line without a value: {line!r}")
        first, second, farads = fields[1], fields[2], value(fields[3])
        seen = True
        if kept(first, second):
            between[tuple(sorted((first, second)))] += farads
            continue
        for net, other in ((first, second), (second, first)):
            if net != ground:
                lumped[net] += farads if other == ground else weight(net, other) * farads
    if not seen:
        raise WiringError("the extraction holds no capacitor")
    return lumped, [(net, other, farads) for (net, other), farads in sorted(between.items())]


def kit_junctions(width, fingers):
    """The kit's own AS, AD, PS and PD of a multi-finger device, in m and m2.

    An even count shares its drains inside and has sources at both ends, an
    odd one has one of each at the ends.
    """
    finger = max(width / fingers, KIT_WMIN)
    if fingers % 2:
        area = finger * (KIT_Z1 + (fingers - 1) / 2 * KIT_Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + KIT_Z1 + (fingers - 1) / 2 * KIT_Z2)
        return area, area, perimeter, perimeter
    inner = max(fingers - 2, 0) / 2
    return (finger * (2 * KIT_Z1 + inner * KIT_Z2), finger * KIT_Z2 / 2 * fingers,
            2 * (finger * (2 + inner) + 2 * KIT_Z1 + inner * KIT_Z2), (finger + KIT_Z2) * fingers)


def as_extracted(line):
    """A kit transistor's line with one instance a finger and pre_layout=0."""
    text, _, comment = line.partition("$")
    fields = text.split()
    if len(fields) < 6 or not fields[0][:1] in "Xx" or not KIT_MOS.match(fields[5]):
        return line
    params = {}
    for item in fields[6:]:
        name, equals, number = item.partition("=")
        if not equals:
            raise WiringError(f"unreadable transistor parameter {item!r} in {line!r}")
        params[name.lower()] = number
    if "m" in params or "pre_layout" in params:
        raise WiringError(f"transistor already carries m or pre_layout: {line!r}")
    fingers = int(params.pop("ng", "1"))
    if fingers < 1:
        raise WiringError(f"transistor with {fingers} fingers: {line!r}")
    if fingers > 1 and not any(name in params for name in ("ad", "as", "pd", "ps")):
        junctions = kit_junctions(value(params["w"]), fingers)
        for name, number, unit in zip(("as", "ad", "ps", "pd"), junctions, "ppuu"):
            params[name] = f"{number / SCALE[unit]:.6g}{unit}"
    for name, unit in PER_FINGER.items():
        if name in params and fingers > 1:
            params[name] = f"{value(params[name]) / fingers / SCALE[unit]:.6g}{unit}"
    if fingers > 1:
        params["m"] = str(fingers)
    params["pre_layout"] = "0"
    device = " ".join(fields[:6] + [f"{name}={number}" for name, number in params.items()])
    return f"{device} ${comment}" if comment else device


def with_extracted_devices(schematic_text, cell):
    """The cell's subcircuit with its kit transistors written as extracted."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", schematic_text,
                      re.M | re.S | re.I)
    if not match:
        raise WiringError(f"no subcircuit {cell} in the schematic")
    body = "\n".join(as_extracted(line) for line in match.group(0).split("\n"))
    return schematic_text[:match.start()] + body + schematic_text[match.end():]


def schematic_nets(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise WiringError(f"no subcircuit {cell} in the schematic")
    body = re.sub(r"\n\+", " ", match.group(0))
    nets = set()
    for line in body.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            nets.update(fields[2:])
        elif fields[0][:1] in "XxCcRr":
            nets.update(item for item in fields[1:] if "=" not in item)
    return nets


def lumped_netlist(schematic_text, extracted_text, cell, ground):
    nets = schematic_nets(schematic_text, cell)
    schematic_text = with_extracted_devices(schematic_text, cell)
    lumped, between = wiring(extracted_text, ground)
    lines, unnamed = [], []
    for net in sorted(lumped):
        farads = lumped[net]
        if net in nets:
            lines.append(f"CW_{net} {net} {ground} {farads * 1e15:.3f}f")
        else:
            unnamed.append(f"* not in the schematic: {net} {farads * 1e15:.3f} fF")
    for net, other, farads in between:
        if net in nets and other in nets:
            lines.append(f"CW_{net}_{other} {net} {other} {farads * 1e15:.3f}f")
        else:
            unnamed.append(f"* not in the schematic: {net} to {other} {farads * 1e15:.3f} fF")
    end = re.search(rf"^\.ends\b.*$", schematic_text, re.M | re.I)
    header = [f"* {cell}: schematic with the drawn wiring lumped per net (generated by layout/lump_wiring.py)"]
    return "\n".join(header + unnamed) + "\n" + schematic_text[:end.start()] + \
        "\n* drawn wiring, lumped\n" + "\n".join(lines) + "\n" + schematic_text[end.start():]


def own_kit_cells(netlist_text, library_text, prefix):
    """Copies the kit's standard cells that the netlist uses under names of its
    own, because a netlist given to the benches is included as it is and other
    blocks of a bench include the kit's library too."""
    used = sorted(set(re.findall(r"\b(sg13g2_\w+)\b", netlist_text)))
    copies = []
    for name in used:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", library_text, re.M | re.S | re.I)
        if not match:
            raise WiringError(f"no subcircuit {name} in the kit's library")
        copies.append(match.group(0).replace(name, f"{prefix}{name}", 1))
        netlist_text = re.sub(rf"\b{name}\b", f"{prefix}{name}", netlist_text)
    return netlist_text + "\n" + "\n".join(copies) + "\n"


def main(argv):
    if len(argv) not in (6, 7):
        sys.exit(__doc__.strip().splitlines()[-1])
    schematic, extracted, cell, ground, out = argv[1:6]
    try:
        with open(schematic) as handle:
            schematic_text = handle.read()
        with open(extracted) as handle:
            extracted_text = handle.read()
        text = lumped_netlist(schematic_text, extracted_text, cell, ground)
        if len(argv) == 7:
            with open(argv[6]) as handle:
                text = own_kit_cells(text, handle.read(), f"{cell}_")
    except (OSError, WiringError) as error:
        sys.exit(f"lump_wiring: {error}")
    with open(out, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv)
