#!/usr/bin/env python3
# ==============================================================================
# band_settle.py           ring drift after a band change
# ==============================================================================
"""Band-settle bench: the ring's frequency from 5 to 150 ns after a band change.

The ring with the IP's loads starts in band 15 at code 15, steps to band 16
and back, and each change is read every 5 ns against its read at 150 ns.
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

CODE = 15
BANDS = (15, 16, 15)
CHANGES = (20e-9, 185e-9)
STOP = 350e-9

EARLIEST = 5e-9
SPACING = 5e-9
READS = 30
# A read fits a line to 33 rising edges, because the end points of one
# window alone scatter by about 30 ppm at the 5 ps time step.
PERIODS = 32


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


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    corner, folder, header, netlist = spice_run.bench_inputs()
    vdd = float(spice_run.environment("SIGNOFF_VDD"))
    spice_run.spiceinit(folder)

    steps = [(0.0, BANDS[0])] + list(zip(CHANGES, BANDS[1:]))
    body = characterise.ring_body(steps, [(0.0, CODE)], [(0.0, vdd / 2)])
    try:
        time, ring, _, _, cpu = characterise.ring_run(folder, header, netlist, "band_settle",
                                                      body, STOP)
        edges = np.asarray(measure.rising_edges(time, ring, 0.0))
        results = []
        for change, next_event in zip(CHANGES, CHANGES[1:] + (STOP,)):
            results.append(drift_ppm(edges, change, next_event))
    except MeasureError as error:
        fail(str(error))

    for (before, after), (reads, deviations, settled) in zip(zip(BANDS, BANDS[1:]), results):
        for read, deviation in zip(reads[:-1], deviations[:-1]):
            print(f"band_settle: {before} to {after} at {read * 1e9:.0f} ns, {deviation:+.1f} ppm")
        print(f"f_band{after}_ghz = {settled / 1e9:.6f}")
        print(f"drift_{before}_to_{after}_ppm = {worst_ppm(deviations):.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
