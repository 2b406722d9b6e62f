# ==============================================================================
# test_preset.py     closure word and band step from counts
# ==============================================================================
import pytest

from arnica import preset


def test_slow_ring_closes_above_the_preset():
    # 5 counts a cell: 20 counts short is 4 cells up, 50 counts a band is 10 cells
    result = preset.predict(15, 2000, 1980, 2030, True, 2020)
    assert result == preset.Prediction(19 << 11, 10 << 11)


def test_fast_ring_closes_below_the_preset():
    result = preset.predict(15, 2000, 2020, 1970, False, 1980)
    assert result == preset.Prediction(11 << 11, 10 << 11)


def test_probe_side_follows_the_count():
    assert preset.probe_code(15, 1990, 2000) == 23
    assert preset.probe_code(15, 2010, 2000) == 7
    assert preset.probe_code(22, 1990, 2000) == 27
    assert preset.probe_code(8, 2010, 2000) == 3


def test_probe_clipped_at_the_code_limit_uses_its_own_cells():
    # preset 8 probes down to 3, five cells: 25 counts give 5 counts a cell
    result = preset.predict(8, 2000, 2010, 1960, False, 1985)
    assert result.word == 6 << 11
    assert result.band_step == 10 << 11


def test_fraction_is_rounded():
    # 7 counts at 5 counts a cell is 1.4 cells
    assert preset.predict(15, 2000, 1993, 2043, True, 2033).word == (15 << 11) + 2867


def test_word_is_held_inside_the_code_limits():
    assert preset.predict(15, 2000, 1900, 1950, True, 1940).word == preset.WORD_MAX
    assert preset.predict(15, 2000, 2100, 2050, False, 2060).word == preset.WORD_MIN


@pytest.mark.parametrize("probe_count", [1980, 1975])
def test_probe_that_moves_no_count_or_the_wrong_way_fails(probe_count):
    with pytest.raises(preset.PresetError, match="tail probe"):
        preset.predict(15, 2000, 1980, 2030, True, probe_count)


def test_neighbour_on_the_wrong_side_fails():
    with pytest.raises(preset.PresetError, match="no band step"):
        preset.predict(15, 2000, 1980, 1930, True, 2020)


def test_move_up_lowers_the_word():
    assert preset.moved_word(26 << 11, 19 << 11, up=True) == 7 << 11
    assert preset.moved_word(4 << 11, 19 << 11, up=False) == 23 << 11
    assert preset.moved_word(20 << 11, 19 << 11, up=True) == preset.WORD_MIN
    assert preset.moved_word(10 << 11, 19 << 11, up=False) == preset.WORD_MAX


def test_window_holds_the_widest_band_step():
    # leaving at code 26 or 4, a 19.2-cell move lands inside 5 to 25
    assert preset.outside_window(26 << 11) == 1
    assert preset.outside_window(4 << 11) == -1
    assert preset.outside_window(25 << 11 | 0x7FF) == 0
    assert preset.outside_window(5 << 11) == 0
    step = round(19.2 * 2**11)
    assert preset.outside_window(preset.moved_word(26 << 11, step, True)) == 0
    assert preset.outside_window(preset.moved_word((5 << 11) - 1, step, False)) == 0


def test_window_matches_the_logic():
    from pathlib import Path
    text = (Path(__file__).resolve().parents[2] / "rtl" / "recentre.sv").read_text()
    assert f"CODE_LOW  = 5'd{preset.WINDOW_LOW}" in text
    assert f"CODE_HIGH = 5'd{preset.WINDOW_HIGH}" in text
