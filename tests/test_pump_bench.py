# ==============================================================================
# test_pump_bench.py       measurements of the pump bench
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump  # noqa: E402


# ------------------------------------------------------------------------------
# Fourier component
# ------------------------------------------------------------------------------

def ripple(time):
    return (1.25 + 30e-6 * np.sin(2 * np.pi * 100e6 * time + 0.4)
            + 80e-6 * np.cos(2 * np.pi * 200e6 * time))


def test_fourier_amplitude_of_known_tone():
    time = np.linspace(0, 80e-9, 8001)
    amplitude = pump.fourier_amplitude(time, ripple(time), 100e6, 20e-9, 4)
    assert amplitude == pytest.approx(30e-6, rel=0.01)


def test_fourier_amplitude_on_uneven_steps():
    rng = np.random.default_rng(1)
    time = np.sort(np.concatenate([[0, 80e-9], rng.uniform(0, 80e-9, 20000)]))
    amplitude = pump.fourier_amplitude(time, ripple(time), 100e6, 20e-9, 4)
    assert amplitude == pytest.approx(30e-6, rel=0.01)


def test_fourier_amplitude_ignores_a_drift():
    time = np.linspace(0, 80e-9, 8001)
    value = ripple(time) + 2e4 * time
    amplitude = pump.fourier_amplitude(time, value, 100e6, 20e-9, 3)
    assert amplitude == pytest.approx(30e-6, rel=0.01)


def test_fourier_amplitude_needs_the_whole_window():
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(pump.MeasureError):
        pump.fourier_amplitude(time, ripple(time), 100e6, 20e-9, 4)


def test_fourier_amplitude_refuses_garbled_values():
    time = np.linspace(0, 80e-9, 8001)
    value = ripple(time)
    value[100] = np.nan
    with pytest.raises(pump.MeasureError):
        pump.fourier_amplitude(time, value, 100e6, 20e-9, 4)


# ------------------------------------------------------------------------------
# Pulse widths and the PFD zero
# ------------------------------------------------------------------------------

def pulses(time, starts, widths):
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        value[(time >= start) & (time < start + width)] = 1.2
    return value


def test_pulse_widths_read_each_window():
    time = np.linspace(0, 20e-9, 200001)
    value = pulses(time, [1e-9, 6e-9, 11e-9], [300e-12, 350e-12, 420e-12])
    widths = pump.pulse_widths(time, value, 0.6, [0.5e-9, 5.5e-9, 10.5e-9], 5e-9)
    assert widths == pytest.approx([300e-12, 350e-12, 420e-12], abs=0.2e-12)


def test_pulse_widths_fail_on_a_missing_pulse():
    time = np.linspace(0, 20e-9, 20001)
    value = pulses(time, [1e-9], [300e-12])
    with pytest.raises(pump.MeasureError):
        pump.pulse_widths(time, value, 0.6, [0.5e-9, 5.5e-9], 5e-9)


def test_pfd_zero_sign_and_size():
    skews = np.array([-20e-12, -10e-12, 0, 10e-12, 20e-12])
    # UP widens as div lags; the widths are equal at a skew of -7 ps
    excess = 1.02 * (skews + 7e-12)
    assert pump.pfd_zero(skews, excess) == pytest.approx(-7e-12, abs=0.01e-12)
    assert pump.pfd_zero(skews, 1.02 * (skews - 7e-12)) == pytest.approx(7e-12, abs=0.01e-12)


def test_pfd_zero_refuses_a_dead_zone():
    skews = np.array([-20e-12, 0, 20e-12])
    with pytest.raises(pump.MeasureError):
        pump.pfd_zero(skews, np.zeros(3))


# ------------------------------------------------------------------------------
# BBPD zero and the trim code
# ------------------------------------------------------------------------------

def test_bbpd_zero_is_the_midpoint_of_the_change():
    skews = np.arange(-10, 11) * 1e-12
    levels = np.where(skews < 3.5e-12, 1.2, 0.0)
    assert pump.bbpd_zero(skews, levels, 0.6) == pytest.approx(3.5e-12, abs=1e-15)


def test_bbpd_zero_takes_one_bounce_by_count():
    skews = np.arange(-10, 11) * 1e-12
    levels = np.where(skews < -5.5e-12, 1.2, 0.0)
    levels[6] = 1.2
    # six early decisions from -10 ps at 1 ps steps, one of them after a late one
    assert pump.bbpd_zero(skews, levels, 0.6) == pytest.approx(-4.5e-12, abs=1e-15)


