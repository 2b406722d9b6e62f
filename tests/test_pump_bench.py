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


def test_kvp_of_three_windows_removes_a_straight_drift():
    drift = [3.2e9 + 40e6 - 20e6 * k for k in range(3)]
    freq = [d + s * 0.6e9 * 0.05 for d, s in zip(drift, (-1, 1, -1))]
    assert pump.kvp_from_windows(freq, 0.1) == pytest.approx(0.6e9, rel=1e-9)
    # the same gain read from high, low, high
    freq = [d + s * 0.6e9 * 0.05 for d, s in zip(drift, (1, -1, 1))]
    assert pump.kvp_from_windows(freq, 0.1, first_low=False) == pytest.approx(0.6e9, rel=1e-9)
    # twice the gain reads twice
    freq = [d + s * 1.2e9 * 0.05 for d, s in zip(drift, (-1, 1, -1))]
    assert pump.kvp_from_windows(freq, 0.1) == pytest.approx(1.2e9, rel=1e-9)


def test_kvp_refuses_a_falling_gain_or_missing_window():
    freq = [3.2e9 + s * 0.6e9 * 0.05 for s in (1, -1, 1, -1)]
    with pytest.raises(pump.MeasureError):
        pump.kvp_from_windows(freq, 0.1)
    with pytest.raises(pump.MeasureError):
        pump.kvp_from_windows(freq[:3], 0.1)
    with pytest.raises(pump.MeasureError):
        pump.kvp_from_windows(freq[1:], 0.1, first_low=False)
    with pytest.raises(pump.MeasureError):
        pump.kvp_from_windows(freq[:2], 0.1)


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
    levels = pump.GAIN_LEVELS
    assert band_steps == [(0.0, 14), pytest.approx((levels * interval, 25))]
    assert [volts for _, volts in vp_steps] == pytest.approx([0.55, 0.65] * levels)
    changes = [time for time, _ in vp_steps]
    assert len(starts) == 2 * levels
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
    """Ring frequency over the gain run, vp alternating from low across both bands."""
    interval = pump.GAIN_SETTLE + pump.GAIN_WINDOW
    segments = []
    window = 0
    for middle, kvp in ((2.8e9, kvp_first), (3.2e9, kvp_second)):
        for _ in range(pump.GAIN_LEVELS):
            sign = 1 if window % 2 else -1
            segments.append((middle + sign * kvp * step / 2, interval))
            window += 1
    return segments


def test_channel_gains_read_each_band():
    _, _, starts, _ = pump.gain_schedule([14, 25], 0.6)
    every = {14: 2.79e9, 25: 3.21e9}
    edges = ring_edges(two_bands(0.45e9, 0.52e9), -0.4e15)
    (kvp_28, mid_28, drift_28), (kvp_32, mid_32, _) = pump.channel_gains(
        edges, starts, [14, 25], every)
    assert kvp_28 == pytest.approx(0.45e9, rel=2e-3)
    assert kvp_32 == pytest.approx(0.52e9, rel=2e-3)
    centre = np.mean(starts[:pump.GAIN_LEVELS]) + pump.GAIN_WINDOW / 2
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
        pump.channel_gains(edges, starts[:-1], [14, 25], every)


# ------------------------------------------------------------------------------
# Pump code and spur
# ------------------------------------------------------------------------------

UNIT = 12.5e-6
# Kvp for which Icp Rp Kvp = 2 pi 3.3 MHz 32 at 16 units of 12.5 uA and 5 kohm
KVP_32 = 2 * math.pi * 3.3e6 * 32 / (16 * UNIT * 5e3)


def linear_table(unit=UNIT, up_share=1.0, down_share=1.0):
    return {code: (up_share * unit * (code + 1), down_share * unit * (code + 1))
            for code in range(32)}


def test_pump_code_of_a_known_table():
    # shift 165 MHz at code 3: 2103 and 1896 divided cycles, 16 units
    code, raw, counts = pump.pump_code(linear_table(), 5e3, KVP_32)
    assert counts == (2103, 1896)
    assert (code, raw) == (15, 15)
    # 28 of 32 the gain target: 14 units
    assert pump.pump_code(linear_table(), 5e3, KVP_32, 28)[:2] == (13, 13)


def test_pump_code_halves_with_twice_the_current():
    assert pump.pump_code(linear_table(2 * UNIT), 5e3, KVP_32)[:2] == (7, 7)
    assert pump.pump_code(linear_table(UNIT / 2), 5e3, KVP_32)[:2] == (31, 31)


def test_pump_code_clamps_below_zero_and_above_31():
    assert pump.pump_code(linear_table(), 5e3, KVP_32 * 40)[:2] == (0, -1)
    code, raw, _ = pump.pump_code(linear_table(), 5e3, KVP_32 / 4)
    assert code == 31 and 60 <= raw <= 64
    # a shift under one count still leaves the floors one count apart
    assert pump.pump_code(linear_table(), 5e3, KVP_32 / 1e4)[:2] == (31, 3317)


def test_pump_code_reads_only_the_trim_code():
    # the trim sees code 3 alone, so a table bent above it moves nothing
    bent = {code: (1.1 * up, 1.1 * down) if code > 3 else (up, down)
            for code, (up, down) in linear_table().items()}
    assert pump.pump_code(bent, 5e3, KVP_32)[:2] == (15, 15)
    assert pump.pump_code({3: (8 * UNIT, 8 * UNIT)}, 5e3, KVP_32)[:2] == (7, 7)


