# ==============================================================================
# test_bank_nodes.py       band switch node figures, known answers
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bank_nodes  # noqa: E402
from measure import MeasureError  # noqa: E402

TIME = np.linspace(0.0, bank_nodes.STOP, 2001)


def nodes(level=0.65, swing=0.5, **special):
    """Every node at `level` with a 3 GHz swing; `special` maps a node to (level, swing)."""
    traces = {}
    for name in bank_nodes.NODES:
        mean, amplitude = special.get(name, (level, swing))
        traces[name] = mean + amplitude * np.sin(2 * np.pi * 3e9 * TIME)
    return traces


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_the_lowest_open_node_is_its_level_less_its_swing():
    lows = bank_nodes.open_lows(TIME, nodes(xn24=(0.6, 0.55)))
    name, low = bank_nodes.lowest(lows)
    assert name == "xn24"
    assert low == pytest.approx(0.05, abs=2e-3)
    assert lows["xp00"] == pytest.approx(0.15, abs=2e-3)


def test_a_node_below_vss_reads_negative():
    _, low = bank_nodes.lowest(bank_nodes.open_lows(TIME, nodes(xp31=(0.2, 0.5))))
    assert low == pytest.approx(-0.3, abs=2e-3)


@pytest.mark.parametrize("order", [("xp10", "xn33"), ("xn33", "xp10")])
def test_the_lowest_and_highest_win_in_either_order(order):
    first, second = order
    traces = nodes(**{first: (0.6, 0.58), second: (0.6, 0.52)})
    assert bank_nodes.lowest(bank_nodes.open_lows(TIME, traces))[0] == first
    levels = bank_nodes.means(TIME, nodes(0.0, 0.01, **{first: (0.04, 0.01), second: (0.02, 0.01)}))
    assert bank_nodes.highest(levels) == (first, pytest.approx(0.04, abs=1e-3))


def test_the_mean_is_the_held_level_and_not_the_peak():
    levels = bank_nodes.means(TIME, nodes(0.0, 0.02, xp04=(0.67, 0.5)))
    assert levels["xp04"] == pytest.approx(0.67, abs=5e-3)
    assert levels["xn00"] == pytest.approx(0.0, abs=1e-3)


def test_only_the_read_window_counts():
    traces = nodes()
    traces["xp22"] = np.where(TIME < bank_nodes.READ_FROM, -1.0, traces["xp22"])
    assert bank_nodes.open_lows(TIME, traces)["xp22"] == pytest.approx(0.15, abs=2e-3)


def test_missing_or_garbled_traces_fail():
    traces = nodes()
    del traces["xn34"]
    with pytest.raises(MeasureError, match="xn34"):
        bank_nodes.open_lows(TIME, traces)
    traces = nodes()
    traces["xp12"] = traces["xp12"][:-1]
    with pytest.raises(MeasureError, match="xp12"):
        bank_nodes.means(TIME, traces)
    traces = nodes()
    traces["xp12"][5] = np.nan
    with pytest.raises(MeasureError, match="xp12"):
        bank_nodes.open_lows(TIME, traces)
    with pytest.raises(MeasureError):
        bank_nodes.open_lows(TIME, {})
    with pytest.raises(MeasureError, match="too few points"):
        bank_nodes.means(TIME, nodes(), start=2 * bank_nodes.STOP)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_group(path, time, values):
    columns = []
    for trace in values:
        columns += [time, trace]
    np.savetxt(path, np.column_stack(columns))


def test_node_files_are_read_by_name(tmp_path):
    traces = nodes(xn34=(0.3, 0.1))
    for k in range(0, len(bank_nodes.NODES), bank_nodes.NODE_GROUP):
        group = bank_nodes.NODES[k:k + bank_nodes.NODE_GROUP]
        write_group(tmp_path / f"run_nodes{k // bank_nodes.NODE_GROUP}.dat", TIME,
                    [traces[name] for name in group])
    time, read = bank_nodes.read_nodes(tmp_path, "run")
    assert np.allclose(time, TIME)
    assert np.allclose(read["xn34"], traces["xn34"])


def test_node_files_must_share_their_time_and_exist(tmp_path):
    group = bank_nodes.NODE_GROUP
    write_group(tmp_path / "run_nodes0.dat", TIME, [TIME] * group)
    write_group(tmp_path / "run_nodes1.dat", TIME * 1.01, [TIME] * group)
    with pytest.raises(MeasureError, match="one time scale"):
        bank_nodes.read_nodes(tmp_path, "run")
    (tmp_path / "run_nodes1.dat").write_text("garbled\n")
    with pytest.raises(MeasureError):
        bank_nodes.read_nodes(tmp_path, "run")
    (tmp_path / "run_nodes1.dat").unlink()
    with pytest.raises(MeasureError):
        bank_nodes.read_nodes(tmp_path, "run")
