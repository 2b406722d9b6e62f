# ==============================================================================
# test_cycle_loop.py  tracking gain from the cycle-based loop
# ==============================================================================
from dataclasses import replace

import numpy as np
import pytest

from arnica import efm

from arnica.cycle_loop import (
    LoopParameters, LoopRun, limit_cycle_ppm, lock_time, moving_average,
    phase_lock_time, simulate)

PROMPT = ((1e-15,), (1.0,))             # Kvp settled at once
PARAMETERS = LoopParameters(
    reference_hz=100e6, divide=32, proportional_hz=2 * np.pi * 3.3e6 * 32,
    cell_step_hz=6e6, rc_pole_hz=1.5e6, ripple_pole_hz=np.inf,
    kvp_step_s=PROMPT[0], kvp_step_share=PROMPT[1], bbpd_offset_s=0.0)
PERIOD = 1 / PARAMETERS.reference_hz
TRACKING_KI = 2


@pytest.fixture(scope="module")
def runs():
    return {
        ki: simulate(PARAMETERS, 20000, ki, initial_error_s=100e-12,
                     ring_offset_hz=20e6)
        for ki in (TRACKING_KI, 4, 16)
    }


def test_tracking_gain_holds_a_third_of_the_lock_window(runs):
    assert limit_cycle_ppm(runs[TRACKING_KI], settle=15000) < 50 / 3


def test_next_gain_up_exceeds_a_third_of_the_lock_window(runs):
    assert limit_cycle_ppm(runs[4], settle=15000) > 50 / 3


def test_gain_of_16_nears_the_50_ppm_window(runs):
    # 48 ppm here; the model leaves out the sampling delay and ripple pole,
    # which only lengthen the cycle.
    assert limit_cycle_ppm(runs[16], settle=15000) > 2.5 * limit_cycle_ppm(
        runs[TRACKING_KI], settle=15000)


def test_tracking_gain_locks_within_5_us(runs):
    assert lock_time(runs[TRACKING_KI], PERIOD, window=20) < 5e-6


def test_early_steps_the_word_down():
    run = simulate(PARAMETERS, 200, ki=2, ring_offset_hz=20e6)
    assert run.word[-1] < run.word[0]
    run = simulate(PARAMETERS, 200, ki=2, ring_offset_hz=-20e6)
    assert run.word[-1] > run.word[0]


def test_integral_path_removes_the_static_error():
    run = simulate(PARAMETERS, 20000, ki=TRACKING_KI, ring_offset_hz=20e6)
    offset_cells = 20e6 / PARAMETERS.cell_step_hz
    moved = (run.word[-2000:].mean() - run.word[0]) / 2**11
    assert moved == pytest.approx(-offset_cells, rel=0.02)
    assert abs(run.timing_error[-2000:].mean()) < 2e-12


def test_loop_modulator_matches_bit_true_run(runs):
    run = runs[TRACKING_KI]
    offset = efm.run(run.word & 0x7FF, PARAMETERS.split, PARAMETERS.dither_mode)
    assert np.array_equal(run.code, (run.word >> 11) + offset)


# ------------------------------------------------------------------------------
# Measurement known answers
# ------------------------------------------------------------------------------
def synthetic(frequency_error):
    values = np.asarray(frequency_error, dtype=float)
    empty = np.zeros(values.size)
    return LoopRun(empty, values, empty.astype(int), empty.astype(int))


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_time_of_a_step(sign):
    error = np.where(np.arange(1000) < 500, sign * 100e-6, 0.0)
    # the 10-cycle mean stays above 50 ppm while 6 of its samples are 100 ppm
    assert lock_time(synthetic(error), PERIOD) == pytest.approx(504 * PERIOD)
    assert lock_time(synthetic(error), PERIOD, window=20) == pytest.approx(
        509 * PERIOD)


def test_lock_time_never_reached():
    assert lock_time(synthetic(np.full(100, 60e-6)), PERIOD) == np.inf


def test_limit_cycle_picks_the_larger_excursion_either_order():
    up = np.concatenate([np.full(40, 30e-6), np.full(40, -10e-6)])
    down = np.concatenate([np.full(40, -30e-6), np.full(40, 10e-6)])
    assert limit_cycle_ppm(synthetic(up), 0) == pytest.approx(30.0)
    assert limit_cycle_ppm(synthetic(down), 0) == pytest.approx(30.0)


@pytest.mark.parametrize("bad", [[], [1e-6] * 5, [np.nan] * 40])
def test_short_or_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        moving_average(bad, 20)


