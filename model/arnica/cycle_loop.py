# ==============================================================================
# cycle_loop.py      cycle-based hybrid loop with BBPD and EFM3
# ==============================================================================
"""One step per reference period.

The timing error e is the divider edge minus the reference edge (s), so a
fast ring makes e negative and the BBPD reports early. The pump is on for
|e| and its charge moves the ring by Icp Rp Kvp e in ring cycles, spread over
the following periods by the ripple pole and the Kvp step response
(sampling.kick_shares). The integral path steps the accumulator by -+Ki, the
EFM3 and the tail DAC turn it into cells, and the tail pole filters each held
code. The BBPD resolves after the reference edge, so the logic acts on its
decision one reference period later, and the DAC takes the new word at the
edge after that.
"""

from collections import deque
from dataclasses import dataclass

import numpy as np

from . import efm, preset
from .efm import Split
from .sampling import kick_shares, step_response, tail_pole_constants

FRACTION_BITS = 11
CODE_MIN = 3
CODE_MAX = 27
PRESET_CODE = 15


@dataclass(frozen=True)
class LoopParameters:
    reference_hz: float
    divide: int
    proportional_hz: float          # Icp Rp Kvp, settled
    cell_step_hz: float
    rc_pole_hz: float
    ripple_pole_hz: float
    kvp_step_s: tuple
    kvp_step_share: tuple
    bbpd_offset_s: float
    split: Split = Split(1, 2, 8)
    dither_mode: int = efm.DITHER_ZEROTH

    def __post_init__(self):
        for name in ("reference_hz", "proportional_hz", "cell_step_hz", "rc_pole_hz",
                     "ripple_pole_hz"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        if not isinstance(self.kvp_step_s, tuple) or not isinstance(
                self.kvp_step_share, tuple):
            raise ValueError("the Kvp step response must be given as tuples")
        step_response(self.kvp_step_s, self.kvp_step_share)

    @property
    def carrier_hz(self):
        return self.divide * self.reference_hz

    def kick_shares(self):
        return kick_shares(self.reference_hz, self.ripple_pole_hz, self.kvp_step_s,
                           self.kvp_step_share)


@dataclass(frozen=True)
class Recentring:
    """Band moves of the logic when the code bits leave their window.

    The code is judged at the end of each count window. A move up a band
    lifts the ring by band_up_hz at a fixed code and takes band_step_word
    off the word, and the gain runs at Ki 2^gear_shift for gear_cycles after
    it; the logic's reset shift is 0, because the predicted word already
    lands within a fraction of a cell and a higher gain only widens the
    bang-bang limit cycle.
    """
    band_up_hz: float
    band_down_hz: float
    band_step_word: int
    window_cycles: int = 2000
    gear_shift: int = 0
    gear_cycles: int = 2048


@dataclass
class LoopRun:
    timing_error: np.ndarray      # s, at each reference edge
    frequency_error: np.ndarray   # fractional, mean over each period
    word: np.ndarray              # accumulator word
    code: np.ndarray              # DAC code after the EFM3
    early: np.ndarray = None      # BBPD decision at each reference edge
    moves: tuple = ()             # (cycle, +1 up or -1 down) of each band move


def simulate(parameters, cycles, ki, initial_error_s=0.0,
             ring_offset_hz=0.0, preset_word=PRESET_CODE << FRACTION_BITS,
             quantised=True, reference_phase_s=0.0, bbpd_gain=None,
             offset_code=None, recentring=None):
    """Run the loop; ring_offset_hz is the ring's error at offset_code,
    by default the preset word's code, where the tail filter starts settled.

    ring_offset_hz and reference_phase_s (the reference edge's own shift) may
    be one value or one value a cycle. Without quantised, the DAC takes the
    word itself and no EFM3, which leaves the bang-bang limit cycle alone.
    With bbpd_gain (per second of timing error), the BBPD is replaced by its
    describing-function gain, as the linear loop takes it, and the word is
    no longer whole.
    """
    if cycles < 1 or ki < 0:
        raise ValueError("cycles must be positive and ki non-negative")
    if bbpd_gain is not None and quantised:
        raise ValueError("a linearised BBPD needs the DAC to take the word itself")
    if recentring is not None and bbpd_gain is not None:
        raise ValueError("band moves need the BBPD's decisions")
    p = parameters
    period = 1 / p.reference_hz
    carrier = p.carrier_hz
    proportional_gain = p.proportional_hz / carrier
    kick = p.kick_shares()
    head = kick.head + (kick.tail,)
    decay, mean_share = tail_pole_constants(p.reference_hz, p.rc_pole_hz)
    centre_code = preset_word >> FRACTION_BITS if offset_code is None else offset_code
    word_min = CODE_MIN << FRACTION_BITS
    word_max = ((CODE_MAX + 1) << FRACTION_BITS) - 1
    offsets = np.broadcast_to(np.asarray(ring_offset_hz, dtype=float), (cycles,))
    reference = np.broadcast_to(np.asarray(reference_phase_s, dtype=float), (cycles,))

    divider = initial_error_s + reference[0]
    word = preset_word
    decision = 1 if bbpd_gain is None else 0.0
    kicks = deque([0.0] * len(head), maxlen=len(head))
    settled = 0.0
    filtered_hz = p.cell_step_hz * (preset_word / 2**FRACTION_BITS - centre_code)
    modulator = _StreamingEfm(p.split, p.dither_mode)

    timing = np.empty(cycles)
    frequency = np.empty(cycles)
    words = np.empty(cycles, dtype=np.int64 if bbpd_gain is None else float)
    codes = np.empty(cycles, dtype=np.int64)
    decisions = np.empty(cycles, dtype=bool)
    moves = []
    band_hz = 0.0
    geared_until = 0
    for n in range(cycles):
        error = divider - reference[n]
        timing[n] = error
        words[n] = word
        if quantised:
            code = (word >> FRACTION_BITS) + modulator.step(word & 0x7FF)
        else:
            code = word / 2**FRACTION_BITS
        codes[n] = np.floor(code)

        # held code through the tail pole: mean over the period and its end
        dac_hz = p.cell_step_hz * (code - centre_code)
        mean_hz = dac_hz + (filtered_hz - dac_hz) * mean_share
        filtered_hz = dac_hz + (filtered_hz - dac_hz) * decay
        integral = (mean_hz + offsets[n] + band_hz) / carrier

        # this edge's kick, the earlier kicks' shares and the settled tail
        kicks.appendleft(proportional_gain * error)
        settled = settled * kick.ratio + kick.tail * kicks[-1]
        delivered = settled
        for share, earlier in zip(kick.head, kicks):
            delivered += share * earlier

        step = -delivered - integral * period
        frequency[n] = -step / period
        if bbpd_gain is None:
            gain = ki if n >= geared_until else ki << recentring.gear_shift
            word = min(max(word + gain * decision, word_min), word_max)
            decision = -1 if error < p.bbpd_offset_s else 1
            if (recentring is not None and n >= geared_until
                    and (n + 1) % recentring.window_cycles == 0):
                side = preset.outside_window(word)
                if side:
                    moves.append((n, side))
                    band_hz += recentring.band_up_hz if side > 0 else -recentring.band_down_hz
                    word = preset.moved_word(word, recentring.band_step_word, side > 0)
                    geared_until = n + 1 + recentring.gear_cycles
        else:
            word = word + ki * decision
            decision = bbpd_gain * (error - p.bbpd_offset_s)
        decisions[n] = error < p.bbpd_offset_s
        divider += step
    return LoopRun(timing, frequency, words, codes, decisions, tuple(moves))


class _StreamingEfm:
    """Same arithmetic as efm.run, one word at a time."""

    def __init__(self, split, dither_mode, seed=efm.LFSR_SEED):
        self.stages = split.stages
        self.history = [[0] * order for order, _, _ in self.stages]
        self.mode = dither_mode
        self.state = seed
        self.last_bit = 0

    def step(self, word):
        bit = self.state & 1
        feedback = ((self.state >> 22) ^ (self.state >> 17)) & 1
        self.state = ((self.state << 1) | feedback) & ((1 << 23) - 1)
        if self.mode == efm.DITHER_ZEROTH:
            carry = bit
        elif self.mode == efm.DITHER_FIRST:
            carry = bit - self.last_bit
        else:
            carry = 0
        self.last_bit = bit
        for (order, bits, shift), past in zip(self.stages, self.history):
            total = ((word >> shift) & ((1 << bits) - 1)) + carry
            for tap, value in zip(efm.FEEDBACK_TAPS[order], past):
                total += tap * value
            carry = total >> bits
            past.insert(0, total - (carry << bits))
            past.pop()
        return carry


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def moving_average(values, length):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < length or length < 1:
        raise ValueError(f"need at least {length} samples in one dimension")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinite samples")
    kernel = np.ones(length) / length
    return np.convolve(values, kernel, mode="valid")


def limit_cycle_ppm(run, settle, window=20):
    """Peak fractional frequency error (ppm) after settle, window-averaged."""
    averaged = moving_average(run.frequency_error[settle:], window)
    return 1e6 * np.max(np.abs(averaged))


def lock_time(run, period, limit_ppm=50.0, window=10):
    """Time after which the window-averaged error stays within limit_ppm."""
    averaged = 1e6 * np.abs(moving_average(run.frequency_error, window))
    outside = np.flatnonzero(averaged > limit_ppm)
    if outside.size == 0:
        return 0.0
    if outside[-1] == averaged.size - 1:
        return np.inf
    return (outside[-1] + window) * period


def phase_lock_time(run, period, limit_s=25e-12, window=20):
    """End of the first window that holds both BBPD decisions once every
    later window's mean timing error stays within limit_s."""
    if run.early is None:
        raise ValueError("the run holds no BBPD decisions")
    mean = moving_average(run.timing_error, window)
    early = moving_average(run.early.astype(float), window)
    outside = np.flatnonzero(np.abs(mean) > limit_s)
    start = 0 if outside.size == 0 else outside[-1] + 1
    both = np.flatnonzero((early[start:] > 0) & (early[start:] < 1))
    if both.size == 0:
        return np.inf
    return (start + both[0] + window) * period
