# ==============================================================================
# test_pump_bench.py       measurements of the pump bench
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import characterise as ch  # noqa: E402
from measure import MeasureError  # noqa: E402
import pump  # noqa: E402
import spice_run  # noqa: E402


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
    with pytest.raises(MeasureError):
        pump.fourier_amplitude(time, ripple(time), 100e6, 20e-9, 4)


def test_fourier_amplitude_refuses_garbled_values():
    time = np.linspace(0, 80e-9, 8001)
    value = ripple(time)
    value[100] = np.nan
    with pytest.raises(MeasureError):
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
    widths = ch.pulse_widths(time, value, 0.6, [0.5e-9, 5.5e-9, 10.5e-9], 5e-9)
    assert widths == pytest.approx([300e-12, 350e-12, 420e-12], abs=0.2e-12)


def test_pulse_widths_fail_on_a_missing_pulse():
    time = np.linspace(0, 20e-9, 20001)
    value = pulses(time, [1e-9], [300e-12])
    with pytest.raises(MeasureError):
        ch.pulse_widths(time, value, 0.6, [0.5e-9, 5.5e-9], 5e-9)


def test_pfd_zero_sign_and_size():
    skews = np.array([-20e-12, -10e-12, 0, 10e-12, 20e-12])
    # UP widens as div lags; the widths are equal at a skew of -7 ps
    excess = 1.02 * (skews + 7e-12)
    assert ch.pfd_zero(skews, excess) == pytest.approx(-7e-12, abs=0.01e-12)
    assert ch.pfd_zero(skews, 1.02 * (skews - 7e-12)) == pytest.approx(7e-12, abs=0.01e-12)


def test_pfd_zero_refuses_a_dead_zone():
    skews = np.array([-20e-12, 0, 20e-12])
    with pytest.raises(MeasureError):
        ch.pfd_zero(skews, np.zeros(3))


# ------------------------------------------------------------------------------
# BBPD zero and the trim code
# ------------------------------------------------------------------------------

def test_bbpd_zero_is_the_midpoint_of_the_change():
    skews = np.arange(-10, 11) * 1e-12
    levels = np.where(skews < 3.5e-12, 1.2, 0.0)
    assert ch.bbpd_zero(skews, levels, 0.6) == pytest.approx(3.5e-12, abs=1e-15)


def test_bbpd_zero_takes_one_bounce_by_count():
    skews = np.arange(-10, 11) * 1e-12
    levels = np.where(skews < -5.5e-12, 1.2, 0.0)
    levels[6] = 1.2
    # six early decisions from -10 ps at 1 ps steps, one of them after a late one
    assert ch.bbpd_zero(skews, levels, 0.6) == pytest.approx(-4.5e-12, abs=1e-15)


def test_bbpd_zero_refuses_a_reversed_or_noisy_ramp():
    skews = np.arange(-10, 11) * 1e-12
    with pytest.raises(MeasureError):
        ch.bbpd_zero(skews, np.where(skews < 0, 0.0, 1.2), 0.6)
    levels = np.where(skews < 0, 1.2, 0.0)
    levels[[12, 14]] = 1.2
    with pytest.raises(MeasureError):
        ch.bbpd_zero(skews, levels, 0.6)
    with pytest.raises(MeasureError):
        ch.bbpd_zero(skews, np.full(skews.size, 1.2), 0.6)
    with pytest.raises(MeasureError):
        ch.bbpd_zero(skews[::-1], np.where(skews < 0, 0.0, 1.2), 0.6)


def test_nearest_code_in_both_orders():
    zeros = {9: 12e-12, 10: 4e-12, 11: -3e-12}
    assert ch.nearest_code(zeros, -1e-12) == 11
    assert ch.nearest_code(zeros, 1e-12) == 10
    assert ch.nearest_code({11: -3e-12, 10: 4e-12}, 1e-12) == 10
    with pytest.raises(MeasureError):
        ch.nearest_code({}, 0)


# ------------------------------------------------------------------------------
# Pump code and spur
# ------------------------------------------------------------------------------

