# ==============================================================================
# masking.py         word split by error masking at output phase
# ==============================================================================
"""Each stage's quantisation error is taken to output phase and integrated.

A stage of order l whose top sits b bits below the top of the modulator word
contributes the two-sided sequence PSD

    S_l(f) = (2^-b)^2 / 12 * |1 - exp(-j 2 pi f / fref)|^(2 l) / fref

in cells^2/Hz, the linear model of the paper's (11) to (13).  The DAC holds
each code for one reference period (zero-order hold), the RC low-pass filters
the tail current, the ring integrates frequency to phase (2 pi f_dev / s) and
the closed loop high-passes the phase:

    S_phi(f) = S_l(f) T sinc^2(f T) * (df_cell)^2 * |H_rc|^2 * |H_hp|^2 / f^2

in rad^2/Hz, integrated over both signs of f from f_low to f_high.
"""

from dataclasses import dataclass
from itertools import product

import numpy as np
from scipy import integrate, optimize

from .efm import DITHER_FIRST, DITHER_OFF, DITHER_ZEROTH, Split


@dataclass(frozen=True)
class PhasePath:
    """Path from one DAC cell to output phase."""

    reference_hz: float
    cell_step_hz: float
    rc_pole_hz: float
    carrier_hz: float
    loop_bandwidth_hz: float = 4e6      # the bandwidth row's centre
    integral_zero_ratio: float = 0.1
    band: tuple = (10e3, 50e6)

    def loop_gain(self):
        """Proportional gain K (rad/s) of L(s) = K/s (1 + K r / s).

        The integral zero sits at r times the proportional crossover, and K
        is solved so that the high-pass 1/(1 + L) is -3 dB at the loop
        bandwidth.
        """
        w3 = 2 * np.pi * self.loop_bandwidth_hz
        ratio = self.integral_zero_ratio

        def excess(k):
            s = 1j * w3
            highpass = 1 / (1 + k / s * (1 + k * ratio / s))
            return abs(highpass) ** 2 - 0.5

        return optimize.brentq(excess, 0.1 * w3, 10 * w3)

    def highpass(self, f):
        k = self.loop_gain()
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 1 / (1 + k / s * (1 + k * self.integral_zero_ratio / s))

    def cell_to_phase_squared(self, f):
        """|phase / cell code|^2 applied to the sequence PSD, rad^2/cells^2."""
        f = np.asarray(f, dtype=float)
        period = 1 / self.reference_hz
        hold = np.sinc(f * period) ** 2
        rc = 1 / (1 + (f / self.rc_pole_hz) ** 2)
        return hold * self.cell_step_hz**2 * rc * abs(self.highpass(f)) ** 2 / f**2


def shaped_psd(f, order, bits_below_top, reference_hz):
    """Two-sided linear PSD of one stage's shaped error, cells^2/Hz."""
    ntf = np.abs(2 * np.sin(np.pi * np.asarray(f, dtype=float) / reference_hz))
    return (2.0**-bits_below_top) ** 2 / 12 * ntf ** (2 * order) / reference_hz


def stage_weights(split):
    """(order, bits from the stage's top to the word's top) of each stage."""
    return [(order, split.width - shift - bits) for order, bits, shift in split.stages]


def stage_phase_variance(order, bits_below_top, path):
    """Phase variance (rad^2) of one stage over the band, both signs of f."""
    low, high = path.band

    def integrand(log_f):
        f = np.exp(log_f)
        return f * shaped_psd(f, order, bits_below_top, path.reference_hz) * (
            path.cell_to_phase_squared(f))

    value, _ = integrate.quad(integrand, np.log(low), np.log(high), limit=200)
    return 2 * value


def stage_jitter(split, path):
    """Rms jitter (s) of each stage, keyed by order."""
    return {
        order: np.sqrt(stage_phase_variance(order, offset, path))
        / (2 * np.pi * path.carrier_hz)
        for order, offset in stage_weights(split)
    }


def masked(split, path):
    """True when every lower-order stage lies below the third-order stage."""
    jitter = stage_jitter(split, path)
    return all(jitter[order] < jitter[3] for order in jitter if order != 3)


def hardware_cost(split):
    """Relative hardware of the paper's Section V.E, (66) and (68), numerator.

    The conventional EFM3 and the 2-3 split use the same per-bit weights
    (72 for a third-order bit, 36 for a second-order bit) with the 1-3
    constant 120, which keeps the family on one scale.
    """
    constant = 134 if (split.lsb and split.isb) else 120
    return 18 * split.lsb + 36 * split.isb + 72 * split.msb + constant


def nested_splits(width):
    """Every nested 1-2-3 split of the word with each part at least one bit."""
    return [
        Split(msb, isb, width - msb - isb)
        for msb, isb in product(range(1, width), repeat=2)
        if width - msb - isb >= 1
    ]


def choose_split(width, path):
    """Nested split of least hardware that meets the masking criterion.

    Ties in hardware go to the split with the larger margin.
    """
    candidates = []
    for split in nested_splits(width):
        if masked(split, path):
            jitter = stage_jitter(split, path)
            margin = jitter[3] / max(jitter[1], jitter[2])
            candidates.append((hardware_cost(split), -margin, split))
    if not candidates:
        raise ValueError(f"no nested split of {width} bits meets masking")
    return min(candidates, key=lambda item: item[:2])[2]


def dither_phase_variance(dither_mode, width, path):
    """Phase variance of the 1-bit LSB dither (variance 1/4 LSB^2), rad^2."""
    if dither_mode == DITHER_OFF:
        return 0.0
    order = {DITHER_ZEROTH: 0, DITHER_FIRST: 1}[dither_mode]
    # a white 1-bit sequence is three times the 1/12 of a uniform quantiser
    return 3 * stage_phase_variance(order, width, path)


def quantization_jitter(split, path, dither_mode=DITHER_ZEROTH):
    """Rms jitter (s) of the whole modulator, stages and dither as powers."""
    variance = sum(
        stage_phase_variance(order, offset, path)
        for order, offset in stage_weights(split))
    variance += dither_phase_variance(dither_mode, split.width, path)
    return np.sqrt(variance) / (2 * np.pi * path.carrier_hz)
