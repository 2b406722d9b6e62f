# ==============================================================================
# test_masking.py    word split of the EFM3 by error masking
# ==============================================================================
from dataclasses import replace

import numpy as np
import pytest
from scipy import signal

from arnica import efm
from arnica.efm import Split
from arnica.masking import (
    PhasePath, choose_split, hardware_cost, masked, nested_splits,
    stage_jitter, stage_phase_variance, stage_weights)

PATH = PhasePath(reference_hz=100e6, cell_step_hz=6e6, rc_pole_hz=1.5e6,
                 carrier_hz=3.2e9)
# the linear shapes alone; the bit-true sweep in test_quantization.py moves
# the choice to 1-2-8
CHOSEN = Split(1, 1, 9)


def test_linear_shapes_choose_1_1_9():
    assert choose_split(11, PATH) == CHOSEN


def test_chosen_split_meets_masking():
    jitter = stage_jitter(CHOSEN, PATH)
    assert jitter[1] < jitter[3] and jitter[2] < jitter[3]


def test_no_nested_split_has_less_hardware():
    # The criterion does not bind for this path: every nested split meets
    # it, so the least hardware wins and no smaller split exists.
    assert all(masked(split, PATH) for split in nested_splits(11))
    cheapest = min(hardware_cost(split) for split in nested_splits(11))
    assert hardware_cost(CHOSEN) == cheapest


def test_criterion_is_not_vacuous():
    # A first-order stage at the full weight of the word would be louder than
    # the third-order stage. One bit above it is enough to mask it.
    assert stage_phase_variance(1, 0, PATH) > stage_phase_variance(3, 0, PATH)
    assert stage_phase_variance(1, 1, PATH) < stage_phase_variance(3, 0, PATH)


def test_third_order_jitter_at_6_mhz_per_cell():
    # 0.40 ps rms for one cell of 6 MHz behind a 1.5 MHz pole
    assert stage_jitter(CHOSEN, PATH)[3] == pytest.approx(0.397e-12, rel=0.02)


def test_jitter_scales_with_cell_step():
    double = replace(PATH, cell_step_hz=12e6)
    ratio = stage_jitter(CHOSEN, double)[3] / stage_jitter(CHOSEN, PATH)[3]
    assert ratio == pytest.approx(2.0, rel=1e-6)


def test_stage_weights_of_nested_split():
    assert dict(stage_weights(Split(4, 4, 3))) == {1: 8, 2: 4, 3: 0}


def test_loop_highpass_is_3_db_at_bandwidth():
    assert abs(PATH.highpass(4e6)) ** 2 == pytest.approx(0.5, rel=1e-6)
    assert abs(PATH.highpass(40e6)) == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("word", [1, 683, 1900])
def test_bit_true_stage_errors_keep_masking(word):
    """Stage errors of the bit-true modulator, taken through the same path."""
    count = 1 << 17
    _, shaped = efm.run(np.full(count, word), CHOSEN, efm.DITHER_ZEROTH,
                        stage_errors=True)
    jitter = {}
    for order, error in shaped.items():
        f, psd = signal.welch(error, fs=PATH.reference_hz, window="hann",
                              nperseg=1 << 15, return_onesided=False,
                              detrend=False)
        band = (np.abs(f) >= PATH.band[0]) & (np.abs(f) <= PATH.band[1])
        variance = np.sum(psd[band] * PATH.cell_to_phase_squared(np.abs(f[band])))
        jitter[order] = np.sqrt(variance * (f[1] - f[0]))
    assert jitter[1] < jitter[3] and jitter[2] < jitter[3]


def test_quantization_jitter_within_the_2_ps_row():
    from arnica.masking import quantization_jitter
    total = quantization_jitter(CHOSEN, PATH)
    assert 0.397e-12 < total < 0.5e-12
    # 12 MHz is the largest cell step the ring budget allows
    assert quantization_jitter(CHOSEN, replace(PATH, cell_step_hz=12e6)) < 2e-12
