#!/usr/bin/env python3
# ==============================================================================
# osc_post.py              ring start-up, largest HBT Vce and tail pole
# ==============================================================================
"""Reads the osc bench's start-up run and its tail-pole run from $SIGNOFF_DIR.

The start-up run (band 31, code 27) leaves osc_start.dat, with the ring node,
tail and follower voltages, and osc_start.txt, with the length of its
pre-roll. The ring is started by a kick at 0.1 ns. startup_ns is the time
after which every two-period frequency stays within 0.1% of the settled
frequency, read over the last 3 ns of the pre-roll. vce_max_v is the largest
collector-emitter voltage of any ring HBT over the whole run, band steps
included.

The tail-pole run steps the tail code and leaves osc_pole.dat, with the top
stepped DAC line v(c19) and vrf, the voltage across the filter resistor
(v(sum) - v(xtune.sumf)). That voltage decays as exp(-t / tau), with tau the
filter capacitance times XRF plus the summing diode's own resistance, and
tail_pole_mhz is 1 / (2 pi tau).
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

TOLERANCE = 1e-3
FINAL_WINDOW_S = 3e-9
STAGES = 4

# The first 20 ns after the code step carry a faster second part (at tt the
# decay's time constant falls from 132 ns at 8 ns to 109 ns at 50 ns), so the
# fit starts 30 ns after the step. The two halves of the fit must agree within
# FIRST_ORDER.
POLE_FIT_START_S = 30e-9
POLE_FIT_STOP_S = 90e-9
FIRST_ORDER = 0.03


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
        raise measure.MeasureError(f"the waveform file has no vector {name}")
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


# ------------------------------------------------------------------------------
# Tail pole
# ------------------------------------------------------------------------------

def code_step(time, line):
    """Time and direction (+1 up, -1 down) of the one step of a DAC line."""
    low, high = float(np.min(line)), float(np.max(line))
    if not high - low > 0.5:
        raise measure.MeasureError(
            f"the stepped DAC line moves by {high - low:.3f} V, not a code step")
    middle = (low + high) / 2
    above = line > middle
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) != 1:
        raise measure.MeasureError(
            f"the stepped DAC line crosses mid-rail {len(changes)} times, not once")
    k = changes[0]
    t0, t1, v0, v1 = time[k], time[k + 1], line[k], line[k + 1]
    return t0 + (middle - v0) * (t1 - t0) / (v1 - v0), (1 if v1 > v0 else -1)


def decay_time(time, value):
    """Time constant of a first-order decay towards zero, from a log-linear fit."""
    if np.any(value == 0) or np.any(np.sign(value) != np.sign(value[0])):
        raise measure.MeasureError("the filter voltage changes sign within the fit")
    level = np.log(np.abs(value))
    half = len(time) // 2
    slopes = [np.polyfit(time[part], level[part], 1)[0]
              for part in (slice(None, half), slice(half, None))]
    if not all(slope < 0 for slope in slopes):
        raise measure.MeasureError("the filter voltage does not decay")
    if abs(slopes[1] / slopes[0] - 1.0) > FIRST_ORDER:
        raise measure.MeasureError(
            f"the decay is not first order: {-1e9 / slopes[0]:.1f} ns in the first half "
            f"of the fit, {-1e9 / slopes[1]:.1f} ns in the second")
    return -1.0 / np.polyfit(time, level, 1)[0]


def tail_pole(data):
    """Tail pole in Hz from the run's stepped DAC line and filter voltage."""
    time = data["time"]
    step, direction = code_step(time, column(data, "v(c19)"))
    drop = column(data, "vrf")
    before = time < step - 0.1e-9
    if np.count_nonzero(before) < 2:
        raise measure.MeasureError("the pole run has no time before its code step")
    if time[-1] < step + POLE_FIT_STOP_S:
        raise measure.MeasureError(
            f"the pole run ends {1e9 * (time[-1] - step):.1f} ns after its code step, "
            f"the fit needs {1e9 * POLE_FIT_STOP_S:.0f} ns")
    inside = (time >= step + POLE_FIT_START_S) & (time <= step + POLE_FIT_STOP_S)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError("too few points in the pole fit")
    decay = drop[inside] - float(np.mean(drop[before]))
    # a code step up sinks more from the summing diode, so its node falls
    # below the filtered one
    if np.any(np.sign(decay) != -direction):
        raise measure.MeasureError(
            f"the filter voltage has the wrong sign for a code step "
            f"{'up' if direction > 0 else 'down'}")
    tau = decay_time(time[inside] - step, decay)
    return 1.0 / (2 * math.pi * tau)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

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
        pole = tail_pole(measure.read_named(Path(folder) / "osc_pole.dat"))
    except measure.MeasureError as error:
        fail(str(error))
    print(f"osc_post: settled at {final / 1e9:.4f} GHz; largest Vce at {device}")
    print(f"startup_ns = {settled * 1e9:.2f}")
    print(f"vce_max_v = {vce:.3f}")
    print(f"tail_pole_mhz = {pole / 1e6:.4f}")


if __name__ == "__main__":
    main()
