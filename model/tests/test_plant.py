# ==============================================================================
# test_plant.py      plant of the logic bench and the shared trim formula
# ==============================================================================
import json
import math
from pathlib import Path

import numpy as np
import pytest

from arnica import efm, integral_path, plant
from arnica.efm import Split

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def typical():
    return plant.load(CASES / "logic_plant_tt.json")


# ------------------------------------------------------------------------------
# Trim formula
# ------------------------------------------------------------------------------

def test_trim_formula_known_answers():
    # (27988 * 2 + 16 * 125) / (32 * 125) = 14.49, so code 13
    assert plant.trim_code(2125, 2000) == 13
    # (55976 + 16 * 4000) / 128000 = 0.94, so code + 1 = 0, held at code 0
    assert plant.trim_code(6000, 2000) == 0
    # a small difference asks for more than the largest code
    assert plant.trim_code(2010, 2000) == 31


@pytest.mark.parametrize("up, down", [(2000, 2000), (1990, 2000), (0, 0)])
def test_trim_without_a_positive_difference_fails(up, down):
    assert plant.trim_code(up, down) is None


def test_trim_formula_agrees_with_the_model_trim():
    from arnica import trim
    for difference in range(1, 5000):
        assert plant.trim_code(2000 + difference, 2000) == trim.pump_code(difference)


def test_trim_targets_the_bandwidth_at_both_channels(typical):
    """The code from exact counts meets Icp Rp Kvp = 2 pi TARGET_HZ N."""
    for divide in (28, 32):
        ring = plant.Plant(typical, divide)
        g = ring.gain_hz(plant.K_TRIM)
        window = plant.WINDOW / (divide * typical.reference_hz)
        difference = round(2 * g * window)
        code = plant.trim_code(2000 + difference, 2000)
        linear = (code + 1) / (plant.K_TRIM + 1) * g
        assert linear / plant.proportional_target_hz(divide) == pytest.approx(1, abs=0.03)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_every_corner_loads_with_sources(corner):
    figures = plant.load(CASES / f"logic_plant_{corner}.json")
    assert figures.corner == corner
    assert len(figures.band_hz) == 32


def test_missing_file_fails(tmp_path):
    with pytest.raises(plant.PlantError, match="missing"):
        plant.load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text("{\"corner\": \"tt\", ")
    with pytest.raises(plant.PlantError, match="garbled"):
        plant.load(path)


def edited(tmp_path, change):
    raw = json.loads((CASES / "logic_plant_tt.json").read_text())
    change(raw)
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(raw))
    return path


def test_missing_figure_fails(tmp_path):
    path = edited(tmp_path, lambda raw: raw.pop("channel_kvp_hz_per_v"))
    with pytest.raises(plant.PlantError, match="channel_kvp_hz_per_v"):
        plant.load(path)


def test_figure_without_a_run_fails(tmp_path):
    path = edited(tmp_path, lambda raw: raw["sources"].pop("rp_ohm"))
    with pytest.raises(plant.PlantError, match="names no run for rp_ohm"):
        plant.load(path)


def test_falling_band_table_fails(tmp_path):
    def swap(raw):
        raw["band_hz"][3], raw["band_hz"][4] = raw["band_hz"][4], raw["band_hz"][3]
    with pytest.raises(plant.PlantError, match="rise"):
        plant.load(edited(tmp_path, swap))


def test_kvp_for_one_channel_only_fails(tmp_path):
    path = edited(tmp_path, lambda raw: raw.update(channel_kvp_hz_per_v=[0.5e9]))
    with pytest.raises(plant.PlantError, match="each of the channels"):
        plant.load(path)


def test_text_in_place_of_a_number_fails(tmp_path):
    path = edited(tmp_path, lambda raw: raw.update(rp_ohm="4.9k"))
    with pytest.raises(plant.PlantError, match="rp_ohm is not a number"):
        plant.load(path)


# ------------------------------------------------------------------------------
# Plant arithmetic
# ------------------------------------------------------------------------------

def settled(ring, band, code, icp_code, up, down, cycles=200):
    for _ in range(cycles):
        ring.step(band, code, icp_code, up, down)
    return ring.frequency


def test_forced_pump_moves_the_ring_by_icp_rp_kvp(typical):
    ring = plant.Plant(typical, 32)
    rest = settled(ring, 20, 15, 3, 1, 1)
    up = settled(ring, 20, 15, 3, 1, 0)
    down = settled(ring, 20, 15, 3, 0, 1)
    kvp = typical.channel_kvp_hz_per_v[typical.channel_divide.index(32)]
    shift = ring.icp(3) * typical.rp_ohm * kvp
    assert up - rest == pytest.approx(shift, rel=1e-9)
    assert rest - down == pytest.approx(shift, rel=1e-9)