def test_pump_code_takes_up_and_down_in_either_order():
    first = pump.pump_code(linear_table(up_share=1.1, down_share=0.9), 5e3, KVP_32)
    second = pump.pump_code(linear_table(up_share=0.9, down_share=1.1), 5e3, KVP_32)
    assert first[:2] == second[:2] == (15, 15)
    assert first[2] != second[2]


def test_pump_code_matches_the_logic():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
    from arnica import trim
    for kvp in np.linspace(KVP_32 / 5, KVP_32 * 30, 40):
        code, _, (up, down) = pump.pump_code(linear_table(), 5e3, kvp)
        assert code == trim.pump_code(up - down)
    assert pump.trim_numerator() == trim.TARGET_NUMERATOR


def test_pump_code_refuses_missing_or_bad_input():
    table = linear_table()
    del table[3]
    with pytest.raises(pump.MeasureError, match="code 3"):
        pump.pump_code(table, 5e3, KVP_32)
    with pytest.raises(pump.MeasureError):
        pump.pump_code(linear_table(), 5e3, -KVP_32)
    with pytest.raises(pump.MeasureError):
        pump.pump_code(linear_table(), 0.0, KVP_32)


def test_landed_gain_of_a_known_table():
    icp, share = pump.landed_gain(linear_table(), 15, 5e3, KVP_32, 32)
    assert icp == pytest.approx(200e-6)
    assert share == pytest.approx(1.0)
    assert pump.landed_gain(linear_table(), 7, 5e3, KVP_32, 32)[1] == pytest.approx(0.5)
    with pytest.raises(pump.MeasureError):
        pump.landed_gain({3: (4 * UNIT, 4 * UNIT)}, 15, 5e3, KVP_32, 32)


# ------------------------------------------------------------------------------
# Forced pump currents
# ------------------------------------------------------------------------------

def forced_output(codes=(3, 15), unit=UNIT, offset=-0.3e-6, rp=5e3):
    lines = [f"rp_low = {0.2 / rp:.6e}", f"rp_high = {-0.2 / rp:.6e}"]
    for code in codes:
        icp = unit * (code + 1)
        lines += [f"idle_{code} = {offset:.6e}", f"up_{code} = {offset + icp:.6e}",
                  f"down_{code} = {offset - 1.02 * icp:.6e}"]
    return "\n".join(lines) + "\n"


def test_forced_figures_read_rp_and_the_table():
    text = forced_output()
    assert pump.rp_figure(text) == pytest.approx(5e3)
    table = pump.table_figures(text, (3, 15))
    assert table[3] == pytest.approx((4 * UNIT, 1.02 * 4 * UNIT))
    assert table[15] == pytest.approx((16 * UNIT, 1.02 * 16 * UNIT))


def test_forced_figures_refuse_a_missing_or_garbled_line():
    text = forced_output()
    with pytest.raises(pump.MeasureError, match="up_15"):
        pump.table_figures(text.replace("up_15 =", "up15 ="), (3, 15))
    with pytest.raises(pump.MeasureError, match="not a number"):
        pump.rp_figure(text.replace(f"rp_low = {0.2 / 5e3:.6e}", "rp_low = oops"))
    with pytest.raises(pump.MeasureError, match="not finite"):
        pump.table_figures(text.replace("down_3 = ", "down_3 = nan #"), (3, 15))
    with pytest.raises(pump.MeasureError):
        pump.table_figures("", (3,))


def test_forced_figures_refuse_a_reversed_sign():
    # Rp read with the held vp's steps swapped
    with pytest.raises(pump.MeasureError):
        pump.rp_figure(forced_output(rp=-5e3))
    # UP and DN swapped
    with pytest.raises(pump.MeasureError):
        pump.table_figures(forced_output(unit=-UNIT), (3, 15))


def test_icp_table_refuses_a_swapped_bit():
    codes = range(32)
    idle = dict.fromkeys(codes, 0.0)
    # t0 and t1 swapped: codes 1 and 2 trade places
    order = list(codes)
    order[1], order[2] = 2, 1
    up = {code: UNIT * (order[code] + 1) for code in codes}
    down = {code: -value for code, value in up.items()}
    with pytest.raises(pump.MeasureError):
        pump.icp_table(idle, up, down)
    up = {code: UNIT * (code + 1) for code in codes}
    down = {code: -value for code, value in up.items()}
    assert pump.icp_table(idle, up, down)[2] == pytest.approx((3 * UNIT, 3 * UNIT))
    with pytest.raises(pump.MeasureError):
        pump.icp_table(idle, {0: UNIT}, down)


def test_icp_control_visits_every_code_and_state():
    control = pump.icp_control(1.25, 1.2, [3, 18], rp=True)
    for code in (3, 18):
        for state in ("idle", "up", "down"):
            assert f"print {state}_{code}" in control
    assert control.count("\nop\n") == 3 * 2 + 2
    assert "alter vvp dc = 1.050000" in control and "alter vvp dc = 1.450000" in control
    assert "rp_low" not in pump.icp_control(1.25, 1.2, [3])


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


def test_value_reads_a_printed_measure():
    output = "ripple = 3.918e+07\nrest = 1.2494\n"
    assert pump.value(output, "ripple") == pytest.approx(3.918e7)
    assert pump.value(output, "rest") == pytest.approx(1.2494)


@pytest.mark.parametrize("output", ["ripple = -1\n", "rest = 1.25\n", "ripple = nan\n",
                                    "ripple = forty\n"])
def test_value_fails_on_a_failed_missing_or_garbled_measure(output):
    with pytest.raises(pump.MeasureError):
        pump.value(output, "ripple")
