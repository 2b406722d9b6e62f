#!/usr/bin/env python3
# ==============================================================================
# ring_range.py            ring range and least overlaps, short runs
# ==============================================================================
"""Range bench: the ring's end bands and its least-overlapped band pairs.

Two ring runs with the IP's loads, one at each end of the tail codes, visit
the same bands in the same order after the end band: code 27 starts in band
31, code 3 in band 0. The pairs are the adjacent bands that the osc bench's
full scan shows least overlapped, around the carries of the three highest
band bits. Overlap is read exactly as the osc bench reads it.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
import spice_run  # noqa: E402
from spice_run import fail  # noqa: E402

LOW_CODE = 3
HIGH_CODE = 27
PAIRS = (7, 15, 23)

# The end band starts from the kick, so its window follows the osc bench's
# start-up allowance; the other bands follow a band change. A window holds at
# least five edges down to 1.3 GHz: band 0 at code 3 runs at 1.55 GHz with
# slow devices at -40 C, where 3 ns held only four.
START = 15e-9
SETTLE = 3e-9
WINDOW = 4e-9
GUARD = 0.3e-9


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def overlap_pct(low, high, band):
    """Overlap of `band` and `band + 1` as a share of the narrower band.

    `low` and `high` map a band to its frequency at the lowest and highest
    tail code.
    """
    spans = []
    for member in (band, band + 1):
        if member not in low or member not in high:
            raise MeasureError(f"band {member} was not read at both tail codes")
        span = high[member] - low[member]
        if not span > 0:
            raise MeasureError(f"band {member} does not rise with the tail code")
        spans.append(span)
    return 100 * (high[band] - low[band + 1]) / min(spans)


def range_figures(low, high, pairs=PAIRS):
    """Lowest and highest frequency and the least overlap of `pairs`, with
    the reason where the overlap has no value.

    A band that does not rise with the tail code has no span to share, so its
    overlap is not printed and its row reads as not measured, while the end
    bands' figures, read apart from it, still are.
    """
    for needed, curve in ((0, low), (31, high)):
        if needed not in curve:
            raise MeasureError(f"end band {needed} was not read")
    if not pairs:
        raise MeasureError("no band pair to judge")
    figures = {"low_ghz": low[0] / 1e9, "high_ghz": high[31] / 1e9}
    flat = [member for band in pairs for member in (band, band + 1)
            if member in low and member in high and not high[member] - low[member] > 0]
    if flat:
        return figures, f"band {flat[0]} does not rise with the tail code, so the overlap has no value"
    figures["overlap_pct"] = min(overlap_pct(low, high, band) for band in pairs)
    return figures, None


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def plan(end_band, pairs=PAIRS):
    """Band changes and read windows: the end band, then each pair in turn."""
    bands = [end_band] + [member for band in pairs for member in (band, band + 1)]
    steps = [(0.0, end_band)]
    windows = [(START - GUARD - WINDOW, START - GUARD)]
    for band in bands[1:]:
        change = windows[-1][1] + GUARD
        steps.append((change, band))
        windows.append((change + SETTLE, change + SETTLE + WINDOW))
    return bands, steps, windows


def curve(folder, header, netlist, vcm, code, end_band):
    bands, steps, windows = plan(end_band)
    body = characterise.ring_body(steps, [(0.0, code)], [(0.0, vcm)])
    time, ring, _, _, cpu = characterise.ring_run(folder, header, netlist, f"range_code{code}",
                                                  body, windows[-1][1] + GUARD)
    edges = measure.rising_edges(time, ring, 0.0)
    return {band: characterise.window_frequency(edges, *window)
            for band, window in zip(bands, windows)}, cpu


def main():
    corner, folder, header, netlist = spice_run.bench_inputs()
    vdd = float(spice_run.environment("SIGNOFF_VDD"))
    spice_run.spiceinit(folder)
    vcm = vdd / 2

    try:
        (low, cpu_low), (high, cpu_high) = spice_run.side_by_side(
            lambda: curve(folder, header, netlist, vcm, LOW_CODE, 0),
            lambda: curve(folder, header, netlist, vcm, HIGH_CODE, 31))
        figures, missing = range_figures(low, high)
    except MeasureError as error:
        fail(str(error))

    print(f"range: band 0 at code {LOW_CODE} {low[0] / 1e9:.4f} GHz, "
          f"band 31 at code {HIGH_CODE} {high[31] / 1e9:.4f} GHz")
    for band in sorted(set(low) & set(high)):
        print(f"range: band {band} from {low[band] / 1e9:.4f} GHz at code {LOW_CODE} "
              f"to {high[band] / 1e9:.4f} GHz at code {HIGH_CODE}")
    if missing:
        print(f"range: overlap not measured: {missing}")
    for name, number in figures.items():
        print(f"{name} = {number:.4f}")
    print(f"cpu_s = {cpu_low + cpu_high:.1f}")


if __name__ == "__main__":
    main()
