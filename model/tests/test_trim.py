# ==============================================================================
# test_trim.py       proportional-gain trim on quantised counts
# ==============================================================================
from dataclasses import replace
from math import pi
from pathlib import Path

import pytest

from arnica import trim
from arnica.blocks import load
from arnica.trim import TrimError, divider_count, pump_code, run_trim

EXAMPLE = load(Path(__file__).resolve().parents[2] / "tests" / "cases" /
               "model_characterisation_example.json")


def test_target_numerator():
    assert trim.TARGET_NUMERATOR == round(32 * 2 * pi * 3.3e6 * 2 * 2000 / 100e6)


@pytest.mark.parametrize("difference, code", [
    (185, 17),      # (106160 + 2960) // 5920 = 18
    (211, 15),      # (106160 + 3376) // 6752 = 16
    (3317, 0),      # code + 1 = 1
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
    # Kvp Icp(3) Rp = 0.6 GHz/V * 50 uA * 4.92 kOhm = 147.6 MHz
    result = run_trim(EXAMPLE, 32)
    assert (result.count_up, result.count_down) == (2092, 1907)
    assert result.code == 17 and result.icp_a == pytest.approx(225e-6)


@pytest.mark.parametrize("divide", [28, 32])
def test_trim_meets_the_gain_target_within_half_a_step(divide):
    result = run_trim(EXAMPLE, divide)
    gain = result.icp_a * EXAMPLE.rp_ohm * EXAMPLE.kvp_hz_per_v
    target = 2 * pi * 3.3e6 * divide
    half_step = 0.5 / (result.code + 1)
    assert abs(gain / target - 1) < half_step + 0.01


def test_double_oscillator_gain_halves_the_current():
    once = run_trim(EXAMPLE, 32)
    twice = run_trim(replace(EXAMPLE, kvp_hz_per_v=2 * EXAMPLE.kvp_hz_per_v), 32)
    assert (twice.code + 1) == pytest.approx((once.code + 1) / 2, abs=0.5)


def test_trim_uses_the_measured_current_at_code_3():
    weak = replace(EXAMPLE, icp_a=tuple(0.8 * value for value in EXAMPLE.icp_a))
    assert run_trim(weak, 32).code > run_trim(EXAMPLE, 32).code