def phase_run(timing, early):
    timing = np.asarray(timing, dtype=float)
    empty = np.zeros(timing.size)
    return LoopRun(timing, empty, empty.astype(int), empty.astype(int),
                   np.asarray(early, dtype=bool))


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_lock_after_the_error_settles(sign):
    # 110 ps for 300 cycles, then none, with alternating decisions
    timing = np.where(np.arange(600) < 300, sign * 110e-12, 0.0)
    early = np.arange(600) % 2 == 0
    # the 20-cycle mean is within 25 ps once at most 4 samples are 100 ps
    assert phase_lock_time(phase_run(timing, early), PERIOD) == pytest.approx(
        (296 + 20) * PERIOD)


def test_phase_lock_needs_both_decisions():
    timing = np.zeros(200)
    early = np.arange(200) >= 150
    # only windows reaching past cycle 150 hold an early decision
    assert phase_lock_time(phase_run(timing, early), PERIOD) == pytest.approx(
        151 * PERIOD)
    assert phase_lock_time(phase_run(timing, np.zeros(200)), PERIOD) == np.inf


def test_phase_lock_of_a_run_without_decisions_fails():
    with pytest.raises(ValueError):
        phase_lock_time(synthetic(np.zeros(40)), PERIOD)


# ------------------------------------------------------------------------------
# Proportional path and ripple pole
# ------------------------------------------------------------------------------
def test_proportional_step_is_its_gain_times_the_error():
    # one period moves the error by Icp Rp Kvp / f0 of itself
    run = simulate(PARAMETERS, 2, ki=0, initial_error_s=100e-12, quantised=False)
    gain = PARAMETERS.proportional_hz / PARAMETERS.carrier_hz
    assert run.timing_error[1] == pytest.approx(100e-12 * (1 - gain), rel=1e-9)


def test_ripple_pole_delays_but_keeps_the_charge():
    slow = replace(PARAMETERS, ripple_pole_hz=38.7e6, proportional_hz=1.0)
    run = simulate(slow, 40, ki=0, initial_error_s=100e-12, quantised=False)
    share = 1 - np.exp(-2 * np.pi * 38.7e6 / 100e6)
    moved = run.timing_error[0] - run.timing_error[1]
    assert moved == pytest.approx(100e-12 / slow.carrier_hz * share, rel=1e-6)
    # a tiny gain leaves the error almost unchanged, so the whole charge
    # arrives over the following periods
    total = run.timing_error[0] - run.timing_error[-1]
    assert total == pytest.approx(100e-12 / slow.carrier_hz, rel=1e-6)


def test_ring_offset_per_cycle_drifts_the_error():
    offset = np.full(10, 3.2e3)  # 1 ppm fast
    run = simulate(PARAMETERS, 10, ki=0, ring_offset_hz=offset, quantised=False,
                   initial_error_s=0.0)
    assert run.frequency_error[0] == pytest.approx(1e-6, rel=1e-9)


def test_bbpd_offset_moves_the_settled_error():
    shifted = replace(PARAMETERS, bbpd_offset_s=10e-12)
    run = simulate(shifted, 20000, ki=TRACKING_KI, ring_offset_hz=20e6)
    assert run.timing_error[-2000:].mean() == pytest.approx(10e-12, abs=2e-12)


def test_proportional_error_decays_by_its_gain_a_period():
    run = simulate(PARAMETERS, 30, ki=0, initial_error_s=100e-12, quantised=False)
    decay = np.log(run.timing_error[20] / run.timing_error[0]) / 20
    gain = PARAMETERS.proportional_hz / PARAMETERS.carrier_hz
    assert 1 - np.exp(decay) == pytest.approx(gain, rel=1e-9)


def test_slow_kvp_delivers_part_of_the_kick_a_period_later():
    # Kvp rising linearly over two periods, vp an impulse: half in each, so
    # from the second period on two kicks of a near-constant error add
    slow = replace(PARAMETERS, proportional_hz=1.0, kvp_step_s=(20e-9,),
                   kvp_step_share=(1.0,))
    run = simulate(slow, 4, ki=0, initial_error_s=100e-12, quantised=False)
    moved = -np.diff(run.timing_error)
    kick = 100e-12 / slow.carrier_hz
    assert moved == pytest.approx([kick / 2, kick, kick], rel=1e-6)


def test_parameters_have_no_measured_defaults():
    with pytest.raises(TypeError):
        LoopParameters()
    with pytest.raises(TypeError):
        LoopParameters(100e6, 32, 1e9, 6e6, 1.5e6, 39e6, (1e-9,), (1.0,))


@pytest.mark.parametrize("step", [((), ()), ([1e-9], [1.0]), ((1e-9,), (0.8,))])
def test_empty_or_garbled_step_response_is_refused(step):
    with pytest.raises(ValueError):
        replace(PARAMETERS, kvp_step_s=step[0], kvp_step_share=step[1])


def test_linearised_bbpd_needs_the_word_itself():
    with pytest.raises(ValueError):
        simulate(PARAMETERS, 10, 2, bbpd_gain=1e11)
