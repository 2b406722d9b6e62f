# ==============================================================================
# test_quantization.py  quantization jitter over the fraction, bit-true
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from arnica import efm
from arnica.blocks import load
from arnica.efm import Split
from arnica.linear_loop import Loop
from arnica.noise import integrated_jitter
from arnica.quantization import (
    FractionResult, cells_to_output_phase, fraction_runs, masked_at,
    masking_ratio, sequence_jitter, sweep_fractions, worst)

STEP = ((1e-9, 3e-9, 5e-9, 20e-9), (0.48, 0.82, 0.88, 1.0))
LOOP = Loop(100e6, 32, 2 * np.pi * 3.5e6 * 32, 38.7e6, *STEP, 10e6, 1.5e6)


def test_white_sequence_reads_its_density():
    # a white sequence of variance 0.25 cells^2 is 2 * 0.25 / fref one-sided
    sequence = np.random.default_rng(3).normal(0, 0.5, 1 << 16)
    f = np.linspace(1e4, 5e7, 20001)
    expected = integrated_jitter(f, 2 * 0.25 / 100e6 * cells_to_output_phase(LOOP, f),
                                 LOOP.carrier_hz)
    assert sequence_jitter(sequence, LOOP) == pytest.approx(expected, rel=0.05)


def test_jitter_follows_the_cell_step():
    sequence = np.random.default_rng(4).normal(0, 0.5, 1 << 15)
    double = Loop(100e6, 32, LOOP.proportional_hz, 38.7e6, *STEP, 20e6, 1.5e6)
    ratio = sequence_jitter(sequence, double) / sequence_jitter(sequence, LOOP)
    assert ratio == pytest.approx(2.0, rel=1e-9)


def test_short_or_garbled_sequence_fails():
    with pytest.raises(ValueError):
        sequence_jitter(np.zeros(100), LOOP)
    with pytest.raises(ValueError):
        sequence_jitter(np.full(1 << 15, np.nan), LOOP)


def test_sweep_holds_fractions_near_every_stage_zero_and_half():
    fractions = sweep_fractions(Split(1, 2, 8))
    assert len(fractions) >= 64
    for centre in (0, 128, 512, 1024):
        for delta in (0, 1, 2, 3, 6):
            assert (centre + delta) % 2048 in fractions
            assert (centre - delta) % 2048 in fractions


def result(fraction, total, stages):
    return FractionResult(fraction, {"n": total}, {"n": stages})


def test_worst_picks_the_larger_in_either_order():
    low = result(1, 1e-12, {1: 0.1, 3: 1.0})
    high = result(2, 2e-12, {1: 0.1, 3: 1.0})
    assert worst([low, high], "n").fraction == 2
    assert worst([high, low], "n").fraction == 2
    with pytest.raises(ValueError):
        worst([], "n")


def test_masking_compares_every_lower_stage_with_the_third():
    assert masked_at(result(0, 1, {1: 0.5, 2: 0.9, 3: 1.0}), "n")
    assert not masked_at(result(0, 1, {1: 1.1, 2: 0.2, 3: 1.0}), "n")
    assert not masked_at(result(0, 1, {1: 0.2, 2: 1.1, 3: 1.0}), "n")
    assert masking_ratio(result(0, 1, {1: 0.2, 2: 0.8, 3: 2.0}), "n") == pytest.approx(0.4)


# ------------------------------------------------------------------------------
# Idle tones of the first-order stage
# ------------------------------------------------------------------------------
EXAMPLE = load(Path(__file__).resolve().parents[2] / "tests" / "cases" /
               "model_characterisation_example.json")


@pytest.fixture(scope="module")
def example_loop():
    return Loop(100e6, 32, 237.5e-6 * 4920 * 0.6e9, EXAMPLE.ripple_pole_hz,
                EXAMPLE.kvp_step_s, EXAMPLE.kvp_step_share, 10e6, EXAMPLE.rc_pole_hz,
                ki=3, bbpd_gain=1.3e11)


def test_near_constant_first_order_input_unmasks_1_1_9(example_loop):
    # Seven LSB above zero the 9-bit stage carries every 73 cycles, a tone near
    # 1.4 MHz that the zeroth-order LSB dither does not whiten.
    runs = fraction_runs(Split(1, 1, 9), {"n": example_loop}, [7, 700])
    idle, busy = runs
    assert idle.stage_jitter_s["n"][1] > 1.5 * busy.stage_jitter_s["n"][1]
    assert not masked_at(idle, "n")


def test_chosen_split_masks_the_same_fractions(example_loop):
    # one more bit above the first-order stage quarters its power
    runs = fraction_runs(Split(1, 2, 8), {"n": example_loop}, [7, 263, 700])
    assert all(masked_at(run, "n") for run in runs)


def test_bit_true_modulator_output_stays_in_range():
    words = np.arange(1 << 15) % 2048
    for split in (Split(1, 1, 9), Split(1, 2, 8)):
        output = efm.run(words, split, efm.DITHER_ZEROTH)
        assert output.min() >= -3 and output.max() <= 4
