# ==============================================================================
# linear_loop.py     phase-domain loop, bandwidth and phase margin
# ==============================================================================
"""Linear phase-domain model of the hybrid loop.

Timing error e (divider edge minus reference edge, s) drives two paths to the
ring frequency. The pump delivers Icp e per reference period into Rp with its
ripple pole, and the tail Gm turns vp into frequency with Kvp:

    P(s) = Icp Rp Kvp fref / (1 + s / wr) * exp(-s T / 2)

The BBPD is linearised by its describing function Kbb = sqrt(2 / pi) / sigma_e
for a Gaussian timing error of rms sigma_e. The accumulator steps Ki LSB a
cycle, 2^11 LSB make one cell, and the EFM3 and DAC act one cycle later behind
the RC pole:

    I(s) = Ki / 2^11 df_cell Kbb fref / s / (1 + s / wrc) * exp(-3 s T / 2)

The ring integrates frequency, so L(s) = (P + I) / (f0 s), the reference to
output transfer is H = L / (1 + L) and the ring's own noise sees 1 / (1 + L).
"""

from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize

FRACTION_BITS = 11
GRID          = np.logspace(3, 8.5, 2201)


@dataclass(frozen=True)
class Loop:
    reference_hz: float
    divide: int
    proportional_hz: float          # Icp Rp Kvp
    ripple_pole_hz: float = np.inf
    cell_step_hz: float = 0.0
    rc_pole_hz: float = np.inf
    ki: int = 0
    bbpd_gain: float = 0.0          # Kbb, per second of timing error
    sampling: bool = True

    @property
    def carrier_hz(self):
        return self.divide * self.reference_hz

    @property
    def period(self):
        return 1 / self.reference_hz

    def proportional(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        delay = np.exp(-s * self.period / 2) if self.sampling else 1.0
        ripple = 1 / (1 + s / (2 * np.pi * self.ripple_pole_hz))
        return self.proportional_hz * self.reference_hz * ripple * delay

    def integral(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        gain = (self.ki / 2**FRACTION_BITS * self.cell_step_hz * self.bbpd_gain
                * self.reference_hz)
        delay = np.exp(-1.5 * s * self.period) if self.sampling else 1.0
        return gain / s / (1 + s / (2 * np.pi * self.rc_pole_hz)) * delay

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (self.proportional(f) + self.integral(f)) / (self.carrier_hz * s)

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def error(self, f):
        return 1 / (1 + self.open_loop(f))

    def with_bbpd_sigma(self, sigma_s):
        return replace(self, bbpd_gain=bbpd_gain(sigma_s))


def bbpd_gain(sigma_s):
    """Describing-function gain of a sign detector with Gaussian input."""
    if not sigma_s > 0:
        raise ValueError("the BBPD needs a positive rms timing error")
    return np.sqrt(2 / np.pi) / sigma_s


def _last_crossing(f, values, level):
    """Highest frequency where values falls through level."""
    above = values >= level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise ValueError("no crossing inside the frequency grid")
    return f[falls[-1]], f[falls[-1] + 1]


def bandwidth(loop):
    """Closed-loop -3 dB frequency of |H| (Hz), the highest crossing."""
    def excess(log_f):
        return abs(loop.closed_loop(np.exp(log_f))) - np.sqrt(0.5)

    low, high = _last_crossing(GRID, np.abs(loop.closed_loop(GRID)), np.sqrt(0.5))
    return float(np.exp(optimize.brentq(excess, np.log(low), np.log(high))))


def unity_gain(loop):
    def excess(log_f):
        return abs(loop.open_loop(np.exp(log_f))) - 1.0

    low, high = _last_crossing(GRID, np.abs(loop.open_loop(GRID)), 1.0)
    return float(np.exp(optimize.brentq(excess, np.log(low), np.log(high))))


def phase_margin(loop):
    """180 degrees plus the phase of L at its unity-gain frequency."""
    phase = np.degrees(np.angle(loop.open_loop(unity_gain(loop))))
    if phase > 0:
        phase -= 360
    return float(180 + phase)


def peaking_db(loop):
    return float(20 * np.log10(np.max(np.abs(loop.closed_loop(GRID)))))
