# ==============================================================================
# linear_loop.py     sampled phase-domain loop, bandwidth and phase margin
# ==============================================================================
"""Linear model of the hybrid loop, exact at the reference edges.

The state is the timing error e[n] at reference edge n. With z = exp(j w T),
the pump kick of each edge reaches the ring over the following periods with
the shares h_j of sampling.kick_shares (a few periods, then falling by a
each period, a = exp(-2 pi f_ripple T)), and the tail pole turns each held DAC
code into a period's mean frequency through

    M(z) = ((1 - c) + (c - b) z^-1) / (1 - b z^-1)

(b and c from sampling.tail_pole_constants). The BBPD is linearised by its
describing function Kbb = sqrt(2 / pi) / sigma_e. Its decision of edge n
moves the word at edge n + 1 and the DAC at edge n + 2, so

    P(z) = Icp Rp Kvp / f0 * sum_j h_j z^-j
    I(z) = Ki / 2^11 * df_cell * Kbb * T / f0 * M(z) z^-2 / (1 - z^-1)
    L(z) = (P + I) / (z - 1)

The divider's edges follow the reference through H = L / (1 + L), and the
ring's own noise sees 1 / (1 + L).
"""

from dataclasses import dataclass, replace
from functools import cached_property

import numpy as np
from scipy import optimize

from .sampling import kick_shares, tail_pole_constants

FRACTION_BITS = 11
GRID_POINTS   = 2201
GRID_LOW_HZ   = 1e3


@dataclass(frozen=True)
class Loop:
    reference_hz: float
    divide: int
    proportional_hz: float          # Icp Rp Kvp, settled
    ripple_pole_hz: float
    kvp_step_s: tuple
    kvp_step_share: tuple
    cell_step_hz: float
    rc_pole_hz: float
    ki: int = 0
    bbpd_gain: float = 0.0          # Kbb, per second of timing error

    @classmethod
    def of(cls, parameters, ki=0, bbpd_gain=0.0):
        """Linear loop of a cycle loop's parameters."""
        p = parameters
        return cls(p.reference_hz, p.divide, p.proportional_hz, p.ripple_pole_hz,
                   p.kvp_step_s, p.kvp_step_share, p.cell_step_hz, p.rc_pole_hz,
                   ki, bbpd_gain)

    @property
    def carrier_hz(self):
        return self.divide * self.reference_hz

    @property
    def period(self):
        return 1 / self.reference_hz

    @cached_property
    def kick(self):
        return kick_shares(self.reference_hz, self.ripple_pole_hz, self.kvp_step_s,
                           self.kvp_step_share)

    @cached_property
    def grid(self):
        """Offsets from 1 kHz to just below half the reference rate."""
        return np.logspace(np.log10(GRID_LOW_HZ), np.log10(0.4999 * self.reference_hz),
                           GRID_POINTS)

    def delay(self, f):
        """z^-1 on the unit circle."""
        return np.exp(-2j * np.pi * np.asarray(f, dtype=float) * self.period)

    def proportional(self, f):
        inverse = self.delay(f)
        kick = self.kick
        shares = kick.tail * inverse ** len(kick.head) / (1 - kick.ratio * inverse)
        for j, share in enumerate(kick.head):
            shares = shares + share * inverse**j
        return self.proportional_hz / self.carrier_hz * shares

    def tail_pole(self, f):
        """M(z): held code to the period's mean frequency, one at DC."""
        inverse = self.delay(f)
        decay, mean_share = tail_pole_constants(self.reference_hz, self.rc_pole_hz)
        return ((1 - mean_share) + (mean_share - decay) * inverse) / (1 - decay * inverse)

    def decision(self, f):
        """Timing step per period for one unit of BBPD decision, before Kbb."""
        inverse = self.delay(f)
        gain = self.ki / 2**FRACTION_BITS * self.cell_step_hz * self.period / self.carrier_hz
        return gain * self.tail_pole(f) * inverse**2 / (1 - inverse)

    def integral(self, f):
        return self.bbpd_gain * self.decision(f)

    def open_loop(self, f):
        inverse = self.delay(f)
        return (self.proportional(f) + self.integral(f)) * inverse / (1 - inverse)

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


def _solve(function, level, grid):
    def excess(log_f):
        return function(np.exp(log_f)) - level

    low, high = _last_crossing(grid, function(grid), level)
    return float(np.exp(optimize.brentq(excess, np.log(low), np.log(high), xtol=1e-12)))


def bandwidth(loop):
    """Closed-loop -3 dB frequency of |H| (Hz), the highest crossing."""
    return _solve(lambda f: np.abs(loop.closed_loop(f)), np.sqrt(0.5), loop.grid)


def unity_gain(loop):
    return _solve(lambda f: np.abs(loop.open_loop(f)), 1.0, loop.grid)


def phase_margin(loop):
    """180 degrees plus the phase of L at its unity-gain frequency."""
    phase = np.degrees(np.angle(loop.open_loop(unity_gain(loop))))
    if phase > 0:
        phase -= 360
    return float(180 + phase)


def peaking_db(loop):
    return float(20 * np.log10(np.max(np.abs(loop.closed_loop(loop.grid)))))
