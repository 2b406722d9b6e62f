# ==============================================================================
# test_spectra.py    periodogram checks and bit-true PSDs against shapes
# ==============================================================================
import numpy as np
import pytest

from arnica import efm
from arnica.efm import Split
from arnica.masking import stage_weights
from arnica.spectra import PAPER_POINTS, band_ratio, periodogram, shaped_noise

OCTAVES = [(2.0**-j, 2.0**-(j - 1)) for j in range(13, 2, -1)]


# ------------------------------------------------------------------------------
# Periodogram known answers
# ------------------------------------------------------------------------------
def test_white_noise_reads_its_variance():
    rng = np.random.default_rng(5)
    f, psd = periodogram(rng.normal(0, 3.0, 1 << 16), points=1 << 16)
    assert np.mean(psd[100:-100]) == pytest.approx(9.0, rel=0.03)


def test_tone_power_sums_to_its_mean_square():
    n = 1 << 14
    tone = 2.0 * np.cos(2 * np.pi * 1000.5 / n * np.arange(n))
    f, psd = periodogram(tone, points=n)
    # one-sided bins hold half of the two-sided power each side
    assert 2 * np.sum(psd[900:1100]) / n == pytest.approx(2.0, rel=0.02)


def test_first_difference_doubles_shape_slope():
    rng = np.random.default_rng(6)
    white = rng.uniform(-0.5, 0.5, 1 << 16)
    f, psd = periodogram(np.diff(white, prepend=0.0), points=1 << 16)
    model = shaped_noise(f, order=1)
    assert band_ratio(f, psd, model, 0.01, 0.02) == pytest.approx(1.0, rel=0.1)
    assert band_ratio(f, psd, shaped_noise(f, order=2), 0.01, 0.02) > 50


@pytest.mark.parametrize("bad", [np.zeros(100), np.full(1 << 12, np.nan),
                                 np.zeros((2, 1 << 12))])
def test_bad_sequences_fail(bad):
    with pytest.raises(ValueError):
        periodogram(bad, points=1 << 12)


def test_band_outside_nyquist_fails():
    f, psd = periodogram(np.ones(1 << 12), points=1 << 12)
    with pytest.raises(ValueError):
        band_ratio(f, psd, psd, 0.3, 0.7)


# ------------------------------------------------------------------------------
# Bit-true modulator against the linear shapes, 2^20-point Hann window
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def nested_7_7_6():
    split = Split(7, 7, 6)
    words = np.full(PAPER_POINTS, 104857)
    y, shaped = efm.run(words, split, efm.DITHER_ZEROTH, stage_errors=True)
    return split, y, shaped


@pytest.mark.parametrize("order", [2, 3])
def test_shaped_errors_follow_linear_shapes(nested_7_7_6, order):
    split, _, shaped = nested_7_7_6
    f, psd = periodogram(shaped[order])
    model = shaped_noise(f, order, dict(stage_weights(split))[order])
    for low, high in OCTAVES:
        assert band_ratio(f, psd, model, low, high) == pytest.approx(1.0, abs=0.25)


def test_first_order_error_stays_under_its_shape(nested_7_7_6):
    # LSB dither cannot whiten a first-order stage; at low frequency its error
    # reads about half the linear shape, so the shape is a safe bound for masking.
    split, _, shaped = nested_7_7_6
    f, psd = periodogram(shaped[1])
    model = shaped_noise(f, 1, dict(stage_weights(split))[1])
    for low, high in OCTAVES[:5]:
        assert 0.3 < band_ratio(f, psd, model, low, high) < 1.25


def test_first_order_deficit_is_the_model_not_the_convention(nested_7_7_6):
    """The half of (11) comes from a residue that is uniform but not white.

    A one- or two-sided slip would scale (11), (12) and (13) alike and for
    every input, while (12) and (13) match here within 25%. The residue of the
    6-bit stage holds exactly the uniform variance 64^2/12 of (9), yet its
    density at low frequency is about half of that variance: the constant
    slice (25 + dither) walks the residue round its range, which moves power
    from low frequency into tones near 25.5/64 of fs. A white slice input
    restores (11).
    """
    split, _, shaped = nested_7_7_6
    weight = 2.0 ** -split.width
    residue = -np.cumsum(shaped[1]) / weight
    assert np.var(residue) == pytest.approx((64**2 - 1) / 12, rel=0.02)
    f, psd = periodogram(residue - residue.mean())
    low = (f >= 2.0**-13) & (f < 2.0**-10)
    assert 0.35 < np.mean(psd[low]) / np.var(residue) < 0.75

    points = 1 << 18
    slice_input = np.random.default_rng(8).integers(0, 64, points)
    words = (104857 & ~63) + slice_input
    _, white = efm.run(words, split, efm.DITHER_ZEROTH, stage_errors=True)
    f, psd = periodogram(white[1], points=points)
    model = shaped_noise(f, 1, dict(stage_weights(split))[1])
    for low_f, high_f in OCTAVES[4:9]:
        assert band_ratio(f, psd, model, low_f, high_f) == pytest.approx(1.0, abs=0.2)


def test_first_order_deficit_depends_on_the_input():
    # a convention would be one fixed factor; the idle walk is not
    points = 1 << 18
    ratios = []
    for slice_value in (13, 25):
        words = np.full(points, (104857 & ~63) + slice_value)
        _, shaped = efm.run(words, Split(7, 7, 6), efm.DITHER_ZEROTH, stage_errors=True)
        f, psd = periodogram(shaped[1], points=points)
        model = shaped_noise(f, 1, dict(stage_weights(Split(7, 7, 6)))[1])
        ratios.append(band_ratio(f, psd, model, 2.0**-10, 2.0**-9))
    assert ratios[0] < 0.2 and 0.35 < ratios[1] < 0.75


def test_output_floor_is_dither_plus_third_order(nested_7_7_6):
    # A 1-bit dither has variance 1/4 LSB^2, three times the 1/12 of the
    # uniform floor in the paper's (14).
    split, y, _ = nested_7_7_6
    f, psd = periodogram(y - 104857 / 2**20)
    model = shaped_noise(f, 3) + 0.25 * (2.0**-20) ** 2
    for low, high in OCTAVES:
        assert band_ratio(f, psd, model, low, high) == pytest.approx(1.0, abs=0.25)


def test_nested_split_matches_conventional_at_low_frequency(nested_7_7_6):
    # Near the corner f0 the masked stages sit just below the third-order
    # shape and add up to a quarter of its power.
    _, y_split, _ = nested_7_7_6
    y_full = efm.run(np.full(PAPER_POINTS, 104857), Split(20), efm.DITHER_ZEROTH)
    f, psd_split = periodogram(y_split - 104857 / 2**20)
    _, psd_full = periodogram(y_full - 104857 / 2**20)
    for low, high in OCTAVES:
        assert band_ratio(f, psd_split, psd_full, low, high) == pytest.approx(1.0, abs=0.35)


def test_first_order_dithered_2_3_split_floor():
    split = Split(11, 9, 0)
    y = efm.run(np.full(PAPER_POINTS, 3277), split, efm.DITHER_FIRST)
    f, psd = periodogram(y - 3277 / 2**20)
    model = shaped_noise(f, 3) + 0.25 * (2.0**-20) ** 2 * shaped_noise(f, 1) * 12
    for low, high in OCTAVES:
        assert band_ratio(f, psd, model, low, high) == pytest.approx(1.0, abs=0.25)
