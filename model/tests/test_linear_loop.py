# ==============================================================================
# test_linear_loop.py  sampled loop: bandwidth and phase margin known answers
# ==============================================================================
import numpy as np
import pytest

from arnica.cycle_loop import LoopParameters, simulate
from arnica.linear_loop import (
    Loop, bandwidth, bbpd_gain, peaking_db, phase_margin, unity_gain)
from arnica.sampling import (
    SamplingError, kick_shares, kvp_response, step_response, tail_pole_constants)

PROMPT = ((1e-15,), (1.0,))             # Kvp settled at once
MEASURED = ((1e-9, 3e-9, 5e-9, 20e-9), (0.48, 0.82, 0.88, 1.0))
GAIN = 2 * np.pi * 3.48e6 * 32


def loop(gain=GAIN, ripple=np.inf, step=PROMPT, cell=5.9e6, pole=1.46e6, ki=0, kbb=0.0,
         divide=32):
    return Loop(100e6, divide, gain, ripple, *step, cell, pole, ki, kbb)


# ------------------------------------------------------------------------------
# Proportional path alone
# ------------------------------------------------------------------------------
def test_first_order_sampled_loop_known_answers():
    # e[n + 1] = (1 - g) e[n]: |H| = g / |z - 1 + g| and |L| = g / |z - 1|
    g = GAIN / 3.2e9
    cosine = (1 + (1 - g) ** 2 - 2 * g**2) / (2 * (1 - g))
    assert bandwidth(loop()) == pytest.approx(np.arccos(cosine) / (2 * np.pi) * 1e8, rel=1e-6)
    crossing = 2 * np.arcsin(g / 2)
    assert unity_gain(loop()) == pytest.approx(crossing / (2 * np.pi) * 1e8, rel=1e-6)
    # the sampling costs half a period at the crossing
    assert phase_margin(loop()) == pytest.approx(90 - np.degrees(crossing) / 2, abs=1e-4)


def test_double_gain_nearly_doubles_a_slow_loop():
    slow = loop(gain=GAIN / 20)
    assert bandwidth(loop(gain=GAIN / 10)) / bandwidth(slow) == pytest.approx(2, rel=0.01)


def test_bandwidth_does_not_depend_on_the_channel_at_the_target():
    at_28 = loop(gain=2 * np.pi * 3.48e6 * 28, ripple=39e6, step=MEASURED, divide=28)
    at_32 = loop(ripple=39e6, step=MEASURED)
    assert bandwidth(at_28) == pytest.approx(bandwidth(at_32), rel=1e-9)


# ------------------------------------------------------------------------------
# Kick shares: ripple pole and Kvp step response
# ------------------------------------------------------------------------------
def test_ripple_pole_spreads_the_kick_geometrically():
    kick = kick_shares(100e6, 39e6, *PROMPT)
    a = np.exp(-2 * np.pi * 39e6 / 100e6)
    assert [kick.share(j) for j in range(5)] == pytest.approx(
        [(1 - a) * a**j for j in range(5)], rel=1e-6)


def test_slow_step_response_delays_the_kick():
    # vp an impulse, Kvp rising linearly over two periods: half in each
    kick = kick_shares(100e6, np.inf, (20e-9,), (1.0,))
    assert [kick.share(j) for j in range(4)] == pytest.approx([0.5, 0.5, 0, 0], abs=1e-12)


def test_wrong_way_start_takes_from_the_first_period():
    wrong = kick_shares(100e6, 39e6, (0.5e-9, 1e-9, 12e-9), (-0.4, 0.0, 1.0))
    plain = kick_shares(100e6, 39e6, (1e-9, 12e-9), (0.0, 1.0))
    assert wrong.share(0) < plain.share(0)
    assert sum(wrong.share(j) for j in range(40)) == pytest.approx(1, abs=1e-12)


@pytest.mark.parametrize("ripple", [39e6, 5e6])
def test_kick_shares_add_to_one(ripple):
    kick = kick_shares(100e6, ripple, *MEASURED)
    total = sum(kick.head) + kick.tail / (1 - kick.ratio)
    assert total == pytest.approx(1, abs=1e-12)
    assert all(kick.share(j) > 0 for j in range(30))


