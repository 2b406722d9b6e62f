# ==============================================================================
# test_band_settle.py      band-settle drift figures, known answers
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import band_settle  # noqa: E402
from measure import MeasureError  # noqa: E402

GHZ = 1e9
CHANGE, NEXT = band_settle.CHANGES[0], band_settle.CHANGES[1]


def edges_of(frequency, stop):
    """Rising edges of a ring whose frequency is frequency(t)."""
    time = np.arange(0.0, stop, 1e-12)
    phase = np.cumsum(frequency(time)) * 1e-12
    whole = np.floor(phase)
    rising = np.nonzero(np.diff(whole) > 0)[0]
    # interpolate each edge within its picosecond
    fraction = (whole[rising + 1] - phase[rising]) / (phase[rising + 1] - phase[rising])
    return time[rising] + fraction * 1e-12


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_fitted_frequency_of_a_known_tone():
    edges = np.arange(0.0, 50e-9, 1 / (3.0 * GHZ))
    assert band_settle.fitted_frequency(edges, 10e-9) == pytest.approx(3.0 * GHZ, rel=1e-9)


def test_a_ring_slow_for_40_ns_reads_minus_100_ppm():
    # 100 ppm slow for 40 ns after the change, then settled
    slow = lambda t: np.where((t > CHANGE) & (t < CHANGE + 40e-9), 3.0 * GHZ * (1 - 100e-6),
                              3.0 * GHZ)
    reads, deviations, settled = band_settle.drift_ppm(edges_of(slow, NEXT), CHANGE, NEXT)
    assert reads[0] == pytest.approx(5e-9)
    assert reads[-1] == pytest.approx(150e-9)
    assert settled == pytest.approx(3.0 * GHZ, rel=1e-6)
    assert deviations[0] == pytest.approx(-100.0, abs=2.0)
    assert abs(deviations[-2]) < 2.0
    assert band_settle.worst_ppm(deviations) == pytest.approx(100.0, abs=2.0)


def test_a_fast_ring_reads_a_positive_deviation():
    fast = lambda t: np.where(t < CHANGE + 40e-9, 3.0 * GHZ * (1 + 300e-6), 3.0 * GHZ)
    _, deviations, _ = band_settle.drift_ppm(edges_of(fast, NEXT), CHANGE, NEXT)
    assert deviations[0] == pytest.approx(300.0, abs=3.0)


@pytest.mark.parametrize("deviations", [[-80.0, 50.0, 0.0], [50.0, -80.0, 0.0]])
def test_the_largest_deviation_wins_in_either_order(deviations):
    assert band_settle.worst_ppm(np.array(deviations)) == pytest.approx(80.0)


def test_a_ring_that_stops_fails():
    edges = np.arange(0.0, CHANGE + 60e-9, 1 / (3.0 * GHZ))
    with pytest.raises(MeasureError, match="edges after"):
        band_settle.drift_ppm(edges, CHANGE, NEXT)


def test_a_read_past_the_next_change_fails():
    edges = np.arange(0.0, 400e-9, 1 / (3.0 * GHZ))
    with pytest.raises(MeasureError, match="runs past"):
        band_settle.drift_ppm(edges, CHANGE, CHANGE + 155e-9)


# ------------------------------------------------------------------------------
# Settled figure and the read at 5 ns
# ------------------------------------------------------------------------------

def slow_then_settled(early_ppm, late_ppm):
    """early_ppm for 20 ns after the change, late_ppm to 60 ns, then settled."""
    def frequency(t):
        since = t - CHANGE
        return 3.0 * GHZ * (1 + 1e-6 * np.where(
            (since > 0) & (since < 20e-9), early_ppm,
            np.where((since >= 20e-9) & (since < 60e-9), late_ppm, 0.0)))
    return frequency


def test_the_settled_figure_skips_the_reads_before_20_ns():
    edges = edges_of(slow_then_settled(-120.0, -30.0), NEXT)
    reads, deviations, _ = band_settle.drift_ppm(edges, CHANGE, NEXT)
    assert band_settle.first_ppm(reads, deviations) == pytest.approx(-120.0, abs=3.0)
    assert band_settle.settled_ppm(reads, deviations) == pytest.approx(30.0, abs=2.0)
    assert band_settle.worst_ppm(deviations) == pytest.approx(120.0, abs=3.0)


