# ==============================================================================
# quantization.py    EFM3 quantization jitter over the fraction
# ==============================================================================
"""Quantization jitter from bit-true runs of the modulator.

The accumulator's fraction is held and the EFM3 runs bit-true with its LSB
dither. The output's departure from its mean, in cells, is taken through the
DAC's hold, the cell step, the RC pole, the ring's integration and the closed
loop's 1 / (1 + L), then integrated over the band. A first-order stage with a
near-constant input makes idle tones that LSB dither cannot whiten, so the
jitter is swept over fractions near zero and near half of each stage's slice
as well as over an even grid, and the worst one is kept.
"""

from dataclasses import dataclass

import numpy as np
from scipy import signal

from . import efm
from .masking import hardware_cost, nested_splits
from .noise import BAND, integrated_jitter

WIDTH      = 11
RUN_CYCLES = 1 << 16
SEGMENT    = 1 << 14

# Offsets (LSB) from each stage's zero and half slice. A first-order stage
# whose slice input is k LSB from zero makes tones at k fref / 2^bits, which
# hurt most near the loop's corner, so the offsets reach to tens of LSB.
NEAR = tuple(range(9)) + (10, 12, 16, 20, 24, 32, 48, 64)


def sweep_fractions(split, grid=64, near=NEAR):
    """Fractions near 0 and half of each stage's slice, and an even grid."""
    span = 1 << split.width
    fractions = set(range(0, span, span // grid))
    for _, bits, shift in split.stages:
        for centre in (0, 1 << (shift + bits - 1)):
            for delta in near:
                fractions.update(((centre + delta) % span, (centre - delta) % span))
    return sorted(fractions)


def cells_to_output_phase(loop, f):
    """|output phase / DAC code|^2 (rad^2 per cell^2) through the loop."""
    f = np.asarray(f, dtype=float)
    hold = np.sinc(f / loop.reference_hz) ** 2
    rc = 1 / (1 + (f / loop.rc_pole_hz) ** 2)
    return (hold * loop.cell_step_hz**2 * rc / f**2) * np.abs(loop.error(f)) ** 2


def sequence_psd(sequence, reference_hz):
    """One-sided Hann-window Welch density of a cell sequence, cells^2/Hz."""
    values = np.asarray(sequence, dtype=float)
    if values.ndim != 1 or values.size < SEGMENT or not np.all(np.isfinite(values)):
        raise ValueError(f"need {SEGMENT} finite samples in one dimension")
    return signal.welch(values - values.mean(), fs=reference_hz, window="hann",
                        nperseg=SEGMENT, detrend=False, scaling="density")


def sequence_jitter(sequence, loop, band=BAND):
    f, psd = sequence_psd(sequence, loop.reference_hz)
    keep = f > 0
    return integrated_jitter(f[keep], psd[keep] * cells_to_output_phase(loop, f[keep]),
                             loop.carrier_hz, band)


@dataclass
class FractionResult:
    fraction: int
    jitter_s: dict            # loop name -> rms jitter of the whole output
    stage_jitter_s: dict      # loop name -> {order: rms jitter}


def fraction_runs(split, loops, fractions, dither_mode=efm.DITHER_ZEROTH,
                  cycles=RUN_CYCLES):
    """Bit-true run at each fraction, referred through each loop."""
    results = []
    for fraction in fractions:
        words = np.full(cycles, int(fraction), dtype=np.int64)
        output, shaped = efm.run(words, split, dither_mode, stage_errors=True)
        jitter = {name: sequence_jitter(output, loop) for name, loop in loops.items()}
        stages = {name: {order: sequence_jitter(error, loop)
                         for order, error in shaped.items()}
                  for name, loop in loops.items()}
        results.append(FractionResult(int(fraction), jitter, stages))
    return results


def worst(results, name):
    """Fraction run with the largest jitter through the named loop."""
    if not results:
        raise ValueError("no fraction runs to choose from")
    return max(results, key=lambda result: result.jitter_s[name])


def masking_ratio(result, name):
    """Largest lower-order stage jitter over the third-order stage's."""
    stages = result.stage_jitter_s[name]
    return max(stages[order] for order in stages if order != 3) / stages[3]


def masked_at(result, name):
    """Every lower-order stage below the third-order stage."""
    stages = result.stage_jitter_s[name]
    return all(stages[order] < stages[3] for order in stages if order != 3)


def choose_split_bit_true(loops, dither_mode=efm.DITHER_ZEROTH, width=WIDTH):
    """Least-hardware nested split that keeps masking at its worst fraction
    through every loop."""
    for split in sorted(nested_splits(width), key=hardware_cost):
        results = fraction_runs(split, loops, sweep_fractions(split), dither_mode)
        if all(masked_at(worst(results, name), name) for name in loops):
            return split, results
    raise ValueError(f"no nested split of {width} bits keeps masking")
