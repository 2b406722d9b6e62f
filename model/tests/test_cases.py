# ==============================================================================
# test_cases.py      lock, tracking gain, temperature and cold start
# ==============================================================================
from dataclasses import replace
from pathlib import Path

import pytest

from arnica import cases, linear_loop, trim
from arnica.blocks import cell_step, channel_band, load

EXAMPLE = load(Path(__file__).resolve().parents[2] / "tests" / "cases" /
               "model_characterisation_example.json")
KI = 3


@pytest.fixture(scope="module")
def ki_choice():
    return cases.choose_ki(EXAMPLE)


def test_tracking_gain_from_the_measured_cell_step(ki_choice):
    # 10 MHz a cell: Ki = 3 holds 14 ppm, Ki = 4 passes a third of 50 ppm
    ki, limits = ki_choice
    assert ki == KI
    assert limits[KI] < 50 / 3 < limits[KI + 1]


def test_limit_cycle_grows_with_the_cell_step():
    coarse = replace(EXAMPLE, channel_cell_step_hz=tuple(
        2 * value for value in EXAMPLE.channel_cell_step_hz))
    fine = cases.tracking_limit_ppm(cases.loop_parameters(EXAMPLE, 32), 2)
    double = cases.tracking_limit_ppm(cases.loop_parameters(coarse, 32), 2)
    assert double == pytest.approx(2 * fine, rel=0.25)


def test_nearest_band_to_each_channel():
    assert cases.nearest_band(EXAMPLE, 3.2e9) == 20
    assert cases.nearest_band(EXAMPLE, 2.8e9) == 13


def test_bbpd_offset_after_calibration():
    # offsets run -40 ps + 6 ps a code, so code 7 leaves +2 ps
    assert cases.bbpd_offset(EXAMPLE) == pytest.approx(2e-12)


@pytest.mark.parametrize("divide", [28, 32])
def test_lock_from_the_preset_band(divide):
    lock = cases.lock_from_preset(EXAMPLE, divide, KI)
    assert lock.settle_s < 1e-6
    # the integral path carries the band's offset at Ki LSB a cycle
    assert lock.band == channel_band(EXAMPLE, divide)
    cells = abs(lock.ring_offset_hz) / cell_step(EXAMPLE, divide)
    ramp_s = cells * 2**11 / KI / EXAMPLE.reference_hz
    assert 0.5 * ramp_s < lock.phase_lock_s < 2 * ramp_s + 2e-6
    assert lock.lock_s >= lock.settle_s


@pytest.mark.parametrize("divide", [28, 32])
def test_phase_lock_from_the_worst_landing(divide):
    landing = cases.landing_lock(EXAMPLE, divide, KI)
    band = channel_band(EXAMPLE, divide)
    assert abs(landing.offset_hz) == pytest.approx(cases.half_band_step(EXAMPLE, band))
    # the counts put the closure within a fraction of a cell
    assert abs(landing.code_error) < 0.5
    assert landing.phase_lock_s <= cases.PHASE_LOCK_US * 1e-6


def test_landing_without_the_prediction_is_slow():
    """The same landing closed at the preset code takes the integral path's
    ramp over half a band, far past the limit."""
    band = channel_band(EXAMPLE, 32)
    offset = cases.half_band_step(EXAMPLE, band)
    run = cases.cycle_loop.simulate(cases.loop_parameters(EXAMPLE, 32), 20000, KI,
                                    ring_offset_hz=offset)
    period = 1 / EXAMPLE.reference_hz
    assert cases.cycle_loop.phase_lock_time(run, period) > 3 * cases.PHASE_LOCK_US * 1e-6


def test_worse_landing_either_order():
    fast = cases.Landing(32, 20, 1e6, 0, 0.1, 1e-6, 0.3e-6)
    slow = cases.Landing(32, 20, -1e6, 0, 0.2, 2e-6, 0.3e-6)
    assert cases.worse_landing([fast, slow]) is slow
    assert cases.worse_landing([slow, fast]) is slow


def test_half_band_step_takes_the_wider_side():
    band = channel_band(EXAMPLE, 32)
    steps = [abs(cases.band_frequency(EXAMPLE, other, 15)
                 - cases.band_frequency(EXAMPLE, band, 15)) for other in (band - 1, band + 1)]
    assert cases.half_band_step(EXAMPLE, band) == pytest.approx(max(steps) / 2)
    assert cases.half_band_step(EXAMPLE, 0) == pytest.approx(
        (cases.band_frequency(EXAMPLE, 1, 15) - cases.band_frequency(EXAMPLE, 0, 15)) / 2)


