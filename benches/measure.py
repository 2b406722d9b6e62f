# ==============================================================================
# measure.py               edge timing and lock figures from waveforms
# ==============================================================================
"""Lock figures of a closed-loop transient, read from an ngspice wrdata file."""

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform input
# ------------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Read an ngspice wrdata file holding `columns` traces (time, value pairs)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read waveform file {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(
            f"{path}: expected {2 * columns} columns of at least two rows, "
            f"found {data.shape[1]} columns and {data.shape[0]} rows")
    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        raise MeasureError(f"{path}: time is not strictly increasing")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def rising_edges(time, value, threshold):
    """Interpolated times where `value` crosses `threshold` going up."""
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


# ------------------------------------------------------------------------------
# Lock figures
# ------------------------------------------------------------------------------

def freq_error_ppm(div_edges, ref_period, cycles):
    """Mean frequency error of the last `cycles` divider periods, in ppm.

    The divider passes exactly N ring periods a cycle, so the mean ring
    frequency error equals the divider's.
    """
    if len(div_edges) < cycles + 1:
        raise MeasureError(
            f"{len(div_edges)} divider edges, need {cycles + 1} for the window")
    span = div_edges[-1] - div_edges[-1 - cycles]
    return (cycles * ref_period / span - 1.0) * 1e6


def phase_errors(ref_edges, div_edges, ref_period):
    """Divider edge time minus the nearest reference edge, one a divider edge.

    Positive means the divider lags the reference.
    """
    if len(ref_edges) < 2 or len(div_edges) < 2:
        raise MeasureError("too few edges to pair reference and divider")
    nearest = np.searchsorted(ref_edges, div_edges)
    nearest = np.clip(nearest, 1, len(ref_edges) - 1)
    left = ref_edges[nearest - 1]
    right = ref_edges[nearest]
    pick = np.where(div_edges - left < right - div_edges, left, right)
    error = div_edges - pick
    if np.any(np.abs(error) > 0.5 * ref_period):
        raise MeasureError("reference and divider edges cannot be paired")
    return error


def settling_time(times, errors, final, tolerance):
    """First time after which every error stays within `tolerance` of `final`."""
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    if len(outside) == 0:
        return times[0]
    last = outside[-1]
    if last == len(errors) - 1:
        raise MeasureError("the phase error has not settled by the end of the run")
    return times[last + 1]


def lock_figures(time, ref, div, threshold, ref_period, window_cycles, tolerance,
                 start):
    ref_edges = rising_edges(time, ref, threshold)
    div_edges = rising_edges(time, div, threshold)
    div_edges = div_edges[div_edges > start]
    ref_edges = ref_edges[ref_edges > start - ref_period]
    errors = phase_errors(ref_edges, div_edges, ref_period)
    final = float(np.mean(errors[-window_cycles:]))
    settle = settling_time(div_edges, errors, final, tolerance)
    return {
        "freq_error_ppm": freq_error_ppm(div_edges, ref_period, window_cycles),
        "settling_ns": (settle - start) * 1e9,
        "final_phase_error_ps": final * 1e12,
        "phase_error_spread_ps": float(np.ptp(errors[-window_cycles:])) * 1e12,
    }


# ------------------------------------------------------------------------------
# Oscillator start-up and device stress
# ------------------------------------------------------------------------------

def read_named(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict from each vector's name (the header) to its values; the
    first column is 'time'.
    """
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read waveform file {path}: {error}") from None
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line names no 'time' column")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(
            f"{path}: {len(names)} names in the header, but {data.shape[1]} columns "
            f"of {data.shape[0]} rows")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: time is not strictly increasing")
    return {name: data[:, k] for k, name in enumerate(names)}


def mean_frequency(edges, start, stop, min_periods, steady=None):
    """Mean frequency of the whole periods whose edges lie in [start, stop].

    With `steady` (a fraction), the window's first and second halves must
    agree within it, or the frequency is still moving.
    """
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < min_periods + 1:
        raise MeasureError(
            f"{len(inside)} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, "
            f"need {min_periods + 1}")
    if steady is not None:
        half = (len(inside) - 1) // 2
        first = half / (inside[half] - inside[0])
        second = (len(inside) - 1 - half) / (inside[-1] - inside[half])
        if abs(second / first - 1.0) > steady:
            raise MeasureError(
                f"the frequency moves by {100 * (second / first - 1):.3f}% within "
                f"the window from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def startup_time(edges, final, stop, tolerance, periods=2):
    """Time after which every `periods`-period frequency up to `stop` stays
    within `tolerance` (a fraction) of `final`.

    Each estimate is dated at its last edge. If none strays, the answer is the
    first time an estimate exists, the bench's resolution.
    """
    if final <= 0:
        raise MeasureError(f"final frequency {final} is not positive")
    early = edges[edges <= stop]
    if len(early) < periods + 2:
        raise MeasureError(f"{len(early)} edges before {stop * 1e9:.2f} ns, too few")
    freq = periods / (early[periods:] - early[:-periods])
    dated = early[periods:]
    outside = np.nonzero(np.abs(freq / final - 1.0) > tolerance)[0]
    if len(outside) == 0:
        return dated[0]
    last = outside[-1]
    if last == len(freq) - 1:
        raise MeasureError("the frequency has not settled before the final window")
    return dated[last]


def largest_vce(stress):
    """Largest collector-emitter voltage over devices and time.

    `stress` maps a device name to its (collector, emitter) voltage arrays.
    Returns the voltage and the device's name.
    """
    if not stress:
        raise MeasureError("no devices to check")
    worst_name, worst = None, -np.inf
    for name, (collector, emitter) in stress.items():
        value = float(np.max(np.asarray(collector) - np.asarray(emitter)))
        if not np.isfinite(value):
            raise MeasureError(f"{name}: Vce is not finite")
        if value > worst:
            worst_name, worst = name, value
    return worst, worst_name
