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


@pytest.mark.parametrize("kelvin", [60.0, -60.0])
def test_lock_held_through_a_60_k_ramp(kelvin):
    ramp = cases.temperature_ramp(EXAMPLE, 32, KI, kelvin)
    assert ramp.held
    # the ring slows when hot, so heating raises the code
    if kelvin > 0:
        assert ramp.code_span[1] > 15 and ramp.code_span[0] >= 14
    else:
        assert ramp.code_span[0] < 15 and ramp.code_span[1] <= 16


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
    # seven band windows and two trim windows of 20 us after the wait
    assert start.closure_s == pytest.approx(EXAMPLE.bias_settle_s + 9 * 20e-6)
    assert start.lock_s < start.closure_s + 20e-6


def test_cold_start_without_the_wait_lands_on_a_wrong_band():
    start = cases.cold_start(EXAMPLE, 32, KI, wait_s=0.0)
    assert start.band > start.settled_band and not start.ready


def test_reset_ki_is_the_logics():
    text = (Path(__file__).resolve().parents[2] / "rtl" / "regs.sv").read_text()
    assert f"ki                <= 8'd{cases.KI_RESET};" in text