def test_bbpd_zero_refuses_a_reversed_or_noisy_ramp():
    skews = np.arange(-10, 11) * 1e-12
    with pytest.raises(pump.MeasureError):
        pump.bbpd_zero(skews, np.where(skews < 0, 0.0, 1.2), 0.6)
    levels = np.where(skews < 0, 1.2, 0.0)
    levels[[12, 14]] = 1.2
    with pytest.raises(pump.MeasureError):
        pump.bbpd_zero(skews, levels, 0.6)
    with pytest.raises(pump.MeasureError):
        pump.bbpd_zero(skews, np.full(skews.size, 1.2), 0.6)
    with pytest.raises(pump.MeasureError):
        pump.bbpd_zero(skews[::-1], np.where(skews < 0, 0.0, 1.2), 0.6)


def test_nearest_code_in_both_orders():
    zeros = {9: 12e-12, 10: 4e-12, 11: -3e-12}
    assert pump.nearest_code(zeros, -1e-12) == 11
    assert pump.nearest_code(zeros, 1e-12) == 10
    assert pump.nearest_code({11: -3e-12, 10: 4e-12}, 1e-12) == 10
    with pytest.raises(pump.MeasureError):
        pump.nearest_code({}, 0)


# ------------------------------------------------------------------------------
# Oscillator gain
# ------------------------------------------------------------------------------

def test_kvp_removes_a_quadratic_drift():
    # 0.6 GHz/V over a 0.1 V step, on a ring settling by 40 MHz and more
    drift = [3.2e9 + 40e6 - 20e6 * k + 3e6 * k * k for k in range(4)]
    freq = [d + s * 0.6e9 * 0.05 for d, s in zip(drift, (-1, 1, -1, 1))]
    assert pump.kvp_from_windows(freq, 0.1) == pytest.approx(0.6e9, rel=1e-9)


def test_kvp_refuses_a_falling_gain_or_missing_window():
    freq = [3.2e9 + s * 0.6e9 * 0.05 for s in (1, -1, 1, -1)]
    with pytest.raises(pump.MeasureError):
        pump.kvp_from_windows(freq, 0.1)
    with pytest.raises(pump.MeasureError):
        pump.kvp_from_windows(freq[:3], 0.1)


# ------------------------------------------------------------------------------
# Bands and gains of both channels
# ------------------------------------------------------------------------------

def scan_of(bands):
    # period falls 4.2245 ps a band from 2.4 GHz at band 0
    return list(bands), [1 / (1 / 2.4e9 - 4.2245e-12 * band) for band in bands]


def test_channel_bands_take_the_nearest_band():
    # 2.8 GHz lies between bands 14 (2.797) and 15 (2.830),
    # 3.2 GHz between bands 24 (3.172) and 25 (3.215)
    every, bands = pump.channel_bands(*scan_of((16, 4, 28)), [2.8e9, 3.2e9])
    assert bands == [14, 25]
    assert every[14] == pytest.approx(2.797e9, rel=1e-3)
    assert pump.channel_bands(*scan_of((28, 16, 4)), [3.2e9, 2.8e9])[1] == [25, 14]


def test_channel_bands_refuse_a_garbled_scan():
    bands, freqs = scan_of((16, 4, 28))
    with pytest.raises(pump.MeasureError):
        pump.channel_bands(bands, [freqs[0], float("nan"), freqs[2]], [2.8e9])
    with pytest.raises(pump.MeasureError):
        pump.channel_bands(bands, freqs[::-1], [2.8e9])
    with pytest.raises(pump.MeasureError):
        pump.channel_bands(bands[:2], freqs[:2], [2.8e9])


def test_gain_schedule_waits_after_every_change():
    band_steps, vp_steps, starts, stop = pump.gain_schedule([14, 25], 0.6)
    interval = pump.GAIN_SETTLE + pump.GAIN_WINDOW
    assert band_steps == [(0.0, 14), pytest.approx((4 * interval, 25))]
    assert [volts for _, volts in vp_steps] == pytest.approx([0.55, 0.65] * 4)
    changes = [time for time, _ in vp_steps]
    assert len(starts) == 8
    for change, start in zip(changes, starts):
        assert start - change == pytest.approx(pump.GAIN_SETTLE)
    assert all(start + pump.GAIN_WINDOW <= later + 1e-15
               for start, later in zip(starts, changes[1:] + [stop]))