UNIT = 12.5e-6
TARGET_HZ = ch.trim_target_hz()
# Kvp for which Icp Rp Kvp = 2 pi F 32 at 16 units of 12.5 uA and 5 kohm
KVP_32 = 2 * math.pi * TARGET_HZ * 32 / (16 * UNIT * 5e3)


def linear_table(unit=UNIT, up_share=1.0, down_share=1.0):
    return {code: (up_share * unit * (code + 1), down_share * unit * (code + 1))
            for code in range(32)}


def test_pump_code_of_a_known_table():
    # a shift of 2 pi F 4 at code 1, counted over 2000 cycles of 100 MHz, 16 units
    shift = 2 * math.pi * TARGET_HZ * 4
    code, raw, counts = ch.pump_code(linear_table(), 5e3, KVP_32)
    assert counts == (math.floor((3.2e9 + shift) / 32 * 2e-5),
                      math.floor((3.2e9 - shift) / 32 * 2e-5))
    assert (code, raw) == (15, 15)
    # 28 of 32 the gain target: 14 units
    assert ch.pump_code(linear_table(), 5e3, KVP_32, 28)[:2] == (13, 13)


def test_pump_code_halves_with_twice_the_current():
    assert ch.pump_code(linear_table(2 * UNIT), 5e3, KVP_32)[:2] == (7, 7)
    assert ch.pump_code(linear_table(UNIT / 2), 5e3, KVP_32)[:2] == (31, 31)