def test_each_channel_takes_its_own_kvp(typical):
    ring = plant.Plant(typical, 28)
    low = ring.gain_hz(10)
    ring.divide = 32
    ratio = (typical.channel_kvp_hz_per_v[typical.channel_divide.index(32)]
             / typical.channel_kvp_hz_per_v[typical.channel_divide.index(28)])
    assert ratio != pytest.approx(1, abs=0.01)
    assert ring.gain_hz(10) / low == pytest.approx(ratio, rel=1e-9)


def test_late_divider_pumps_the_ring_up(typical):
    ring = plant.Plant(typical, 32)
    settled(ring, 20, 15, 20, 1, 1)
    rest = ring.frequency
    ring.error = 100e-12
    ring.step(20, 15, 20, 0, 0)
    expected = ring.gain_hz(20) * 100e-12 / ring.period
    assert ring.frequency - rest == pytest.approx(expected, rel=1e-6)


def test_divider_period_follows_the_ring(typical):
    ring = plant.Plant(typical, 28)
    period = ring.step(31, 27, 0, 1, 1)
    assert period == pytest.approx(28 / typical.band_hz[31][-1], rel=1e-6)
    ring.divider_running = False
    assert ring.step(31, 27, 0, 1, 1) is None
    assert not ring.early(8)


def test_bbpd_zero_sets_the_decision(typical):
    ring = plant.Plant(typical, 28)
    zero = ring.bbpd_zero(9)
    assert zero == pytest.approx(typical.bbpd_offset_s[typical.bbpd_codes.index(9)])
    ring.error = zero - 1e-12
    assert ring.early(9)
    ring.error = zero + 1e-12
    assert not ring.early(9)
    # a higher code moves the zero earlier
    assert ring.bbpd_zero(10) < ring.bbpd_zero(8)


def test_dac_filter_reaches_63_percent_in_one_time_constant(typical):
    ring = plant.Plant(typical, 28)
    ring.step(20, 10, 0, 1, 1)
    cycles = round(1 / (2 * math.pi * typical.rc_pole_hz) / ring.period)
    for _ in range(cycles):
        ring.step(20, 20, 0, 1, 1)
    assert (ring.code - 10) / 10 == pytest.approx(1 - math.exp(-1), abs=0.03)


def test_band_table_meets_its_measured_points(typical):
    ring = plant.Plant(typical, 32)
    assert ring.ring_hz(31, 27) == pytest.approx(typical.band_hz[31][-1], rel=1e-9)
    assert ring.ring_hz(0, 3) == pytest.approx(typical.band_hz[0][0], rel=1e-9)
    top = typical.band_hz[31]
    assert ring.ring_hz(31, 21) == pytest.approx((top[1] + top[2]) / 2, rel=1e-9)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_reach_of_the_channels(corner):
    figures = plant.load(CASES / f"logic_plant_{corner}.json")
    for divide in (28, 32):
        assert plant.Plant(figures, divide).reachable()
    assert not plant.Plant(figures, 32, frequency_scale=0.6).reachable()


# ------------------------------------------------------------------------------
# Integral path model, one edge at a time
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mode", [efm.DITHER_OFF, efm.DITHER_ZEROTH, efm.DITHER_FIRST])
def test_streaming_lines_match_the_batch_model(mode):
    rng = np.random.default_rng(5)
    early = rng.integers(0, 2, 3000)
    words = integral_path.words(early, ki=3)[:-1]
    expected = integral_path.codes(early, 3, Split(1, 2, 8), mode)
    model = plant.IntegralPathModel()
    lines = [model.lines(int(w), mode) for w in words]
    assert lines == [(1 << int(c)) - 1 for c in expected]


def test_streaming_model_sees_a_flipped_tap(monkeypatch):
    words = [(15 << 11) + 683] * 200
    clean = plant.IntegralPathModel()
    reference = [clean.lines(w, efm.DITHER_ZEROTH) for w in words]
    monkeypatch.setitem(efm.FEEDBACK_TAPS, 3, (3, 3, 1))
    flipped = plant.IntegralPathModel()
    assert [flipped.lines(w, efm.DITHER_ZEROTH) for w in words] != reference


def test_next_word_saturates_in_both_directions():
    assert plant.next_word(plant.WORD_MIN, True, 2) == plant.WORD_MIN
    assert plant.next_word(plant.WORD_MAX, False, 2) == plant.WORD_MAX
    assert plant.next_word(15 << 11, True, 2) == (15 << 11) - 2
    assert plant.next_word(15 << 11, False, 2) == (15 << 11) + 2
