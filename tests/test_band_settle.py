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
