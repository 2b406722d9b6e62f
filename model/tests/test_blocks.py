# ==============================================================================
# test_blocks.py     characterisation loading and look-ups
# ==============================================================================
import json
from pathlib import Path

import pytest

from arnica import blocks
from arnica.blocks import (
    FiguresError, band_frequency, cell_step, channel_band, icp_at, kvp, load)

EXAMPLE = Path(__file__).resolve().parents[2] / "tests" / "cases" / (
    "model_characterisation_example.json")


def raw():
    return json.loads(EXAMPLE.read_text())


def write(tmp_path, content):
    path = tmp_path / "characterisation.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_example_loads_as_a_test_input():
    assert "test input" in raw()["about"]
    block = load(EXAMPLE)
    assert block.corner == "tt" and block.bias_settle_s == pytest.approx(129e-6)


def test_pump_current_between_measured_codes():
    block = load(EXAMPLE)
    # codes 3 and 7 are measured at 50 and 100 uA
    assert icp_at(block, 5) == pytest.approx(75e-6)
    assert icp_at(block, 17) == pytest.approx(225e-6)


def test_pump_code_outside_the_table_fails():
    with pytest.raises(FiguresError):
        icp_at(load(EXAMPLE), 32)


def test_band_frequency_between_tuning_codes():
    block = load(EXAMPLE)
    low = band_frequency(block, 20, 9)
    high = band_frequency(block, 20, 21)
    assert band_frequency(block, 20, 15) == pytest.approx((low + high) / 2)
    assert high - low == pytest.approx(12 * 10e6)


def test_channel_look_ups():
    block = load(EXAMPLE)
    assert kvp(block, 28) == pytest.approx(0.62e9) and kvp(block, 32) == pytest.approx(0.6e9)
    assert cell_step(block, 28) == pytest.approx(9.5e6)
    assert cell_step(block, 32) == pytest.approx(10e6)
    assert (channel_band(block, 28), channel_band(block, 32)) == (13, 20)
    with pytest.raises(FiguresError, match="N = 30"):
        kvp(block, 30)


def test_new_fields_load():
    block = load(EXAMPLE)
    assert block.kvp_step_share[-1] == 1.0 and len(block.kvp_step_s) == 4
    assert block.vp_noise_sources == ("pump", "rp", "vcm", "vref", "gm")
    assert len(block.vp_noise_v2_hz) == 5 and block.ring_power_w == pytest.approx(0.052)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FiguresError, match="missing"):
        load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(FiguresError, match="garbled"):
        load(write(tmp_path, '{"corner": "tt", "rp_ohm": 49'))


def test_missing_key_fails(tmp_path):
    figures = raw()
    del figures["channel_kvp_hz_per_v"]
    with pytest.raises(FiguresError, match="channel_kvp_hz_per_v"):
        load(write(tmp_path, figures))