@pytest.mark.parametrize("order", [(-40.0, 25.0), (25.0, -40.0)])
def test_the_settled_figure_takes_the_largest_in_either_order(order):
    reads = np.array([5e-9, 20e-9, 25e-9, 30e-9, 150e-9])
    deviations = np.array([300.0, order[0], order[1], 5.0, 0.0])
    assert band_settle.settled_ppm(reads, deviations) == pytest.approx(40.0)


def test_settled_reads_that_stop_early_or_do_not_match_fail():
    with pytest.raises(MeasureError, match="fewer than two reads"):
        band_settle.settled_ppm(np.array([5e-9, 10e-9, 15e-9]), np.array([1.0, 2.0, 3.0]))
    with pytest.raises(MeasureError, match="do not match"):
        band_settle.settled_ppm(np.array([5e-9, 20e-9, 25e-9]), np.array([1.0, 2.0]))
    with pytest.raises(MeasureError, match="do not match"):
        band_settle.settled_ppm(np.array([20e-9, 25e-9]), np.array([1.0, np.nan]))
    with pytest.raises(MeasureError, match="first read"):
        band_settle.first_ppm(np.array([10e-9, 20e-9]), np.array([1.0, 2.0]))


# ------------------------------------------------------------------------------
# Open switch nodes
# ------------------------------------------------------------------------------

STOP = 300e-9
STRETCHES = band_settle.segments((15, 16, 15), (20e-9, 150e-9), STOP)


def node_traces(low_in=None):
    """Every switch node swinging 0.6 V about 0.65 V, or held at vss where its
    bit is closed; `low_in` maps a node to (band stretch index, lowest volts)."""
    time = np.arange(0.0, STOP, 5e-12)
    swing = 0.6 * np.sin(2 * np.pi * 3.0 * GHZ * time)
    traces = {}
    for node in band_settle.NODES:
        bit = int(node[-1])
        trace = np.zeros(time.size)
        for index, (start, end, band) in enumerate(STRETCHES):
            inside = (time >= start) & (time < end)
            if (band >> bit) & 1:
                trace[inside] = 0.65 + swing[inside]
                # the first ns after a change, still charging from vss
                trace[inside & (time < start + 1e-9)] -= 0.6
        traces[node] = trace
    for node, (index, low) in (low_in or {}).items():
        start, end, _ = STRETCHES[index]
        middle = np.searchsorted(time, (start + end) / 2)
        traces[node][middle] = low
    return time, traces


def test_open_nodes_read_their_lowest_after_the_change():
    time, traces = node_traces()
    lows = band_settle.open_lows(time, traces, STRETCHES)
    assert set(lows) == set(band_settle.NODES)
    # bits 0 to 3 are open in band 15, bit 4 in band 16
    assert lows["xp00"][1] == 15 and lows["xn34"][1] == 16
    assert all(low == pytest.approx(0.05, abs=1e-3) for low, _ in lows.values())


@pytest.mark.parametrize("index", [0, 2])
def test_the_lowest_stretch_wins_in_either_order(index):
    time, traces = node_traces({"xp13": (index, -0.2), "xn21": (2 - index, -0.1)})
    lows = band_settle.open_lows(time, traces, STRETCHES)
    assert lows["xp13"][0] == pytest.approx(-0.2)
    assert lows["xn21"][0] == pytest.approx(-0.1)
    assert band_settle.lowest(lows) == ("xp13", pytest.approx(-0.2), 15)


def test_a_closed_stretch_does_not_count():
    # bit 4 is closed in band 15, so a low there is no open node's
    time, traces = node_traces({"xp04": (0, -0.5)})
    assert band_settle.open_lows(time, traces, STRETCHES)["xp04"][0] == pytest.approx(0.05,
                                                                                      abs=1e-3)


def test_missing_or_garbled_node_traces_fail():
    time, traces = node_traces()
    with pytest.raises(MeasureError, match="open in no band"):
        band_settle.open_lows(time, traces, STRETCHES[:1])
    broken = dict(traces, xp00=traces["xp00"][:-5])
    with pytest.raises(MeasureError, match="xp00"):
        band_settle.open_lows(time, broken, STRETCHES)
    garbled = dict(traces, xn12=np.where(time > 50e-9, np.nan, traces["xn12"]))
    with pytest.raises(MeasureError, match="xn12"):
        band_settle.open_lows(time, garbled, STRETCHES)
    with pytest.raises(MeasureError, match="no switch node"):
        band_settle.open_lows(time, {}, STRETCHES)
