# ==============================================================================
# test_trim.py       proportional-gain trim on quantised counts
# ==============================================================================
from dataclasses import replace
from math import pi
from pathlib import Path

import pytest

from arnica import trim
from arnica.blocks import kvp, load
from arnica.trim import TrimError, divider_count, pump_code, run_trim

EXAMPLE = load(Path(__file__).resolve().parents[2] / "tests" / "cases" /
               "model_characterisation_example.json")


def test_target_numerator():
    assert trim.TARGET_NUMERATOR == round(32 * 2 * pi * trim.TARGET_HZ * 2 * 2000 / 100e6)
    # the logic holds the numerator times K_TRIM + 1 in 18 bits
    assert trim.TARGET_NUMERATOR * (trim.K_TRIM + 1) < 2**18


def test_logic_holds_the_same_numerator():
    text = (Path(__file__).resolve().parents[2] / "rtl" / "trim.sv").read_text()
    assert f"18'({trim.TARGET_NUMERATOR} * (K_TRIM + 1))" in text


@pytest.mark.parametrize("difference, code", [
    (185, 8),       # (55976 + 2960) // 5920 = 9
    (217, 7),       # (55976 + 3472) // 6944 = 8
    (3499, 0),      # code + 1 = 0, held at code 0
    (20, 31),       # clamped at the top
])
def test_shared_integer_formula(difference, code):
    assert pump_code(difference) == code


@pytest.mark.parametrize("difference", [0, -5])
def test_count_difference_not_positive_fails(difference):
    with pytest.raises(TrimError):
        pump_code(difference)


def test_divider_count_floors_divided_cycles():
    # 3.2 GHz / 32 over 2000 reference cycles of 10 ns is exactly 2000
    assert divider_count(3.2e9, 32, 100e6) == 2000
    assert divider_count(3.2e9 - 1.0, 32, 100e6) == 1999


def test_counts_of_the_example_at_32():
    # Kvp Icp(1) Rp = 0.6 GHz/V * 25 uA * 4.92 kOhm = 73.8 MHz, (55976 + 1488) // 2976 = 19
    result = run_trim(EXAMPLE, 32)
    assert (result.count_up, result.count_down) == (2046, 1953)
    assert result.code == 18 and result.icp_a == pytest.approx(237.5e-6)


def test_each_channel_trims_with_its_own_kvp():
    # Kvp 0.62 GHz/V at N = 28: 0.62 * 25 uA * 4.92 kOhm = 76.3 MHz, 109 counts
    result = run_trim(EXAMPLE, 28)
    assert result.count_up - result.count_down == 109 and result.code == 15


@pytest.mark.parametrize("divide", [28, 32])
def test_trim_meets_the_gain_target_within_half_a_step(divide):
    result = run_trim(EXAMPLE, divide)
    gain = result.icp_a * EXAMPLE.rp_ohm * kvp(EXAMPLE, divide)
    target = 2 * pi * trim.TARGET_HZ * divide
    half_step = 0.5 / (result.code + 1)
    assert abs(gain / target - 1) < half_step + 0.01


def test_double_oscillator_gain_halves_the_current():
    once = run_trim(EXAMPLE, 32)
    doubled = tuple(2 * value for value in EXAMPLE.channel_kvp_hz_per_v)
    twice = run_trim(replace(EXAMPLE, channel_kvp_hz_per_v=doubled), 32)
    assert (twice.code + 1) == pytest.approx((once.code + 1) / 2, abs=0.5)


def test_trim_uses_the_measured_current_at_its_code():
    weak = replace(EXAMPLE, icp_a=tuple(0.8 * value for value in EXAMPLE.icp_a))
    assert run_trim(weak, 32).code > run_trim(EXAMPLE, 32).code
