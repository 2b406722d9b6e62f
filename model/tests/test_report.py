# ==============================================================================
# test_report.py     model bench figures and their command
# ==============================================================================
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from arnica.blocks import load
from arnica.report import least_margin, model_figures, worst_channel

MODEL = Path(__file__).resolve().parents[1]
EXAMPLE = MODEL.parent / "tests" / "cases" / "model_characterisation_example.json"
LEADING = ["bw_mhz", "pm_deg", "lock_us", "jitter_ps", "qjitter_ps", "trim_code_28",
           "trim_code_32", "ki_lsb", "bw_mhz_28", "bw_mhz_32", "pm_deg_28", "pm_deg_32",
           "free_running_dbc_1mhz", "fom_dbc"]


@pytest.fixture(scope="module")
def figures():
    # the second characterisation stands for the other temperature extreme
    block = load(EXAMPLE)
    hotter = replace(block, channel_kvp_hz_per_v=tuple(
        1.05 * value for value in block.channel_kvp_hz_per_v))
    start = time.process_time()
    result = model_figures(block, hotter)
    return result, time.process_time() - start


def named(figures):
    values = {}
    for name, value in figures[0]:
        values.setdefault(name, []).append(value)
    return values


def test_leading_figures_in_order(figures):
    names = [name for name, _ in figures[0]]
    assert names[:len(LEADING)] == LEADING
    assert all(isinstance(value, float) for _, value in figures[0])


def test_runs_within_a_cpu_minute_and_says_so(figures):
    values = named(figures)
    assert figures[1] < 60
    assert values["report_cpu_s"][0] == pytest.approx(figures[1], rel=0.05)
    assert [name for name, _ in figures[0]][-1] == "report_cpu_s"


def test_example_meets_the_model_rows(figures):
    values = named(figures)
    assert all(3.0 <= values[f"bw_mhz_{d}"][0] <= 5.0 for d in (28, 32))
    assert all(values[f"pm_deg_{d}"][0] >= 55 for d in (28, 32))
    assert values["jitter_ps"][0] <= 8 and values["qjitter_ps"][0] <= 2
    assert values["trim_code_28"] == [15.0] and values["trim_code_32"] == [18.0]
    assert values["ki_lsb"] == [6.0] and values["ki_limit_lsb"] == [3.0]
    assert values["lock_phase_us"][0] <= 5
    # closing at the preset code instead takes the integral ramp over the offset
    assert values["lock_phase_code15_us"][0] > 2 * values["lock_phase_us"][0]


def test_leading_rows_take_the_channel_of_least_margin(figures):
    values = named(figures)
    bandwidths = {d: values[f"bw_mhz_{d}"][0] for d in (28, 32)}
    margins = {d: values[f"pm_deg_{d}"][0] for d in (28, 32)}
    assert values["bw_mhz"][0] == bandwidths[least_margin(bandwidths, 3.0, 5.0)]
    assert values["pm_deg"][0] == min(margins.values())


def test_free_running_figures(figures):
    values = named(figures)
    assert -110 < values["free_running_dbc_1mhz"][0] < -60
    # 52 mW at 3.2 GHz
    assert values["fom_dbc"][0] == pytest.approx(
        values["free_running_dbc_1mhz"][0] + 10 * np.log10(52) - 20 * np.log10(3200),
        abs=1e-6)


def test_chosen_split_masks_at_its_worst_fraction(figures):
    values = named(figures)
    split = (values["split_msb"][0], values["split_isb"][0], values["split_lsb"][0])
    assert split == (1, 2, 8)
    assert values["split_masked"] == [1.0] and values["masking_ratio"][0] < 1


def test_sources_add_as_powers(figures):
    values = named(figures)
    sources = [value[0] for name, value in values.items()
               if name.startswith("jitter_") and name.endswith("_ps") and name != "jitter_ps"]
    assert len(sources) == 12
    assert all(f"jitter_vp_{name}_ps" in values for name in ("pump", "rp", "vcm", "vref", "gm"))
    assert all(f"jitter_tail_{line}_ps" in values for line in ("nd", "gm"))
    assert "jitter_tail_ps" not in values
    assert sum(value**2 for value in sources) ** 0.5 == pytest.approx(
        values["jitter_ps"][0], rel=1e-6)


def test_lock_figures(figures):
    values = named(figures)
    assert values["lock_settle_us"][0] < 5
    assert values["lock_us"][0] >= values["lock_settle_us"][0]
    assert values["ramp_held"] == [1.0] and values["cold_start_ready"] == [1.0]


def test_crossing_both_ways(figures):
    values = named(figures)
    for divide in (28, 32):
        trimmed_here, trimmed_there = values[f"crossing_bw_mhz_{divide}"]
        # trimmed at the lower Kvp and judged at the higher gives more bandwidth
        assert trimmed_here > trimmed_there
        assert 3 <= trimmed_there < trimmed_here <= 5


def test_worst_channel_either_order():
    assert worst_channel({28: 2.0, 32: 1.0}) == 28
    assert worst_channel({28: 1.0, 32: 2.0}) == 32


@pytest.mark.parametrize("values, low, high, channel", [
    ({28: 3.2, 32: 4.0}, 3.0, 5.0, 28),
    ({28: 4.0, 32: 3.2}, 3.0, 5.0, 32),
    ({28: 4.9, 32: 3.5}, 3.0, 5.0, 28),
    ({28: 3.5, 32: 4.9}, 3.0, 5.0, 32),
    ({28: 70.0, 32: 60.0}, 55.0, np.inf, 32),
    ({28: 60.0, 32: 70.0}, 55.0, np.inf, 28),
])
def test_least_margin_either_order(values, low, high, channel):
    assert least_margin(values, low, high) == channel


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def command(*arguments):
    return subprocess.run([sys.executable, "-m", "arnica.report", *arguments],
                          cwd=MODEL, capture_output=True, text=True, timeout=60)


def test_missing_file_fails_with_a_reason(tmp_path):
    result = command(str(tmp_path / "absent.json"))
    assert result.returncode != 0 and "missing characterisation" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails_with_a_reason(tmp_path):
    path = tmp_path / "characterisation.json"
    path.write_text("{\"corner\": ")
    result = command(str(path))
    assert result.returncode != 0 and "garbled characterisation" in result.stderr
    assert result.stdout == ""


def test_wrong_argument_count_fails():
    assert command().returncode != 0
    assert command("a.json", "b.json", "c.json").returncode != 0


def test_missing_second_characterisation_fails(tmp_path):
    result = command(str(EXAMPLE), str(tmp_path / "absent.json"))
    assert result.returncode != 0 and "missing characterisation" in result.stderr


def test_plot_of_a_missing_characterisation_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "arnica.plots", str(tmp_path / "absent.json"),
         str(tmp_path / "out.png")], cwd=MODEL, capture_output=True, text=True,
        timeout=60)
    assert result.returncode != 0 and not (tmp_path / "out.png").exists()
