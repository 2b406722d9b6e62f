# ==============================================================================
# test_linear_loop.py  bandwidth and phase margin known answers
# ==============================================================================
import numpy as np
import pytest

from arnica.linear_loop import (
    Loop, bandwidth, bbpd_gain, peaking_db, phase_margin, unity_gain)

GAIN = 2 * np.pi * 3.3e6 * 32          # Icp Rp Kvp at the trim target
CROSSOVER = GAIN / (2 * np.pi * 32)    # 3.3 MHz


def bare():
    return Loop(100e6, 32, GAIN, sampling=False)


def test_first_order_loop_bandwidth_is_its_crossover():
    assert bandwidth(bare()) == pytest.approx(CROSSOVER, rel=1e-3)
    assert unity_gain(bare()) == pytest.approx(CROSSOVER, rel=1e-3)
    assert phase_margin(bare()) == pytest.approx(90.0, abs=0.01)


def test_sampling_delay_costs_half_a_period():
    loop = Loop(100e6, 32, GAIN)
    assert phase_margin(loop) == pytest.approx(90 - 180 * CROSSOVER / 100e6, abs=0.05)


def test_ripple_pole_costs_its_phase():
    loop = Loop(100e6, 32, GAIN, ripple_pole_hz=38.7e6, sampling=False)
    fu = unity_gain(loop)
    assert phase_margin(loop) == pytest.approx(
        90 - np.degrees(np.arctan(fu / 38.7e6)), abs=0.01)


def test_trim_target_gives_4_mhz():
    # the closed loop's -3 dB point lies about 1.23 times above the crossover
    loop = Loop(100e6, 32, GAIN, ripple_pole_hz=38.7e6)
    assert bandwidth(loop) / CROSSOVER == pytest.approx(1.23, abs=0.05)


def test_bandwidth_does_not_depend_on_the_channel_at_the_target():
    at_28 = Loop(100e6, 28, 2 * np.pi * 3.3e6 * 28, ripple_pole_hz=38.7e6)
    at_32 = Loop(100e6, 32, GAIN, ripple_pole_hz=38.7e6)
    assert bandwidth(at_28) == pytest.approx(bandwidth(at_32), rel=1e-6)


def test_double_gain_doubles_first_order_bandwidth():
    loop = Loop(100e6, 32, 2 * GAIN, sampling=False)
    assert bandwidth(loop) == pytest.approx(2 * CROSSOVER, rel=1e-3)


def test_integral_path_takes_phase_and_lifts_the_low_end():
    proportional = Loop(100e6, 32, GAIN, 38.7e6, 10e6, 1.5e6)
    both = Loop(100e6, 32, GAIN, 38.7e6, 10e6, 1.5e6, ki=3,
                bbpd_gain=bbpd_gain(7e-12))
    assert phase_margin(both) < phase_margin(proportional)
    assert abs(both.open_loop(1e4)) > 10 * abs(proportional.open_loop(1e4))
    assert abs(both.closed_loop(1e3)) == pytest.approx(1.0, abs=1e-3)
    assert peaking_db(both) > 0


def test_integral_zero_at_its_gain_ratio():
    # the two paths are equal where Ki/2^11 df_cell Kbb / w = Icp Rp Kvp
    loop = Loop(100e6, 32, GAIN, cell_step_hz=10e6, ki=4,
                bbpd_gain=bbpd_gain(5e-12), sampling=False)
    zero = 4 / 2**11 * 10e6 * bbpd_gain(5e-12) / GAIN / (2 * np.pi)
    assert abs(loop.integral(zero)) == pytest.approx(abs(loop.proportional(zero)), rel=1e-9)


def test_bbpd_gain_of_a_sign_detector():
    assert bbpd_gain(1e-12) == pytest.approx(7.979e11, rel=1e-3)
    with pytest.raises(ValueError):
        bbpd_gain(0.0)


def test_error_and_closed_loop_add_to_one():
    loop = Loop(100e6, 32, GAIN, 38.7e6, 10e6, 1.5e6, ki=3, bbpd_gain=1e11)
    f = np.logspace(4, 7.5, 20)
    assert np.allclose(loop.error(f) + loop.closed_loop(f), 1.0)
