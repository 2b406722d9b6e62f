#!/usr/bin/env python3
# ==============================================================================
# band_settle.py           ring drift after a band change
# ==============================================================================
"""Band-settle bench: the ring's frequency from 5 to 150 ns after a band change.

The ring with the IP's loads starts in band 15 at code 15, steps to band 16
and back, and each change is read every 5 ns against its read at 150 ns. The
figure held to 50 ppm is the largest deviation from 20 ns on; the read at
5 ns is printed beside it, because the HBTs' self-heating after the frequency
step still moves the ring then. The bench also prints the lowest voltage of
every band switch node while its bit is open, from 5 ns after the change
that opened it, since an open switch whose drain swings below vss conducts.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bank_nodes  # noqa: E402
from bank_nodes import NODES  # noqa: E402
import characterise  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
import spice_run  # noqa: E402
from spice_run import fail  # noqa: E402

CODE = 15
BANDS = (15, 16, 15)
CHANGES = (20e-9, 185e-9)
# The last read needs 33 periods from 335 ns, about 16 ns at band 15 with
# slow devices at -40 C, so the run goes on to 360 ns.
STOP = 360e-9

EARLIEST = 5e-9
SETTLED_FROM = 20e-9
SPACING = 5e-9
READS = 30
# A read fits a line to 33 rising edges, because the end points of one
# window alone scatter by about 30 ppm at the 5 ps time step.
PERIODS = 32

NAME = "band_settle"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def fitted_frequency(edges, start, periods=PERIODS):
    """Frequency from a line fitted to the first periods + 1 edges after `start`."""
    after = edges[edges >= start][:periods + 1]
    if len(after) < periods + 1:
        raise MeasureError(f"{len(after)} edges after {start * 1e9:.2f} ns, need {periods + 1}")
    slope = np.polyfit(np.arange(len(after)), after, 1)[0]
    return 1.0 / slope


def drift_ppm(edges, change, next_event):
    """Deviation at each read after `change` from the last read, in ppm.

    The last read must end before `next_event`.
    """
    starts = change + EARLIEST + SPACING * np.arange(READS)
    freqs = np.array([fitted_frequency(edges, start) for start in starts])
    last = edges[edges >= starts[-1]][PERIODS]
    if last > next_event:
        raise MeasureError(f"the read at {(starts[-1] - change) * 1e9:.0f} ns runs past "
                           f"{next_event * 1e9:.0f} ns")
    return starts - change, 1e6 * (freqs / freqs[-1] - 1.0), freqs[-1]


def worst_ppm(deviations):
    return float(np.max(np.abs(deviations)))


def settled_ppm(reads, deviations, start=SETTLED_FROM):
    """Largest deviation of the reads from `start` after the change on."""
    reads = np.asarray(reads, dtype=float)
    deviations = np.asarray(deviations, dtype=float)
    if reads.shape != deviations.shape or not np.all(np.isfinite(deviations)):
        raise MeasureError("the reads and their deviations do not match")
    later = reads >= start - 1e-12
    if np.count_nonzero(later) < 2:
        raise MeasureError(f"fewer than two reads from {start * 1e9:.0f} ns on")
    return worst_ppm(deviations[later])


def first_ppm(reads, deviations):
    """Deviation of the read at EARLIEST after the change."""
    if len(reads) == 0 or abs(reads[0] - EARLIEST) > 1e-12:
        raise MeasureError(f"the first read is not {EARLIEST * 1e9:.0f} ns after the change")
    return float(deviations[0])


# ------------------------------------------------------------------------------
# Open switch nodes
# ------------------------------------------------------------------------------

def segments(bands, changes, stop):
    """(start, end, band) of every stretch at one band."""
    starts = (0.0,) + tuple(changes)
    return list(zip(starts, tuple(changes) + (stop,), bands))


def open_lows(time, nodes, stretches):
    """Lowest voltage of every switch node while its bit is open.

    `nodes` maps a node name, whose last digit is its bit, to its trace. Each
    stretch is read from EARLIEST after its start to its end. Returns the
    node's lowest voltage and the band it was read in; a node whose bit is
    open in no stretch fails.
    """
    time = np.asarray(time, dtype=float)
    if not nodes:
        raise MeasureError("no switch node trace")
    lows = {}
    for start, end, band in stretches:
        inside = (time >= start + EARLIEST) & (time < end)
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"too few points in band {band} to read the open nodes")
        for name, trace in nodes.items():
            trace = np.asarray(trace, dtype=float)
            if trace.shape != time.shape or not np.all(np.isfinite(trace)):
                raise MeasureError(f"the trace of {name} does not match the run's time")
            if not (band >> int(name[-1])) & 1:
                continue
            low = float(np.min(trace[inside]))
            if name not in lows or low < lows[name][0]:
                lows[name] = (low, band)
    never = sorted(set(nodes) - set(lows))
    if never:
        raise MeasureError(f"switch nodes {', '.join(never)} are open in no band of the run")
    return lows


def lowest(lows):
    """Name, voltage and band of the lowest open node."""
    name = min(lows, key=lambda node: lows[node][0])
    return name, *lows[name]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    corner, folder, header, netlist = spice_run.bench_inputs()
    vdd = float(spice_run.environment("SIGNOFF_VDD"))
    spice_run.spiceinit(folder)

    steps = [(0.0, BANDS[0])] + list(zip(CHANGES, BANDS[1:]))
    body = characterise.ring_body(steps, [(0.0, CODE)], [(0.0, vdd / 2)])
    control = characterise.tran(NAME, STOP) + "\n" + bank_nodes.node_control(NAME)
    try:
        _, cpu = spice_run.run(folder, NAME, header, netlist, body, control, title=NAME)
        time, (ring, _, _) = measure.read_wrdata(folder / f"{NAME}.dat", 3)
        edges = np.asarray(measure.rising_edges(time, ring, 0.0))
        results = []
        for change, next_event in zip(CHANGES, CHANGES[1:] + (STOP,)):
            reads, deviations, settled = drift_ppm(edges, change, next_event)
            results.append((reads, deviations, settled, first_ppm(reads, deviations),
                            settled_ppm(reads, deviations)))
        node_time, traces = bank_nodes.read_nodes(folder, NAME)
        lows = open_lows(node_time, traces, segments(BANDS, CHANGES, STOP))
    except MeasureError as error:
        fail(str(error))

    for (before, after), (reads, deviations, settled, first, worst) in zip(
            zip(BANDS, BANDS[1:]), results):
        for read, deviation in zip(reads[:-1], deviations[:-1]):
            print(f"band_settle: {before} to {after} at {read * 1e9:.0f} ns, {deviation:+.1f} ppm")
        print(f"f_band{after}_ghz = {settled / 1e9:.6f}")
        print(f"drift_{before}_to_{after}_5ns_ppm = {first:.1f}")
        print(f"drift_{before}_to_{after}_ppm = {worst:.1f}")
    for node in NODES:
        low, band = lows[node]
        print(f"band_settle: open node {node} lowest {low:+.3f} V (band {band})")
    node, low, band = lowest(lows)
    print(f"band_settle: lowest open node {node} in band {band}")
    print(f"open_node_low_v = {low:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
