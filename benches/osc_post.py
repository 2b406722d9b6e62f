#!/usr/bin/env python3
# ==============================================================================
# osc_post.py              start-up time and largest HBT Vce of the ring
# ==============================================================================
"""Reads the osc bench's first run (band 31, code 27) from $SIGNOFF_DIR.

The deck writes osc_start.dat (ring node, tail and follower voltages) and
osc_start.txt (the length of its pre-roll). The ring is started by a kick at
0.1 ns. startup_ns is the time after which every two-period frequency stays
within 0.1% of the settled frequency, read over the last 4.5 ns of the
pre-roll. vce_max_v is the largest collector-emitter voltage of any ring HBT
(pairs, followers, clamps) over the whole run, band steps included.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

TOLERANCE = 1e-3
FINAL_WINDOW_S = 4.5e-9
STAGES = 4


def fail(message):
    print(f"osc_post: {message}", file=sys.stderr)
    sys.exit(1)


def preroll(path):
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    if len(words) != 2 or words[0] != "preroll_s":
        fail(f"{path}: expected 'preroll_s VALUE', found {' '.join(words)!r}")
    try:
        value = float(words[1])
    except ValueError:
        fail(f"{path}: pre-roll {words[1]!r} is not a number")
    if not value > FINAL_WINDOW_S:
        fail(f"{path}: pre-roll {value} s is shorter than the final window")
    return value


def column(data, name):
    if name not in data:
        fail(f"the waveform file has no vector {name}")
    return data[name]


def ring_stress(data):
    """Collector and emitter of every ring HBT, from ring_core's netlist."""
    supply = column(data, "v(vddr)")
    stress = {}
    for k in range(STAGES):
        p, n = column(data, f"v(p{k})"), column(data, f"v(n{k})")
        tail = column(data, f"v(xring.tail{k})")
        fp, fn = column(data, f"v(xring.fp{k})"), column(data, f"v(xring.fn{k})")
        stress[f"pair XQ{k}A (n{k})"] = (n, tail)
        stress[f"pair XQ{k}B (p{k})"] = (p, tail)
        stress[f"follower XQ{k}P (fp{k})"] = (supply, fp)
        stress[f"follower XQ{k}N (fn{k})"] = (supply, fn)
        stress[f"clamp XD{k}P"] = (p, n)
        stress[f"clamp XD{k}N"] = (n, p)
    return stress


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set; run this through signoff")
    stop = preroll(Path(folder) / "osc_start.txt")
    try:
        data = measure.read_named(Path(folder) / "osc_start.dat")
        time = data["time"]
        edges = measure.rising_edges(time, column(data, "v(p0)") - column(data, "v(n0)"), 0.0)
        final = measure.mean_frequency(edges, stop - FINAL_WINDOW_S, stop, 8, TOLERANCE)
        settled = measure.startup_time(edges, final, stop - FINAL_WINDOW_S, TOLERANCE)
        vce, device = measure.largest_vce(ring_stress(data))
    except measure.MeasureError as error:
        fail(str(error))
    print(f"osc_post: settled at {final / 1e9:.4f} GHz; largest Vce at {device}")
    print(f"startup_ns = {settled * 1e9:.2f}")
    print(f"vce_max_v = {vce:.3f}")


if __name__ == "__main__":
    main()
