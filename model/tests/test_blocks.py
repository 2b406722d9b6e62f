# ==============================================================================
# test_blocks.py     characterisation loading and look-ups
# ==============================================================================
import json
from pathlib import Path

import pytest

from arnica import blocks
from arnica.blocks import FiguresError, band_frequency, icp_at, load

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
    assert high - low == pytest.approx(12 * block.cell_step_hz)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FiguresError, match="missing"):
        load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(FiguresError, match="garbled"):
        load(write(tmp_path, '{"corner": "tt", "rp_ohm": 49'))


def test_missing_key_fails(tmp_path):
    figures = raw()
    del figures["kvp_hz_per_v"]
    with pytest.raises(FiguresError, match="kvp_hz_per_v"):
        load(write(tmp_path, figures))


@pytest.mark.parametrize("key, value", [
    ("rp_ohm", "4.92k"),
    ("rp_ohm", -4920.0),
    ("kvp_hz_per_v", [0.6e9]),
    ("icp_a", [1e-6] * 3),
    ("icp_codes", [3, 0, 7, 11, 15, 19, 23, 27, 31]),
    ("band_hz", [[3e9] * 7] * 31),
    ("noise_hz", [1e3, 1e4]),
    ("ring_node_noise_a2_hz", [0.0] * 51),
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


def test_bands_count():
    assert blocks.BANDS == 32