@pytest.mark.parametrize("key, value", [
    ("rp_ohm", "4.92k"),
    ("rp_ohm", -4920.0),
    ("channel_kvp_hz_per_v", [0.6e9]),
    ("channel_kvp_hz_per_v", [0.6e9, -0.6e9]),
    ("channel_kvp_hz_per_v", 0.6e9),
    ("channel_cell_step_hz", [10e6, 0.0]),
    ("channel_divide", [28, 30]),
    ("channel_divide", [28.5, 32]),
    ("channel_divide", [32, 32]),
    ("channel_band", [13, 32]),
    ("channel_band", [13]),
    ("kvp_step_s", [1e-9, 3e-9, 5e-9]),
    ("kvp_step_s", [1e-9, 5e-9, 3e-9, 20e-9]),
    ("kvp_step_s", [0.0, 3e-9, 5e-9, 20e-9]),
    ("kvp_step_s", []),
    ("kvp_step_share", [0.48, 0.82, 0.88, 0.95]),
    ("kvp_step_share", [0.48, "0.82", 0.88, 1.0]),
    ("ring_power_w", 0.0),
    ("ring_power_w", [0.05]),
    ("vp_noise_sources", ["pump", "rp", "vcm", "vref"]),
    ("vp_noise_sources", ["pump", "rp", "vcm", "vref", "pump"]),
    ("vp_noise_sources", ["pump", "Rp", "vcm", "vref", "gm"]),
    ("vp_noise_sources", ["pump", "rp", "vcm", "vref", 5]),
    ("vp_noise_v2_hz", [[1e-16] * 51] * 4),
    ("vp_noise_v2_hz", [[1e-16] * 51] * 4 + [[1e-16] * 50]),
    ("vp_noise_v2_hz", [[1e-16] * 51] * 4 + [[0.0] * 51]),
    ("vp_noise_v2_hz", [1e-16] * 51),
    ("icp_a", [1e-6] * 3),
    ("icp_codes", [3, 0, 7, 11, 15, 19, 23, 27, 31]),
    ("band_hz", [[3e9] * 7] * 31),
    ("noise_hz", [1e3, 1e4]),
    ("ring_node_noise_a2_hz", [0.0] * 51),
    ("tail_lines", ["nd"]),
    ("tail_lines", ["nd", "nd"]),
    ("tail_lines", ["nd", "Gm"]),
    ("tail_lines", "nd"),
    ("tail_line_noise_rel_hz", [[1e-16] * 51]),
    ("tail_line_noise_rel_hz", [[1e-16] * 51, [1e-16] * 50]),
    ("tail_line_noise_rel_hz", [[1e-16] * 51, [-1e-16] * 51]),
    ("tail_line_noise_rel_hz", [1e-16] * 51),
    ("tail_line_sensitivity", [[0.76, 0.8]]),
    ("tail_line_sensitivity", [[0.76, 0.8], [0.32]]),
    ("tail_line_sensitivity", [[0.76, 0.8], [0.32, 0.0]]),
    ("tail_line_sensitivity", [[0.76, 0.8], [0.32, -0.3]]),
    ("tail_line_sensitivity", [[0.76, 2.5], [0.32, 0.3]]),
    ("tail_line_sensitivity", [[0.76, "0.8"], [0.32, 0.3]]),
    ("tail_line_sensitivity", [0.76, 0.32]),
    ("corner", 27),
])
def test_garbled_figure_fails(tmp_path, key, value):
    figures = raw()
    figures[key] = value
    with pytest.raises(FiguresError):
        load(write(tmp_path, figures))


def test_non_finite_figure_fails(tmp_path):
    text = EXAMPLE.read_text().replace('"rp_ohm": 4920.0', '"rp_ohm": NaN')
    assert "NaN" in text
    with pytest.raises(FiguresError):
        load(write(tmp_path, text))


@pytest.mark.parametrize("key", ["cp_noise_a2_hz", "kvp_hz_per_v", "cell_step_hz",
                                 "tail_noise_rel_hz"])
def test_removed_fields_are_not_read(tmp_path, key):
    figures = raw()
    figures[key] = "ignored"
    assert load(write(tmp_path, figures)).corner == "tt"


@pytest.mark.parametrize("key", ["kvp_step_share", "vp_noise_v2_hz", "ring_power_w",
                                 "vp_noise_sources", "channel_divide", "tail_lines",
                                 "tail_line_noise_rel_hz", "tail_line_sensitivity"])
def test_new_field_missing_fails(tmp_path, key):
    figures = raw()
    del figures[key]
    with pytest.raises(FiguresError, match=key):
        load(write(tmp_path, figures))


def test_non_finite_step_share_fails(tmp_path):
    text = EXAMPLE.read_text().replace('"kvp_step_share": [0.48', '"kvp_step_share": [NaN')
    assert "NaN" in text
    with pytest.raises(FiguresError, match="kvp_step_share"):
        load(write(tmp_path, text))


def test_tail_sensitivity_look_up():
    block = load(EXAMPLE)
    assert block.tail_lines == ("nd", "gm")
    assert blocks.tail_sensitivity(block, "nd", 28) == pytest.approx(0.76)
    assert blocks.tail_sensitivity(block, "nd", 32) == pytest.approx(0.80)
    assert blocks.tail_sensitivity(block, "gm", 28) == pytest.approx(0.32)
    assert blocks.tail_sensitivity(block, "gm", 32) == pytest.approx(0.30)
    with pytest.raises(FiguresError, match="no tail line vref"):
        blocks.tail_sensitivity(block, "vref", 32)


def test_non_finite_sensitivity_fails(tmp_path):
    text = EXAMPLE.read_text().replace('"tail_line_sensitivity": [[0.76',
                                       '"tail_line_sensitivity": [[NaN')
    assert "NaN" in text
    with pytest.raises(FiguresError, match="tail_line_sensitivity"):
        load(write(tmp_path, text))


def test_bands_count():
    assert blocks.BANDS == 32


def test_negative_isf_mean_loads(tmp_path):
    raw = json.loads(EXAMPLE.read_text())
    raw["ring_isf_dc"] = -0.05
    path = tmp_path / "negative_dc.json"
    path.write_text(json.dumps(raw))
    assert load(path).ring_isf_dc == -0.05