def ring_edges(segments, drift_per_s):
    """Edges of a ring holding each (frequency, span) in turn, with a linear drift."""
    time = np.arange(0, sum(span for _, span in segments), 0.1e-12)
    ends = np.cumsum([span for _, span in segments])
    index = np.minimum(np.searchsorted(ends, time, side="right"), len(segments) - 1)
    freq = np.array([f for f, _ in segments])[index]
    phase = np.cumsum(freq + drift_per_s * time) * 0.1e-12
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


def two_bands(kvp_first, kvp_second, step=0.1):
    interval = pump.GAIN_SETTLE + pump.GAIN_WINDOW
    segments = []
    for middle, kvp in ((2.8e9, kvp_first), (3.2e9, kvp_second)):
        segments += [(middle + sign * kvp * step / 2, interval) for sign in (-1, 1, -1, 1)]
    return segments


def test_channel_gains_read_each_band():
    _, _, starts, _ = pump.gain_schedule([14, 25], 0.6)
    every = {14: 2.79e9, 25: 3.21e9}
    edges = ring_edges(two_bands(0.45e9, 0.52e9), -0.4e15)
    (kvp_28, mid_28, drift_28), (kvp_32, mid_32, _) = pump.channel_gains(
        edges, starts, [14, 25], every)
    assert kvp_28 == pytest.approx(0.45e9, rel=2e-3)
    assert kvp_32 == pytest.approx(0.52e9, rel=2e-3)
    centre = np.mean(starts[:4]) + pump.GAIN_WINDOW / 2
    assert mid_28 == pytest.approx(2.8e9 - 0.4e15 * centre, rel=1e-4)
    assert drift_28 == pytest.approx(-0.4e15 * (starts[2] - starts[0]), rel=0.02)
    assert mid_32 > mid_28


def test_channel_gains_refuse_a_band_that_did_not_switch():
    _, _, starts, _ = pump.gain_schedule([14, 25], 0.6)
    edges = ring_edges(two_bands(0.45e9, 0.52e9), 0.0)
    with pytest.raises(pump.MeasureError):
        pump.channel_gains(edges, starts, [25, 14], {14: 2.79e9, 25: 3.21e9})


def test_channel_gains_refuse_a_reversed_step_or_missing_window():
    _, _, starts, _ = pump.gain_schedule([14, 25], 0.6)
    every = {14: 2.79e9, 25: 3.21e9}
    reversed_step = ring_edges(two_bands(-0.45e9, 0.52e9), 0.0)
    with pytest.raises(pump.MeasureError):
        pump.channel_gains(reversed_step, starts, [14, 25], every)
    edges = ring_edges(two_bands(0.45e9, 0.52e9), 0.0)
    with pytest.raises(pump.MeasureError):
        pump.channel_gains(edges[edges < starts[-1]], starts, [14, 25], every)
    with pytest.raises(pump.MeasureError):
        pump.channel_gains(edges, starts[:7], [14, 25], every)


# ------------------------------------------------------------------------------
# Pump code and spur
# ------------------------------------------------------------------------------

def test_pump_code_follows_the_trim_target():
    # Icp * Rp * Kvp = 2 pi 3.3 MHz 32 with Rp = 5 kohm and Kvp = 0.66 GHz/V
    kvp = 2 * math.pi * 3.3e6 * 32 / (200e-6 * 5e3)
    assert pump.pump_code(5e3, kvp) == (15, 15)
    assert pump.pump_code(5e3, kvp / 4) == (31, 63)
    assert pump.pump_code(5e3, kvp * 40) == (0, -1)
    # 28 of 32 the gain target: 16 units become 14
    assert pump.pump_code(5e3, kvp, 28) == (13, 13)
    with pytest.raises(pump.MeasureError):
        pump.pump_code(5e3, -kvp)


def test_spur_of_a_known_ripple():
    # 20 uV at 1 GHz/V deviates 20 kHz, a sideband of 1e-4 of the carrier
    assert pump.spur_dbc(1e9, 20e-6) == pytest.approx(-80.0, abs=1e-9)
    assert pump.spur_dbc(1e9, 40e-6) == pytest.approx(-80.0 + 20 * math.log10(2), abs=1e-9)
    with pytest.raises(pump.MeasureError):
        pump.spur_dbc(1e9, 0.0)


def test_read_wrdata_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("0 1\n1e-9 oops\n")
    with pytest.raises(pump.MeasureError):
        pump.read_wrdata(path, 1)
    with pytest.raises(pump.MeasureError):
        pump.read_wrdata(tmp_path / "missing.dat", 1)
