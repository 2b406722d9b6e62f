# ==============================================================================
# test_ring_range.py       range bench figures, known answers
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import ring_range as range_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

GHZ = 1e9


def curves(overlaps):
    """Bands 100 MHz wide at code 27 whose pairs overlap by the given MHz."""
    low, high = {0: 2.5 * GHZ}, {31: 3.5 * GHZ}
    for band, overlap_mhz in overlaps.items():
        low[band] = 2.8 * GHZ
        high[band] = 2.9 * GHZ
        low[band + 1] = high[band] - overlap_mhz * 1e6
        high[band + 1] = low[band + 1] + 0.1 * GHZ
    return low, high


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_ends_and_a_known_overlap():
    low, high = curves({7: 40, 15: 40, 23: 40})
    figures, missing = range_bench.range_figures(low, high)
    assert missing is None
    assert figures["low_ghz"] == pytest.approx(2.5)
    assert figures["high_ghz"] == pytest.approx(3.5)
    assert figures["overlap_pct"] == pytest.approx(40.0)


def test_overlap_is_a_share_of_the_narrower_band():
    # band 15 spans 100 MHz and band 16 only 50, so 25 MHz is half of the narrower
    low, high = curves({15: 25})
    high[16] = low[16] + 0.05 * GHZ
    assert range_bench.overlap_pct(low, high, 15) == pytest.approx(50.0)


@pytest.mark.parametrize("order", [(7, 15), (15, 7)])
def test_the_least_overlap_wins_in_either_order(order):
    low, high = curves({7: 30, 15: 10})
    assert range_bench.range_figures(low, high, order)[0]["overlap_pct"] == pytest.approx(10.0)


def test_a_gap_between_bands_is_negative():
    low, high = curves({15: -20})
    assert range_bench.overlap_pct(low, high, 15) == pytest.approx(-20.0)


def test_swapped_codes_fail():
    low, high = curves({15: 40})
    with pytest.raises(MeasureError, match="does not rise"):
        range_bench.overlap_pct(high, low, 15)


@pytest.mark.parametrize("missing", ["low0", "high31", "pair"])
def test_a_band_not_read_fails(missing):
    low, high = curves({15: 40})
    if missing == "low0":
        del low[0]
    elif missing == "high31":
        del high[31]
    else:
        del high[16]
    with pytest.raises(MeasureError):
        range_bench.range_figures(low, high, (15,))


def test_no_pair_fails():
    low, high = curves({})
    with pytest.raises(MeasureError):
        range_bench.range_figures(low, high, ())


# ------------------------------------------------------------------------------
# Run plan and reads
# ------------------------------------------------------------------------------

def test_plan_visits_the_end_band_then_each_pair():
    bands, steps, windows = range_bench.plan(31, (7, 15))
    assert bands == [31, 7, 8, 15, 16]
    assert [band for _, band in steps] == bands
    for (change, _), (start, stop) in zip(steps[1:], windows[1:]):
        assert start == pytest.approx(change + range_bench.SETTLE)
        assert stop - start == pytest.approx(range_bench.WINDOW)
    assert all(later[0] > earlier[1] for earlier, later in zip(windows, windows[1:]))
    assert windows[0][1] < steps[1][0]


def test_window_frequency_of_two_known_tones():
    # 3.0 GHz before the change and 3.3 GHz after it, read in the planned windows
    _, steps, windows = range_bench.plan(31, (15,))
    time = np.arange(0.0, windows[-1][1] + 1e-9, 1e-12)
    change = steps[1][0]
    frequency = np.where(time < change, 3.0 * GHZ, 3.3 * GHZ)
    phase = np.cumsum(frequency) * 1e-12
    edges = measure.rising_edges(time, np.sin(2 * np.pi * phase), 0.0)
    first = range_bench.characterise.window_frequency(edges, *windows[0])
    second = range_bench.characterise.window_frequency(edges, *windows[1])
    assert first == pytest.approx(3.0 * GHZ, rel=1e-3)
    assert second == pytest.approx(3.3 * GHZ, rel=1e-3)


def test_every_window_holds_five_edges_of_the_slowest_band():
    # a 1.3 GHz ring, below band 0 at code 3 with slow devices at -40 C
    _, _, windows = range_bench.plan(0)
    edges = np.arange(0.0, windows[-1][1] + 1e-9, 1 / (1.3 * GHZ))
    for start, stop in windows:
        frequency = range_bench.characterise.window_frequency(edges, start, stop)
        assert frequency == pytest.approx(1.3 * GHZ)


def test_a_band_that_does_not_rise_leaves_the_overlap_unmeasured():
    low, high = curves({15: 40})
    high[16] = low[16]
    figures, missing = range_bench.range_figures(low, high, (15,))
    assert "overlap_pct" not in figures
    assert "band 16 does not rise" in missing
    assert figures["low_ghz"] == pytest.approx(low[0] / 1e9)
    assert figures["high_ghz"] == pytest.approx(high[31] / 1e9)
