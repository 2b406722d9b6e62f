# ==============================================================================
# test_noise.py      noise by source, known answers
# ==============================================================================
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from arnica import noise
from arnica.blocks import load
from arnica.linear_loop import Loop

EXAMPLE = load(Path(__file__).resolve().parents[2] / "tests" / "cases" /
               "model_characterisation_example.json")


def flat(block, **densities):
    """The example with every named density flat over the grid."""
    size = len(block.noise_hz)
    return replace(block, **{name: (float(value),) * size
                             for name, value in densities.items()})


def test_ring_thermal_by_hand():
    # 8 nodes * 0.45^2 * 1e-22 / ((4e-14)^2 (2 pi 1 MHz)^2)
    block = flat(EXAMPLE, ring_node_noise_a2_hz=1e-22)
    expected = 8 * 0.45**2 * 1e-22 / (4e-14**2 * (2 * np.pi * 1e6) ** 2)
    assert noise.ring_thermal(block, 1e6) == pytest.approx(expected, rel=1e-9)
    assert noise.ring_flicker(block, 1e6) == 0.0


def test_ring_flicker_uses_the_isf_mean():
    # excess of 9e-22 over the 1e-22 floor at 10 kHz on a 1/f density
    block = EXAMPLE
    floor = block.ring_node_noise_a2_hz[-1]
    excess = noise.density(block, "ring_node_noise_a2_hz", 1e4) - floor
    expected = 8 * 0.03**2 * excess / (4e-14**2 * (2 * np.pi * 1e4) ** 2)
    assert noise.ring_flicker(block, 1e4) == pytest.approx(expected, rel=1e-9)


def test_tail_current_noise_at_the_carrier():
    # S_f = f0^2 (i_n / I)^2 and S_phi = S_f / f^2
    block = flat(EXAMPLE, tail_noise_rel_hz=1e-16)
    assert noise.tail(block, 1e6, 3.2e9) == pytest.approx(3.2e9**2 * 1e-16 / 1e12)


def test_resistor_noise_through_kvp():
    # 4kT Rp at 300.15 K through Kvp, below the ripple pole
    block = replace(EXAMPLE, ripple_pole_hz=1e15)
    expected = 4 * 1.380649e-23 * 300.15 * 4920 * 0.6e9**2 / 1e12
    assert noise.resistor(block, 1e6) == pytest.approx(expected, rel=1e-6)


def test_pump_noise_weighted_by_its_on_time():
    block = flat(EXAMPLE, cp_noise_a2_hz=1e-22)
    share = noise.pump_on_share(block, 5e-12)
    assert share == pytest.approx((0.3e-9 + 5e-12) * 100e6)
    assert noise.pump(block, 1e6, 5e-12) / noise.pump(block, 1e6, 0.0) == pytest.approx(
        0.305 / 0.3)


def test_reference_jitter_as_phase():
    block = flat(EXAMPLE, ref_jitter_s2_hz=1e-31)
    assert noise.reference(block, 1e5, 3.2e9) == pytest.approx(
        (2 * np.pi * 3.2e9) ** 2 * 1e-31)


def test_flat_density_integrates_to_known_jitter():
    f = np.linspace(1e4, 5e7, 1001)
    output = np.full(f.size, 1e-12)
    expected = np.sqrt(1e-12 * (5e7 - 1e4)) / (2 * np.pi * 3.2e9)
    assert noise.integrated_jitter(f, output, 3.2e9) == pytest.approx(expected, rel=1e-9)


def test_integration_outside_the_grid_fails():
    with pytest.raises(ValueError):
        noise.integrated_jitter(np.array([1e8, 2e8]), np.ones(2), 3.2e9)


def test_loop_high_passes_ring_noise_and_low_passes_reference():
    loop = Loop(100e6, 32, 2 * np.pi * 3.3e6 * 32, 38.7e6)
    spectra = noise.output_spectra(EXAMPLE, loop, np.array([1e4, 4e7]))
    free = noise.tail(EXAMPLE, np.array([1e4, 4e7]), loop.carrier_hz)
    assert spectra["tail"].output[0] < 1e-3 * free[0]
    assert spectra["tail"].output[1] == pytest.approx(free[1], rel=0.1)
    reference = noise.reference(EXAMPLE, np.array([1e4, 4e7]), loop.carrier_hz)
    assert spectra["reference"].output[0] == pytest.approx(reference[0], rel=1e-3)
    assert spectra["reference"].output[1] < 0.1 * reference[1]


def test_half_the_ring_noise_is_a_factor_root_two():
    loop = Loop(100e6, 32, 2 * np.pi * 3.3e6 * 32, 38.7e6)
    f = np.logspace(4, np.log10(5e7), 400)
    full = noise.output_spectra(EXAMPLE, loop, f)["ring_thermal"].jitter(3.2e9)
    half = replace(EXAMPLE, ring_node_noise_a2_hz=tuple(
        0.5 * value for value in EXAMPLE.ring_node_noise_a2_hz))
    reduced = noise.output_spectra(half, loop, f)["ring_thermal"].jitter(3.2e9)
    assert full / reduced == pytest.approx(np.sqrt(2), rel=1e-6)
