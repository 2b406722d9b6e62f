# ==============================================================================
# sampling.py        per-period pieces shared by both loop models
# ==============================================================================
"""How a pump kick and a DAC step reach the ring, period by period.

The pump's charge lands on vp at the reference edge and decays through Rp
with the ripple pole's time constant. The ring follows vp through the
measured Kvp step response g(t), taken piecewise linear through the measured
shares from zero at the step and settled after the last time. A kick's share
of ring cycles in period j after its edge is therefore

    h_j = c((j + 1) T) - c(j T),   c(t) = int_0^t g'(v) (1 - exp(-(t - v) / tau)) dv

which sums to one. The DAC holds its code for a period and the tail pole
filters it, so a code step moves the period's mean frequency by
1 - (tau / T)(1 - b) b^j of its final value, b = exp(-T / tau).
"""

from typing import NamedTuple

import numpy as np


class SamplingError(ValueError):
    pass


def step_response(step_s, step_share):
    """Checked (times, shares) of the Kvp step response, zero prepended."""
    times = np.asarray(step_s, dtype=float)
    shares = np.asarray(step_share, dtype=float)
    if times.ndim != 1 or times.size == 0 or times.shape != shares.shape:
        raise SamplingError("the Kvp step response needs one share per time, "
                            "one point at least")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(shares))):
        raise SamplingError("the Kvp step response holds a value that is not finite")
    if times[0] <= 0 or np.any(np.diff(times) <= 0):
        raise SamplingError("the Kvp step times must rise from above zero")
    if abs(shares[-1] - 1) > 1e-6:
        raise SamplingError(f"the Kvp step share at the last time is {shares[-1]:g}, not 1")
    return np.concatenate([[0.0], times]), np.concatenate([[0.0], shares])


def _cycles(t, times, shares, tau):
    """c(t): ring cycles after a unit kick, as a share of the settled total."""
    total = 0.0
    slopes = np.diff(shares) / np.diff(times)
    for start, stop, slope in zip(times[:-1], times[1:], slopes):
        if t <= start:
            break
        stop = min(stop, t)
        if tau > 0:
            span = (stop - start) - tau * (np.exp(-(t - stop) / tau)
                                           - np.exp(-(t - start) / tau))
        else:
            span = stop - start
        total += slope * span
    return total


class Kick(NamedTuple):
    """h_j = head[j] for j < len(head), then tail ratio^(j - len(head))."""
    head: tuple
    tail: float
    ratio: float

    def share(self, j):
        if j < len(self.head):
            return self.head[j]
        return self.tail * self.ratio ** (j - len(self.head))


def kick_shares(reference_hz, ripple_pole_hz, step_s, step_share):
    """Shares h_j of a pump kick's ring cycles in the periods after its edge.

    Once the step response has settled, vp alone decays, so the shares fall
    by the ripple pole's ratio a period from there on.
    """
    if not reference_hz > 0 or not ripple_pole_hz > 0:
        raise SamplingError("the reference and the ripple pole must be positive")
    times, shares = step_response(step_s, step_share)
    period = 1 / reference_hz
    tau = 1 / (2 * np.pi * ripple_pole_hz)
    settled = int(np.ceil(times[-1] / period - 1e-9))
    edges = [_cycles(j * period, times, shares, tau) for j in range(settled + 2)]
    steps = np.diff(edges)
    return Kick(tuple(float(value) for value in steps[:settled]), float(steps[settled]),
                float(np.exp(-period / tau)) if tau > 0 else 0.0)


def kvp_response(f, step_s, step_share):
    """Frequency response of the Kvp step response (one at DC)."""
    times, shares = step_response(step_s, step_share)
    omega = 2 * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
    slopes = np.diff(shares) / np.diff(times)
    response = np.zeros(omega.shape, dtype=complex)
    small = omega * times[-1] < 1e-9
    w = omega[~small][:, None]
    response[~small] = np.sum(slopes * (np.exp(-1j * w * times[:-1])
                                        - np.exp(-1j * w * times[1:])) / (1j * w), axis=1)
    response[small] = 1.0
    return response.reshape(np.shape(f))


def tail_pole_constants(reference_hz, rc_pole_hz):
    """(b, c): end-of-period decay and mean-over-period share of the tail pole.

    After a DAC step d at an edge the filtered value x moves as
    x_end = d + (x - d) b, and its mean over the period is d + (x - d) c.
    """
    if not reference_hz > 0 or not rc_pole_hz > 0:
        raise SamplingError("the reference and the tail pole must be positive")
    ratio = 2 * np.pi * rc_pole_hz / reference_hz
    decay = np.exp(-ratio)
    return float(decay), float((1 - decay) / ratio)
