# ==============================================================================
# plots.py           phase noise by source, drawn from a characterisation
# ==============================================================================
"""python3 -m arnica.plots CHARACTERISATION.json OUT.png

Draws the output phase noise of every source at the channel with the larger
total jitter. The curves are estimates from simulated sensitivities and device
noise, and the figure says which characterisation it was drawn from.
"""

import sys
from pathlib import Path

import numpy as np

from . import efm, noise, quantization
from .blocks import FiguresError, load
from .report import NOISE_GRID, evaluate, worst_channel

LABELS = {
    "ring_thermal": "ring, thermal (ISF)",
    "ring_flicker": "ring, flicker (ISF)",
    "tail_nd": "tail, nd line (bias, DAC, sum mirror, filter)",
    "tail_gm": "tail, Gm lines (Gm and its mirrors)",
    "bbpd": "BBPD decisions",
    "reference": "reference, refbuf, PFD",
    "efm": "EFM3 quantization, worst fraction",
}


def label(name):
    if name.startswith("vp_"):
        return f"vp, {name[3:]} (.noise, full duty)"
    if name.startswith("tail_") and name not in LABELS:
        return f"tail, {name[5:]} line"
    return LABELS[name]


def efm_spectrum(evaluation, divide):
    fraction = quantization.worst(evaluation.runs, divide).fraction
    words = np.full(quantization.RUN_CYCLES, fraction, dtype=np.int64)
    output = efm.run(words, evaluation.split, efm.DITHER_ZEROTH)
    loop = evaluation.channels[divide].loop
    f, psd = quantization.sequence_psd(output, loop.reference_hz)
    keep = (f >= noise.BAND[0]) & (f <= noise.BAND[1])
    return f[keep], psd[keep] * quantization.cells_to_output_phase(loop, f[keep])


def draw(block, target, source_name):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    evaluation = evaluate(block)
    divide = worst_channel(evaluation.totals)
    channel = evaluation.channels[divide]
    spectra = noise.output_spectra(block, channel.loop, NOISE_GRID)
    figure, axes = pyplot.subplots(figsize=(8.0, 4.4), dpi=80)
    for name, spectrum in spectra.items():
        ps = 1e12 * channel.jitter_s[name]
        axes.semilogx(spectrum.f, 10 * np.log10(spectrum.output / 2 + 1e-30),
                      label=f"{label(name)} ({ps:.2f} ps)", linewidth=1)
    f, output = efm_spectrum(evaluation, divide)
    ps = 1e12 * channel.jitter_s["efm"]
    axes.semilogx(f, 10 * np.log10(output / 2 + 1e-30),
                  label=f"{LABELS['efm']} ({ps:.2f} ps)", linewidth=0.6)
    axes.set_xlim(noise.BAND)
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    total = 1e12 * evaluation.totals[divide]
    axes.set_title(f"Output phase noise by source, N = {divide}, total {total:.2f} ps rms\n"
                   "model estimate from simulated sensitivities and device noise\n"
                   f"{source_name}, corner {block.corner}",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.text(0.99, 0.01, "drawn by model/arnica/plots.py", fontsize=5, ha="right")
    figure.tight_layout()
    figure.savefig(target)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m arnica.plots CHARACTERISATION.json OUT.png", file=sys.stderr)
        return 2
    try:
        block = load(argv[0])
    except FiguresError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    draw(block, argv[1], Path(argv[0]).name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