@pytest.mark.parametrize("step", [((), ()), ((1e-9, 2e-9), (0.5,)),
                                  ((2e-9, 1e-9), (0.5, 1.0)), ((1e-9,), (0.9,)),
                                  ((1e-9,), (np.nan,))])
def test_garbled_step_response_fails(step):
    with pytest.raises(SamplingError):
        step_response(*step)


def test_kvp_response_is_one_at_dc_and_lags_above():
    response = kvp_response(np.array([1.0, 10e6]), *MEASURED)
    assert response[0] == pytest.approx(1.0)
    assert np.angle(response[1]) < 0 and abs(response[1]) < 1


def test_tail_pole_per_period():
    decay, mean = tail_pole_constants(100e6, 1.46e6)
    ratio = 2 * np.pi * 1.46e6 / 100e6
    assert decay == pytest.approx(np.exp(-ratio))
    # the mean over a period after a step at its edge is below its end value
    assert 1 - mean == pytest.approx(1 - (1 - decay) / ratio) and 1 - mean < 1 - decay


def test_slow_kvp_costs_margin():
    prompt = loop(ripple=39e6)
    slow = loop(ripple=39e6, step=MEASURED)
    assert phase_margin(slow) < phase_margin(prompt) - 1


# ------------------------------------------------------------------------------
# Integral path
# ------------------------------------------------------------------------------
def test_integral_path_takes_phase_and_lifts_the_low_end():
    proportional = loop(ripple=39e6, step=MEASURED)
    both = loop(ripple=39e6, step=MEASURED, ki=5, kbb=bbpd_gain(5.2e-12))
    assert phase_margin(both) < phase_margin(proportional)
    assert abs(both.open_loop(1e4)) > 10 * abs(proportional.open_loop(1e4))
    assert abs(both.closed_loop(1e3)) == pytest.approx(1.0, abs=1e-3)
    assert peaking_db(both) > 0


def test_integral_zero_at_its_gain_ratio():
    # far below the poles the paths are equal where Ki/2^11 df_cell Kbb / w = Icp Rp Kvp
    both = loop(cell=10e6, pole=1e12, ki=4, kbb=bbpd_gain(5e-12))
    zero = 4 / 2**11 * 10e6 * bbpd_gain(5e-12) / GAIN / (2 * np.pi)
    assert abs(both.integral(zero)) == pytest.approx(abs(both.proportional(zero)), rel=0.02)


def test_bbpd_gain_of_a_sign_detector():
    assert bbpd_gain(1e-12) == pytest.approx(7.979e11, rel=1e-3)
    with pytest.raises(ValueError):
        bbpd_gain(0.0)


def test_error_and_closed_loop_add_to_one():
    both = loop(ripple=39e6, step=MEASURED, ki=3, kbb=1e11)
    f = np.logspace(4, 7.5, 20)
    assert np.allclose(both.error(f) + both.closed_loop(f), 1.0)


# ------------------------------------------------------------------------------
# The cycle loop's own transfer
# ------------------------------------------------------------------------------
SETTLE = 6000
WINDOW = 2000


def cycle_transfer(parameters, ki, kbb, f):
    """Divider phase over reference phase from a small sinusoidal modulation."""
    n = np.arange(SETTLE + WINDOW)
    theta = 1e-12 * np.sin(2 * np.pi * f * n / parameters.reference_hz)
    run = simulate(parameters, n.size, ki, quantised=False, reference_phase_s=theta,
                   bbpd_gain=kbb)
    divider = run.timing_error + theta
    basis = np.exp(-2j * np.pi * f * n[SETTLE:] / parameters.reference_hz)
    return (divider[SETTLE:] @ basis) / (theta[SETTLE:] @ basis)


@pytest.mark.parametrize("ki", [0, 5])
def test_cycle_loop_transfer_agrees_with_the_sampled_loop(ki):
    parameters = LoopParameters(100e6, 32, GAIN, 5.9e6, 1.46e6, 39e6, *MEASURED, 0.0)
    kbb = bbpd_gain(5.2e-12)
    linear = Loop.of(parameters, ki, kbb)
    for f in (0.5e6, 2e6, 4e6, 8e6):
        measured = cycle_transfer(parameters, ki, kbb, f)
        expected = linear.closed_loop(f)
        assert abs(measured) == pytest.approx(abs(expected), rel=0.03)
        assert np.angle(measured / expected) == pytest.approx(0, abs=0.02)
