# ==============================================================================
# plant.py           ring, pump and BBPD around the logic, once a cycle
# ==============================================================================
"""Plant of the logic bench, one step per reference period.

The timing error e is the divider edge minus the reference edge (s), as in
cycle_loop.  The ring runs at the tuning curve of its band, read at the tail
code after the DAC's RC pole, plus Kvp times the offset of vp from Vcm.  The
pump is forced up or down, held off when both forces are high, or follows
the PFD, whose mean current over a period is Icp e / T.  The BBPD decides early
when e lies before its zero, which sits bbpd_offset_s after the PFD's.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import efm
from .efm import Split
from .preset import WINDOW_HIGH, WINDOW_LOW
from .trim import TARGET_HZ, TARGET_NUMERATOR

FRACTION_BITS = 11
CODE_MIN = 3
CODE_MAX = 27
WORD_MIN = CODE_MIN << FRACTION_BITS
WORD_MAX = ((CODE_MAX + 1) << FRACTION_BITS) - 1

# shared trim formula
K_TRIM = 1
TRIM_NUMERATOR = TARGET_NUMERATOR
WINDOW = 2000
BANDWIDTH_HZ = TARGET_HZ

FIGURE_NAMES = ("corner", "reference_hz", "vcm_v", "rp_ohm", "icp_codes", "icp_a",
                "channel_divide", "channel_kvp_hz_per_v", "tuning_codes", "band_hz",
                "rc_pole_hz", "bbpd_codes", "bbpd_offset_s", "sources")


class PlantError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PlantFigures:
    corner: str
    reference_hz: float
    vcm_v: float
    rp_ohm: float
    icp_codes: tuple
    icp_a: tuple
    channel_divide: tuple
    channel_kvp_hz_per_v: tuple   # Kvp at each channel's band
    tuning_codes: tuple
    band_hz: tuple            # [band][tuning code], vp at Vcm
    rc_pole_hz: float
    bbpd_codes: tuple
    bbpd_offset_s: tuple      # BBPD zero minus PFD zero
    sources: dict             # figure name to the run that made it


def load(path):
    """Read a plant characterisation; every figure and its source must be there."""
    path = Path(path)
    if not path.is_file():
        raise PlantError(f"missing plant characterisation {path}")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlantError(f"garbled plant characterisation {path}: {error}") from error
    missing = [name for name in FIGURE_NAMES if name not in raw]
    if missing:
        raise PlantError(f"{path} lacks {', '.join(missing)}")
    values = {name: raw[name] for name in FIGURE_NAMES}
    for name in FIGURE_NAMES:
        if name in ("corner", "sources"):
            continue
        values[name] = _numbers(path, name, values[name])
    unsourced = [name for name in FIGURE_NAMES[1:-1] if name not in values["sources"]]
    if unsourced:
        raise PlantError(f"{path} names no run for {', '.join(unsourced)}")
    figures = PlantFigures(**values)
    _check_shapes(path, figures)
    return figures


def _numbers(path, name, value):
    if isinstance(value, list):
        return tuple(_numbers(path, name, item) for item in value)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlantError(f"{path}: {name} is not a number")
    if not math.isfinite(value):
        raise PlantError(f"{path}: {name} is not finite")
    return float(value)


def _check_shapes(path, figures):
    table = np.array(figures.band_hz, dtype=float)
    if table.shape != (32, len(figures.tuning_codes)):
        raise PlantError(f"{path}: band_hz must be 32 bands by the tuning codes")
    if np.any(np.diff(table, axis=0) <= 0) or np.any(np.diff(table, axis=1) <= 0):
        raise PlantError(f"{path}: band_hz must rise with band and code")
    if len(figures.icp_codes) != len(figures.icp_a) or len(figures.icp_codes) < 2:
        raise PlantError(f"{path}: icp_codes and icp_a must pair up")
    if len(figures.bbpd_codes) != len(figures.bbpd_offset_s) or len(figures.bbpd_codes) < 2:
        raise PlantError(f"{path}: bbpd_codes and bbpd_offset_s must pair up")
    for name in ("reference_hz", "rp_ohm", "rc_pole_hz"):
        if getattr(figures, name) <= 0:
            raise PlantError(f"{path}: {name} must be positive")
    if (sorted(figures.channel_divide) != [28.0, 32.0]
            or len(figures.channel_kvp_hz_per_v) != 2
            or min(figures.channel_kvp_hz_per_v) <= 0):
        raise PlantError(f"{path}: channel_kvp_hz_per_v must give a positive Kvp "
                         "for each of the channels 28 and 32 in channel_divide")


# ------------------------------------------------------------------------------
# Shared trim formula and its target
# ------------------------------------------------------------------------------

def trim_code(count_up, count_down):
    """Pump code from the forced counts; None when the calibration fails."""
    difference = count_up - count_down
    if difference <= 0:
        return None
    plus_one = (TRIM_NUMERATOR * (K_TRIM + 1) + 16 * difference) // (32 * difference)
    return min(max(plus_one - 1, 0), 31)


def proportional_target_hz(divide):
    return 2 * math.pi * BANDWIDTH_HZ * divide


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

class Plant:
    def __init__(self, figures, divide, frequency_scale=1.0):
        self.figures = figures
        self.divide = divide
        self.frequency_scale = frequency_scale
        self.period = 1 / figures.reference_hz
        self.alpha = 1 - math.exp(-2 * math.pi * figures.rc_pole_hz * self.period)
        self.table = [[value * frequency_scale for value in row] for row in figures.band_hz]
        self.codes = figures.tuning_codes
        self.error = 0.0
        self.code = None
        self.offset_hz = 0.0
        self.divider_running = True
        self.frequency = 0.0
        self.bbpd_shift_s = 0.0

    def icp(self, code):
        f = self.figures
        return _interpolate(code, f.icp_codes, f.icp_a)

    def bbpd_zero(self, code):
        f = self.figures
        return _interpolate(code, f.bbpd_codes, f.bbpd_offset_s) + self.bbpd_shift_s

    @property
    def kvp_hz_per_v(self):
        f = self.figures
        return f.channel_kvp_hz_per_v[f.channel_divide.index(float(self.divide))]

    def gain_hz(self, code):
        """Icp Rp Kvp at a pump code."""
        return self.icp(code) * self.figures.rp_ohm * self.kvp_hz_per_v

    def ring_hz(self, band, code):
        return _interpolate(code, self.codes, self.table[band])

    def target_hz(self):
        return self.divide * self.figures.reference_hz

    def reachable(self, low=WINDOW_LOW, high=WINDOW_HIGH):
        """True when some band holds the channel with its code in low..high."""
        target = self.target_hz()
        return any(self.ring_hz(b, low) <= target <= self.ring_hz(b, high) for b in range(32))

    def ideal_pump_code(self):
        target = proportional_target_hz(self.divide)
        return min(range(32), key=lambda c: abs(self.gain_hz(c) - target))

    def early(self, bbpd_code):
        """BBPD decision at the current reference edge."""
        if not self.divider_running:
            return False
        return _wrap(self.error - self.bbpd_zero(bbpd_code), self.period) < 0

    def step(self, band, code, icp_code, force_up, force_dn):
        """Advance one period; return the divider period, or None when stopped."""
        f = self.figures
        if self.code is None:
            self.code = float(code)
        self.code += self.alpha * (code - self.code)
        pump = self.icp(icp_code) * f.rp_ohm
        if force_up and force_dn:
            vp = 0.0
        elif force_up:
            vp = pump
        elif force_dn:
            vp = -pump
        else:
            vp = pump * min(max(self.error / self.period, -1.0), 1.0)
        self.frequency = self.ring_hz(band, self.code) + self.kvp_hz_per_v * vp + self.offset_hz
        divider_period = self.divide / self.frequency
        self.error += divider_period - self.period
        # open loop or a cycle slip: the PFD only sees the phase within a period
        if force_up or force_dn or abs(self.error) > self.period:
            self.error = _wrap(self.error, self.period)
        return divider_period if self.divider_running else None


def _interpolate(x, xs, ys):
    """Piecewise-linear through the points, extended along the end segments."""
    k = 1
    while k < len(xs) - 1 and x > xs[k]:
        k += 1
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def _wrap(value, period):
    return (value + period / 2) % period - period / 2


# ------------------------------------------------------------------------------
# Integral path, one reference edge at a time
# ------------------------------------------------------------------------------

class IntegralPathModel:
    """Bit-true acc, EFM3 and thermometer of rtl/integral_path.sv."""

    def __init__(self, split=Split(1, 2, 8), seed=efm.LFSR_SEED):
        self.stages = split.stages
        self.seed = seed
        self.reset()

    def reset(self):
        self.history = [[0] * order for order, _, _ in self.stages]
        self.state = self.seed
        self.last_bit = 0

    def modulate(self, fraction, dither_mode):
        """EFM3 output for one fraction; the LFSR runs in every mode."""
        bit = self.state & 1
        feedback = ((self.state >> 22) ^ (self.state >> 17)) & 1
        self.state = ((self.state << 1) | feedback) & ((1 << efm.LFSR_BITS) - 1)
        if dither_mode == efm.DITHER_ZEROTH:
            carry = bit
        elif dither_mode == efm.DITHER_FIRST:
            carry = bit - self.last_bit
        else:
            carry = 0
        self.last_bit = bit
        for (order, bits, shift), past in zip(self.stages, self.history):
            total = ((fraction >> shift) & ((1 << bits) - 1)) + carry
            for tap, value in zip(efm.FEEDBACK_TAPS[order], past):
                total += tap * value
            carry = total >> bits
            past.insert(0, total - (carry << bits))
            past.pop()
        return carry

    def lines(self, word, dither_mode):
        """Lines registered at the edge that follows the word."""
        code = (word >> FRACTION_BITS) + self.modulate(word & ((1 << FRACTION_BITS) - 1),
                                                       dither_mode)
        return (1 << code) - 1


def next_word(word, early, ki):
    stepped = word - ki if early else word + ki
    return min(max(stepped, WORD_MIN), WORD_MAX)
