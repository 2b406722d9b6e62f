#!/usr/bin/env python3
# ==============================================================================
# vce.py                   largest HBT Vce over the whole IP
# ==============================================================================
"""Largest collector-emitter voltage of every npn13G2 in pll_top, all blocks
on transistors, over the operating point (the transient's first point) and a
few ns of oscillation.

The HBTs are read from the netlists, so a new one is covered without a change
here. The ring is kicked at 0.1 ns and the reference's first edge comes at
3 ns, so the detectors, the pump and the dividers switch within the run while
vp stays near vdda/2.
"""

import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP_FILES = [ROOT / "circuits" / "pll_top.spice", ROOT / "circuits" / "spine_line.spice"]

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

HBT = "npn13g2"
RING = "ring_core"
STOP = 4e-9
MAX_STEP = "5p"
REF_PERIOD = 10e-9
REF_EDGE = 80e-12
REF_DELAY = 3e-9
# The kick drags p0 below its oscillating low level, so the figures over the
# whole run carry that stress. A second set reads the oscillation alone.
OSCILLATION_START = 1e-9
BAND = 22
TAIL_CODE = 15
PUMP_CODE = 15
TRIM = 8
# vectors are saved and written in groups to keep ngspice lines short
GROUP = 40
MAX_WARNINGS = 1000
# a kit warning and the saved waveforms read the same points
WARNING_TOLERANCE = 0.02
TIMEOUT_S = 3600
VP_TOLERANCE = 0.3