def test_prediction_from_the_characterisation():
    """A ring 3 cells slow at the preset code closes 3 cells up."""
    band = channel_band(EXAMPLE, 32)
    step = cell_step(EXAMPLE, 32)
    prediction = cases.closure_prediction(EXAMPLE, 32, band, 32e8 - 3 * step)
    assert prediction.word / 2**11 == pytest.approx(18, abs=0.3)
    fast = cases.closure_prediction(EXAMPLE, 32, band, 32e8 + 3 * step)
    assert fast.word / 2**11 == pytest.approx(12, abs=0.3)
    up = cases.band_frequency(EXAMPLE, band + 1, 15) - cases.band_frequency(EXAMPLE, band, 15)
    assert prediction.band_step / 2**11 == pytest.approx(up / step, rel=0.05)


@pytest.mark.parametrize("kelvin", [60.0, -60.0])
def test_lock_held_through_a_60_k_ramp(kelvin):
    ramp = cases.temperature_ramp(EXAMPLE, 32, KI, kelvin)
    assert ramp.held
    # the ring slows when hot, so heating raises the code
    if kelvin > 0:
        assert ramp.code_span[1] > 15 and ramp.code_span[0] >= 14
    else:
        assert ramp.code_span[0] < 15 and ramp.code_span[1] <= 16


def test_steep_ramp_moves_bands_and_locks_again():
    # 1200 ppm/K over 60 K is 230 MHz, a few band steps of the example
    steep = replace(EXAMPLE, drift_ppm_per_k=-1200.0)
    ramp = cases.temperature_ramp(steep, 32, KI, 60.0, seconds=1e-3)
    assert ramp.moves >= 2
    assert ramp.held and ramp.relock_s <= cases.PHASE_LOCK_US * 1e-6


def test_ramp_past_the_code_range_is_not_held():
    steep = replace(EXAMPLE, drift_ppm_per_k=-1500.0)
    ramp = cases.temperature_ramp(steep, 32, KI, 60.0, seconds=2e-4)
    assert ramp.saturated and not ramp.held


def test_crossing_at_the_same_temperature_is_the_plain_trim():
    code, bandwidth = cases.trim_crossing(EXAMPLE, EXAMPLE, 32)
    assert code == trim.run_trim(EXAMPLE, 32).code
    loop = linear_loop.Loop(100e6, 32, 237.5e-6 * 4920 * 0.6e9, 38.7e6, EXAMPLE.kvp_step_s,
                            EXAMPLE.kvp_step_share, 10e6, 1.5e6)
    assert bandwidth == pytest.approx(linear_loop.bandwidth(loop), rel=1e-9)


def test_trim_at_one_extreme_judged_at_the_other():
    # Kvp 5% lower at one end, 5% higher at the other
    cold = replace(EXAMPLE, channel_kvp_hz_per_v=tuple(
        0.95 * value for value in EXAMPLE.channel_kvp_hz_per_v))
    hot = replace(EXAMPLE, channel_kvp_hz_per_v=tuple(
        1.05 * value for value in EXAMPLE.channel_kvp_hz_per_v))
    code_cold, judged_hot = cases.trim_crossing(cold, hot, 32)
    code_hot, judged_cold = cases.trim_crossing(hot, cold, 32)
    assert code_cold > code_hot
    assert judged_hot > judged_cold
    assert 3e6 <= judged_cold < judged_hot <= 5e6


def test_reference_reaches_0_1_percent_at_its_settling_time():
    t = EXAMPLE.bias_settle_s
    assert cases.reference_share(EXAMPLE, t, t + 1e-12) == pytest.approx(0.999, abs=1e-6)
    assert cases.reference_share(EXAMPLE, 0.0, 1e-3) < 1


@pytest.mark.parametrize("divide", [28, 32])
def test_cold_start_with_the_bias_wait(divide):
    start = cases.cold_start(EXAMPLE, divide, KI)
    assert start.ready
    # seven band windows, the probe's and two trim windows of 20 us after the wait
    assert start.closure_s == pytest.approx(EXAMPLE.bias_settle_s + 10 * 20e-6)
    assert start.lock_s < start.closure_s + 20e-6


def test_cold_start_without_the_wait_lands_on_a_wrong_band():
    start = cases.cold_start(EXAMPLE, 32, KI, wait_s=0.0)
    assert start.band > start.settled_band and not start.ready


def test_reset_ki_is_the_logics():
    text = (Path(__file__).resolve().parents[2] / "rtl" / "regs.sv").read_text()
    assert f"ki                <= 8'd{cases.KI_RESET};" in text
