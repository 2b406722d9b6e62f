#!/usr/bin/env python3
# ==============================================================================
# bank_nodes.py            band switch node levels, short ring runs
# ==============================================================================
"""Bank bench: the band switch nodes while the ring runs.

An open switch's node must stay above vss on the ring's swing, or the switch
conducts on each negative peak and the "off" cap is partly switched in. A
closed switch's node must sit at vss. Two ring runs with the IP's loads go
side by side: band 31 at code 27, where every bit is open and the swing is
largest, and band 0 at code 3, where every bit is closed. Each is read over
the last part of the run, after the ring has built up its swing.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
import spice_run  # noqa: E402
from spice_run import fail  # noqa: E402

OPEN_BAND, OPEN_CODE = 31, 27
CLOSED_BAND, CLOSED_CODE = 0, 3
READ_FROM = 5e-9
STOP = 10e-9

NODES = [f"x{side}{stage}{bit}" for stage in range(4) for side in "pn" for bit in range(5)]
# node traces are written in groups to keep ngspice lines short
NODE_GROUP = 20


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def window(time, traces, start):
    """Every trace from `start` on, checked against the run's time."""
    time = np.asarray(time, dtype=float)
    if not traces:
        raise MeasureError("no switch node trace")
    missing = sorted(set(NODES) - set(traces))
    if missing:
        raise MeasureError(f"no trace of switch nodes {', '.join(missing)}")
    inside = time >= start
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"too few points after {start * 1e9:.1f} ns")
    read = {}
    for name, trace in traces.items():
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape or not np.all(np.isfinite(trace)):
            raise MeasureError(f"the trace of {name} does not match the run's time")
        read[name] = trace[inside]
    return read


def lowest(levels):
    """Name and value of the lowest entry."""
    name = min(levels, key=levels.get)
    return name, levels[name]


def highest(levels):
    """Name and value of the highest entry."""
    name = max(levels, key=levels.get)
    return name, levels[name]


def open_lows(time, traces, start=READ_FROM):
    """Lowest voltage of every node of a run with every bit open."""
    return {name: float(np.min(trace)) for name, trace in window(time, traces, start).items()}


def means(time, traces, start=READ_FROM):
    """Mean voltage of every node, the level it is held at."""
    return {name: float(np.mean(trace)) for name, trace in window(time, traces, start).items()}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def node_control(name):
    groups = [NODES[k:k + NODE_GROUP] for k in range(0, len(NODES), NODE_GROUP)]
    return "\n".join(f"wrdata {name}_nodes{k}.dat " +
                     " ".join(f"v(xring.{node})" for node in group)
                     for k, group in enumerate(groups))


def read_nodes(folder, name):
    traces, time = {}, None
    for k in range(0, len(NODES), NODE_GROUP):
        group = NODES[k:k + NODE_GROUP]
        times, values = measure.read_wrdata(Path(folder) / f"{name}_nodes{k // NODE_GROUP}.dat",
                                            len(group))
        if time is not None and (times.shape != time.shape or
                                 not np.allclose(times, time, rtol=0, atol=1e-15)):
            raise MeasureError("the switch node files do not share one time scale")
        time = times
        traces.update(zip(group, values))
    return time, traces


def ring_nodes(folder, header, netlist, vcm, band, code):
    name = f"bank_band{band}"
    body = characterise.ring_body([(0.0, band)], [(0.0, code)], [(0.0, vcm)])
    control = characterise.tran(name, STOP) + "\n" + node_control(name)
    _, cpu = spice_run.run(folder, name, header, netlist, body, control, title="bank")
    time, traces = read_nodes(folder, name)
    return time, traces, cpu


def main():
    corner, folder, header, netlist = spice_run.bench_inputs()
    vdd = float(spice_run.environment("SIGNOFF_VDD"))
    spice_run.spiceinit(folder)
    vcm = vdd / 2

    try:
        opened, closed = spice_run.side_by_side(
            lambda: ring_nodes(folder, header, netlist, vcm, OPEN_BAND, OPEN_CODE),
            lambda: ring_nodes(folder, header, netlist, vcm, CLOSED_BAND, CLOSED_CODE))
        lows = open_lows(*opened[:2])
        held = means(*opened[:2])
        levels = means(*closed[:2])
    except MeasureError as error:
        fail(str(error))

    for node in NODES:
        print(f"bank: {node} open {held[node]:+.3f} V mean, {lows[node]:+.3f} V lowest; "
              f"closed {levels[node]:+.4f} V mean")
    node, low = lowest(lows)
    print(f"bank: lowest open node {node} (band {OPEN_BAND}, code {OPEN_CODE})")
    print(f"open_low_v = {low:.4f}")
    node, level = highest(levels)
    print(f"bank: highest closed node {node} (band {CLOSED_BAND}, code {CLOSED_CODE})")
    print(f"closed_high_v = {level:.4f}")
    print(f"cpu_s = {opened[2] + closed[2]:.1f}")


if __name__ == "__main__":
    main()