def fail(message):
    print(f"vce: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with comments dropped and continuations joined, lowercased."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def with_includes(text, base=None):
    """The netlist text with each file it includes appended, one level deep:
    signoff hands a cell given as a netlist to the benches as an include."""
    parts = [text]
    for match in re.finditer(r'^\.include\s+"?([^"\s]+)"?\s*$', text, re.M | re.I):
        path = Path(match.group(1))
        if not path.is_absolute() and base is not None:
            path = Path(base) / path
        if not path.exists():
            raise MeasureError(f"the netlist includes {path}, which does not exist")
        parts.append(path.read_text())
    return "\n".join(parts)


def instance_parts(line):
    """Name, nodes and cell of an X instance line."""
    words = re.sub(r"\{[^}]*\}", "{}", line).split()
    words = [word for word in words if "=" not in word]
    if len(words) < 3:
        raise MeasureError(f"instance with no nodes or no cell: {line!r}")
    return words[0], words[1:-1], words[-1]


def read_subcircuits(texts):
    """Each subcircuit's ports and X instances, from the netlist texts."""
    cells = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise MeasureError(f".subckt {words[1]} opens inside {current}")
                if len(words) < 2:
                    raise MeasureError(".subckt with no name")
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                cells[current] = {"ports": ports, "instances": []}
            elif words[0] == ".ends":
                if current is None:
                    raise MeasureError(".ends with no .subckt open")
                current = None
            elif current is not None and words[0].startswith("x"):
                cells[current]["instances"].append(instance_parts(line))
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return cells


def find_hbts(cells, top, path, nets):
    """Every npn13G2 below `top`: name, collector, emitter and owning cells.

    `path` is the instance's ngspice prefix and `nets` maps the cell's ports
    to the nets they meet above. A node inside a cell is named by its path.
    """
    def net(node):
        if node in nets:
            return nets[node]
        if node == "0":
            return "0"
        return f"{path}.{node}"

    found = []
    for name, nodes, cell in cells[top]["instances"]:
        if cell == HBT:
            if len(nodes) != 4:
                raise MeasureError(f"{path}.{name}: npn13G2 with {len(nodes)} nodes, expected 4")
            found.append({"device": f"{path}.{name}", "collector": net(nodes[0]),
                          "emitter": net(nodes[2]), "cells": [top]})
        elif cell.startswith("npn"):
            raise MeasureError(f"{path}.{name}: HBT {cell} has no Vce limit in this bench")
        elif cell in cells:
            ports = cells[cell]["ports"]
            if len(ports) != len(nodes):
                raise MeasureError(f"{path}.{name}: {len(nodes)} nodes for {cell}'s "
                                   f"{len(ports)} ports")
            inner = dict(zip(ports, (net(node) for node in nodes)))
            for hbt in find_hbts(cells, cell, f"{path}.{name}", inner):
                hbt["cells"].append(top)
                found.append(hbt)
    return found


def top_hbts(texts, instance, cell, nets):
    cells = read_subcircuits(texts)
    if cell not in cells:
        raise MeasureError(f"no subcircuit {cell} in the netlists")
    hbts = find_hbts(cells, cell, instance.lower(), dict(zip(cells[cell]["ports"], nets)))
    if not hbts:
        raise MeasureError(f"no npn13G2 below {cell}")
    return hbts


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def voltage(data, node):
    if node == "0":
        return np.zeros_like(data["time"])
    key = f"v({node})"
    if key not in data:
        raise MeasureError(f"the waveforms have no vector {key}")
    return data[key]


def vce_figures(data, hbts, ring=RING):
    """Largest Vce of all HBTs, of those outside `ring`, and of each cell.

    Each result is (volts, device). A cell's figure covers the HBTs it holds
    directly, so a block's own devices are told from its parent's.
    """
    stress = {hbt["device"]: (voltage(data, hbt["collector"]), voltage(data, hbt["emitter"]))
              for hbt in hbts}
    figures = {"all": measure.largest_vce(stress)}
    outside = {hbt["device"]: stress[hbt["device"]] for hbt in hbts if ring not in hbt["cells"]}
    figures["outside_ring"] = measure.largest_vce(outside)
    for cell in sorted({hbt["cells"][0] for hbt in hbts}):
        own = {hbt["device"]: stress[hbt["device"]] for hbt in hbts if hbt["cells"][0] == cell}
        figures[cell] = measure.largest_vce(own)
    return figures


def window(data, start):
    """The waveforms from `start` on."""
    keep = data["time"] >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two points after {start * 1e9:.2f} ns")
    return {name: values[keep] for name, values in data.items()}


def kit_warnings(output):
    """(device, quantity, volts) of each safe-operating-area warning in a log."""
    pattern = (r"^Instance:\s*q\.(\S+)\.qnpn13g2\s.*?\|(\w+)\|\s*=\s*(\S+)\s+has exceeded")
    found = []
    for device, quantity, text in re.findall(pattern, output, re.M | re.I):
        try:
            found.append((device.lower(), quantity.lower(), float(text)))
        except ValueError:
            raise MeasureError(f"unreadable kit warning value {text!r} for {device}") from None
    return found


def check_warnings(warnings, data, hbts):
    """Every device the kit flags for Vce is a found HBT, at the Vce read here.

    The kit checks |Vce|, so a device flagged for a reverse voltage fails
    here too, rather than passing on its forward figure.
    """
    known = {hbt["device"]: hbt for hbt in hbts}
    for device, quantity, volts in warnings:
        if quantity != "vce":
            continue
        if device not in known:
            raise MeasureError(f"the kit flags {device}, which the netlists do not list as an HBT")
        hbt = known[device]
        vce = voltage(data, hbt["collector"]) - voltage(data, hbt["emitter"])
        if volts > float(np.max(np.abs(vce))) + WARNING_TOLERANCE:
            raise MeasureError(f"the kit reads |Vce| = {volts:.3f} V on {device}, above "
                               f"the {float(np.max(np.abs(vce))):.3f} V read from its nodes")
        if volts > float(np.max(vce)) + WARNING_TOLERANCE:
            raise MeasureError(f"{device} is reverse biased to {volts:.3f} V")


def read_groups(paths):
    """Waveform files of one run, merged, on one time axis."""
    merged = {}
    for path in paths:
        data = measure.read_named(path)
        if merged and not np.array_equal(data["time"], merged["time"]):
            raise MeasureError(f"{path}: time axis differs from the first file's")
        merged.update(data)
    if not merged:
        raise MeasureError("no waveform files")
    return merged


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

TOP_NETS = ["ref_in", "clk_logic", "early"] + [f"c{k}" for k in range(1, 32)] + \
    [f"b{k}" for k in range(5)] + [f"t{k}" for k in range(5)] + \
    [f"d{k}" for k in range(4)] + ["n_sel", "div", "vp", "tap_p", "tap_n", "p0",
                                   "vdda", "vddl", "0"]


def deck_body():
    tail = "\n".join(f"Vcell{k} cell{k}_src 0 {{vddl*{int(k <= TAIL_CODE)}}}\n"
                     f"XRcell{k} c{k} cell{k}_src vddl 0 sg13g2_buf_1" for k in range(1, 32))
    high = REF_PERIOD / 2 - REF_EDGE
    return f"""
.include {TOP_FILES[0]}
.include {TOP_FILES[1]}
VDDA vdda 0 {{vdd}}
VDDL vddl 0 {{vddl}}

* reference, 100 MHz from 50 ohm
Vref refsrc 0 pulse(0 {{vddl}} {REF_DELAY:.3e} {REF_EDGE:.3e} {REF_EDGE:.3e}
+ {high:.4e} {REF_PERIOD:.4e})
Rref refsrc ref_in 50

Xtop {" ".join(TOP_NETS[:3])}
+ {" ".join(TOP_NETS[3:34])}
+ {" ".join(TOP_NETS[34:])} pll_top

* static registers, N = 32
{tail}
{spice_run.register_bits("band", BAND, 5, "b")}
{spice_run.register_bits("icp", PUMP_CODE, 5, "t")}
{spice_run.register_bits("trim", TRIM, 4, "d")}
Vsel sel_src 0 {{vddl}}
XRsel n_sel sel_src vddl 0 sg13g2_buf_1

* The detector starts reset, so the pump idles and vp rests near vdda/2. The
* ring is kicked out of one node, because an .ic on its nodes stops the
* operating point.
.ic v(xtop.xpfd.resetb)=0
Ikick p0 0 pwl(0 0 0.1n 0 0.12n 1m 0.22n 1m 0.24n 0)
.option klu rshunt=1e12
"""


def deck_control(nodes):
    vectors = [f"v({node})" for node in nodes]
    groups = [vectors[k:k + GROUP] for k in range(0, len(vectors), GROUP)]
    # the kit's checks start only when the circuit is reset after the option
    lines = ["set wr_vecnames", "set wr_singlescale", f"option warn=1 maxwarns={MAX_WARNINGS}",
             "reset"]
    lines += [f"save {' '.join(group)}" for group in groups]
    lines.append(f"tran {MAX_STEP} {STOP:.4e} 0 {MAX_STEP}")
    lines += [f"wrdata vce_{k}.dat {' '.join(group)}" for k, group in enumerate(groups)]
    return "\n".join(lines), len(groups)


def run(folder, header, netlist, body, control):
    deck = folder / "vce.sp"
    cells = Path(netlist).read_text()
    missing = ".subckt sg13g2_buf_1 " not in cells
    kit_cells = f".include {spice_run.STDCELLS}\n" if missing else ""
    deck.write_text(f"vce: every HBT of the IP\n.include {header}\n.include {netlist}\n"
                    f"{kit_cells}{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
    log = folder / "vce.log"
    with open(log, "w") as out:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            fail(f"ngspice ran past {TIMEOUT_S} s")
    output = log.read_text(errors="replace")
    if spice_run.failed(result.returncode, output):
        fail(f"ngspice failed, see {log}")
    return output


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    _, folder, header, netlist = spice_run.bench_inputs(fail)
    vdd = float(spice_run.environment("SIGNOFF_VDD", fail))
    spice_run.spiceinit(folder)
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        texts = [with_includes(Path(netlist).read_text(), Path(netlist).parent)]
        texts += [path.read_text() for path in TOP_FILES]
        hbts = top_hbts(texts, "xtop", "pll_top", TOP_NETS)
        nodes = sorted({hbt[end] for hbt in hbts for end in ("collector", "emitter")} - {"0"})
        nodes.append("vp")
        control, count = deck_control(nodes)
        output = run(folder, header, netlist, deck_body(), control)
        data = read_groups([folder / f"vce_{k}.dat" for k in range(count)])
        if data["time"][-1] < 0.99 * STOP:
            raise MeasureError(f"the transient ended at {data['time'][-1] * 1e9:.3f} ns")
        figures = vce_figures(data, hbts)
        oscillation = vce_figures(window(data, OSCILLATION_START), hbts)
        vp = voltage(data, "vp")
        if abs(vp[0] - vdd / 2) > VP_TOLERANCE:
            raise MeasureError(f"vp starts at {vp[0]:.3f} V, not near vdda/2; the pump "
                               "is not idle at the operating point")
        warnings = kit_warnings(output)
        check_warnings(warnings, data, hbts)
    except (MeasureError, OSError) as error:
        fail(str(error))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    for name, (value, device) in figures.items():
        print(f"vce: largest Vce {value:.3f} V of {name} at {device}")
    for name in ("all", "outside_ring"):
        value, device = oscillation[name]
        print(f"vce: largest Vce {value:.3f} V of {name} from "
              f"{OSCILLATION_START * 1e9:.1f} ns on, at {device}")
    print(f"hbt_count = {len(hbts)}")
    print(f"vp_start_v = {vp[0]:.3f}")
    print(f"vp_end_v = {vp[-1]:.3f}")
    print(f"vce_max_v = {figures['all'][0]:.3f}")
    print(f"vce_max_outside_ring_v = {figures['outside_ring'][0]:.3f}")
    for name, (value, _) in figures.items():
        if name not in ("all", "outside_ring"):
            print(f"vce_{name}_v = {value:.3f}")
    print(f"oscillation_vce_max_v = {oscillation['all'][0]:.3f}")
    print(f"oscillation_vce_max_outside_ring_v = {oscillation['outside_ring'][0]:.3f}")
    flagged = {device for device, quantity, _ in warnings if quantity == "vce"}
    print(f"kit_vce_warnings = {len(flagged)}")
    print(f"kit_other_warnings = {sum(quantity != 'vce' for _, quantity, _ in warnings)}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