def test_pump_code_clamps_below_zero_and_above_31():
    assert ch.pump_code(linear_table(), 5e3, KVP_32 * 40)[:2] == (0, -1)
    code, raw, _ = ch.pump_code(linear_table(), 5e3, KVP_32 / 4)
    assert code == 31 and 60 <= raw <= 64
    # a shift under one count still leaves the floors one count apart
    numerator = ch.trim_numerator()
    assert ch.pump_code(linear_table(), 5e3, KVP_32 / 1e4)[:2] == (
        31, (numerator * 2 + 16) // 32 - 1)


def test_pump_code_reads_only_the_trim_code():
    # the trim sees code 1 alone, so a table bent above it moves nothing
    bent = {code: (1.1 * up, 1.1 * down) if code > 1 else (up, down)
            for code, (up, down) in linear_table().items()}
    assert ch.pump_code(bent, 5e3, KVP_32)[:2] == (15, 15)
    assert ch.pump_code({1: (4 * UNIT, 4 * UNIT)}, 5e3, KVP_32)[:2] == (7, 7)


def test_pump_code_takes_up_and_down_in_either_order():
    first = ch.pump_code(linear_table(up_share=1.1, down_share=0.9), 5e3, KVP_32)
    second = ch.pump_code(linear_table(up_share=0.9, down_share=1.1), 5e3, KVP_32)
    assert first[:2] == second[:2] == (15, 15)
    assert first[2] != second[2]


def test_pump_code_matches_the_logic():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
    from arnica import trim
    for kvp in np.linspace(KVP_32 / 5, KVP_32 * 30, 40):
        code, _, (up, down) = ch.pump_code(linear_table(), 5e3, kvp)
        assert code == trim.pump_code(up - down)
    assert ch.trim_numerator() == trim.TARGET_NUMERATOR


def test_pump_code_refuses_missing_or_bad_input():
    table = linear_table()
    del table[1]
    with pytest.raises(MeasureError, match="code 1"):
        ch.pump_code(table, 5e3, KVP_32)
    with pytest.raises(MeasureError):
        ch.pump_code(linear_table(), 5e3, -KVP_32)
    with pytest.raises(MeasureError):
        ch.pump_code(linear_table(), 0.0, KVP_32)


def test_landed_gain_of_a_known_table():
    icp, share = ch.landed_gain(linear_table(), 15, 5e3, KVP_32, 32)
    assert icp == pytest.approx(200e-6)
    assert share == pytest.approx(1.0)
    assert ch.landed_gain(linear_table(), 7, 5e3, KVP_32, 32)[1] == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        ch.landed_gain({3: (4 * UNIT, 4 * UNIT)}, 15, 5e3, KVP_32, 32)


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
    assert ch.rp_figure(text) == pytest.approx(5e3)
    table = ch.table_figures(text, (3, 15))
    assert table[3] == pytest.approx((4 * UNIT, 1.02 * 4 * UNIT))
    assert table[15] == pytest.approx((16 * UNIT, 1.02 * 16 * UNIT))


def test_forced_figures_refuse_a_missing_or_garbled_line():
    text = forced_output()
    with pytest.raises(MeasureError, match="up_15"):
        ch.table_figures(text.replace("up_15 =", "up15 ="), (3, 15))
    with pytest.raises(MeasureError, match="not a number"):
        ch.rp_figure(text.replace(f"rp_low = {0.2 / 5e3:.6e}", "rp_low = oops"))
    with pytest.raises(MeasureError, match="not finite"):
        ch.table_figures(text.replace("down_3 = ", "down_3 = nan #"), (3, 15))
    with pytest.raises(MeasureError):
        ch.table_figures("", (3,))


def test_forced_figures_refuse_a_reversed_sign():
    # Rp read with the held vp's steps swapped
    with pytest.raises(MeasureError):
        ch.rp_figure(forced_output(rp=-5e3))
    # UP and DN swapped
    with pytest.raises(MeasureError):
        ch.table_figures(forced_output(unit=-UNIT), (3, 15))


def test_icp_table_refuses_a_swapped_bit():
    codes = range(32)
    idle = dict.fromkeys(codes, 0.0)
    # t0 and t1 swapped: codes 1 and 2 trade places
    order = list(codes)
    order[1], order[2] = 2, 1
    up = {code: UNIT * (order[code] + 1) for code in codes}
    down = {code: -value for code, value in up.items()}
    with pytest.raises(MeasureError):
        ch.icp_table(idle, up, down)
    up = {code: UNIT * (code + 1) for code in codes}
    down = {code: -value for code, value in up.items()}
    assert ch.icp_table(idle, up, down)[2] == pytest.approx((3 * UNIT, 3 * UNIT))
    with pytest.raises(MeasureError):
        ch.icp_table(idle, {0: UNIT}, down)


def test_icp_control_visits_every_code_and_state():
    control = ch.icp_control(1.25, 1.2, [3, 18], rp=True)
    for code in (3, 18):
        for state in ("idle", "up", "down"):
            assert f"print {state}_{code}" in control
    assert control.count("\nop\n") == 3 * 2 + 2
    assert "alter vvp dc = 1.050000" in control and "alter vvp dc = 1.450000" in control
    assert "rp_low" not in ch.icp_control(1.25, 1.2, [3])


def test_spur_of_a_known_ripple():
    # 20 uV at 1 GHz/V deviates 20 kHz, a sideband of 1e-4 of the carrier
    assert pump.spur_dbc(1e9, 20e-6) == pytest.approx(-80.0, abs=1e-9)
    assert pump.spur_dbc(1e9, 40e-6) == pytest.approx(-80.0 + 20 * math.log10(2), abs=1e-9)
    with pytest.raises(MeasureError):
        pump.spur_dbc(1e9, 0.0)


def test_read_wrdata_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("0 1\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        spice_run.read_wrdata(path, 1)
    with pytest.raises(MeasureError):
        spice_run.read_wrdata(tmp_path / "missing.dat", 1)


def test_value_reads_a_printed_measure():
    output = "ripple = 3.918e+07\nrest = 1.2494\n"
    assert spice_run.value(output, "ripple") == pytest.approx(3.918e7)
    assert spice_run.value(output, "rest") == pytest.approx(1.2494)


@pytest.mark.parametrize("output", ["ripple = -1\n", "rest = 1.25\n", "ripple = nan\n",
                                    "ripple = forty\n"])
def test_value_fails_on_a_failed_missing_or_garbled_measure(output):
    with pytest.raises(MeasureError):
        spice_run.value(output, "ripple")
