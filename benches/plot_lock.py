#!/usr/bin/env python3
# ==============================================================================
# plot_lock.py             lock transient figure from the loop bench
# ==============================================================================
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(wave_path, png_path, label):
    columns = 5 if Path(wave_path).name.startswith("settle") else 3
    time, (ref, div, vp, *_) = measure.read_wrdata(wave_path, columns)
    threshold = 0.5 * (ref.max() + ref.min())
    ref_edges = measure.rising_edges(time, ref, threshold)
    div_edges = measure.rising_edges(time, div, threshold)
    div_edges = div_edges[div_edges > ref_edges[0] - 5e-9]
    errors = measure.phase_errors(ref_edges, div_edges, 10e-9)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(div_edges * 1e9, errors * 1e12, ".-", markersize=3)
    top.set_ylabel("div - ref (ps)")
    top.grid(True, alpha=0.3)
    top.set_title(label, fontsize=9)
    bottom.plot(time * 1e9, vp, linewidth=0.5)
    bottom.set_ylabel("vp (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_lock.py WAVE.dat OUT.png [LABEL]")
    label = sys.argv[3] if len(sys.argv) == 4 else (
        "settling run, split form (schematic blocks, fitted ring), loop bench at tt")
    try:
        main(sys.argv[1], sys.argv[2], label)
    except measure.MeasureError as error:
        sys.exit(f"plot_lock: {error}")
