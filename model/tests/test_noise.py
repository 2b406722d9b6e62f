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
from arnica.sampling import kvp_response

EXAMPLE = load(Path(__file__).resolve().parents[2] / "tests" / "cases" /
               "model_characterisation_example.json")


PROMPT = ((1e-15,), (1.0,))


def sampled(ripple=38.7e6):
    return Loop(100e6, 32, 2 * np.pi * 3.48e6 * 32, ripple, *PROMPT, 10e6, 1.5e6)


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


def test_vp_source_through_kvp():
    # 10 nV/rtHz at vp, Kvp 0.6 GHz/V settled at once: S_f = Kvp^2 S_v, S_phi = S_f / f^2
    block = replace(EXAMPLE, kvp_step_s=PROMPT[0], kvp_step_share=PROMPT[1],
                    vp_noise_v2_hz=tuple((1e-16,) * len(EXAMPLE.noise_hz)
                                         for _ in EXAMPLE.vp_noise_sources))
    assert noise.vp_source(block, 1e6, "rp", 0.6e9) == pytest.approx(
        0.6e9**2 * 1e-16 / 1e12, rel=1e-9)


def test_vp_source_follows_the_kvp_step_response():
    f = np.array([1e5, 2e7])
    settled = replace(EXAMPLE, kvp_step_s=PROMPT[0], kvp_step_share=PROMPT[1])
    ratio = noise.vp_source(EXAMPLE, f, "pump", 0.6e9) / noise.vp_source(
        settled, f, "pump", 0.6e9)
    assert ratio == pytest.approx(np.abs(kvp_response(f, EXAMPLE.kvp_step_s,
                                                      EXAMPLE.kvp_step_share)) ** 2)
    assert ratio[0] == pytest.approx(1, abs=1e-3) and ratio[1] < 0.95


def test_each_vp_source_is_named_and_taken_at_full_duty():
    loop = sampled()
    f = np.array([1e6])
    spectra = noise.output_spectra(EXAMPLE, loop, f)
    names = [f"vp_{name}" for name in EXAMPLE.vp_noise_sources]
    assert [name for name in spectra if name.startswith("vp_")] == names
    # no pump or resistor term outside the measured sources
    assert "pump" not in spectra and "rp" not in spectra
    # pump at 20 nV/rtHz and Rp at 9 nV/rtHz in the example
    assert spectra["vp_pump"].output[0] / spectra["vp_rp"].output[0] == pytest.approx(
        (20 / 9) ** 2, rel=1e-6)


def test_vp_source_uses_the_channel_kvp():
    f = np.array([1e6])
    at_28 = replace(sampled(), divide=28)
    ratio = (noise.analog_sources(EXAMPLE, at_28, f)["vp_gm"]
             / noise.analog_sources(EXAMPLE, sampled(), f)["vp_gm"])
    assert ratio[0] == pytest.approx((0.62 / 0.6) ** 2)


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
    loop = sampled()
    spectra = noise.output_spectra(EXAMPLE, loop, np.array([1e4, 4e7]))
    free = noise.tail(EXAMPLE, np.array([1e4, 4e7]), loop.carrier_hz)
    assert spectra["tail"].output[0] < 1e-3 * free[0]
    assert spectra["tail"].output[1] == pytest.approx(free[1], rel=0.1)
    reference = noise.reference(EXAMPLE, np.array([1e4, 4e7]), loop.carrier_hz)
    assert spectra["reference"].output[0] == pytest.approx(reference[0], rel=1e-3)
    assert spectra["reference"].output[1] < 0.1 * reference[1]


def test_half_the_ring_noise_is_a_factor_root_two():
    loop = sampled()
    f = np.logspace(4, np.log10(5e7), 400)
    full = noise.output_spectra(EXAMPLE, loop, f)["ring_thermal"].jitter(3.2e9)
    half = replace(EXAMPLE, ring_node_noise_a2_hz=tuple(
        0.5 * value for value in EXAMPLE.ring_node_noise_a2_hz))
    reduced = noise.output_spectra(half, loop, f)["ring_thermal"].jitter(3.2e9)
    assert full / reduced == pytest.approx(np.sqrt(2), rel=1e-6)


# ------------------------------------------------------------------------------
# Ring: Hajimiri's ISF result against a random walk of charge kicks
# ------------------------------------------------------------------------------
def test_ring_thermal_matches_a_random_walk_of_kicks():
    """Each node takes white current noise as charge kicks; each kick moves the
    phase by Gamma(x) dq / qmax. The phase then walks with a diffusion D, and
    S_phi = 2 D / w^2 one-sided, which the ISF formula must give with all
    eight nodes counted."""
    rng = np.random.default_rng(7)
    isf = lambda x: 0.2 + 0.6 * np.sin(x) + 0.3 * np.cos(2 * x)
    rms = np.sqrt(0.2**2 + 0.6**2 / 2 + 0.3**2 / 2)
    qmax, white, f0 = 4e-14, 1e-22, 3.2e9
    steps, dt, walks = 400, 1 / (f0 * 50), 4000
    x = 2 * np.pi * f0 * dt * np.arange(steps)
    # white one-sided density S_i: charge per step has variance S_i / 2 * dt
    charge = rng.normal(0, np.sqrt(white / 2 * dt), (walks, noise.RING_NODES, steps))
    phases = np.arange(noise.RING_NODES)[:, None] * 2 * np.pi / noise.RING_NODES
    kicks = isf(x[None, :] + phases) * charge / qmax
    diffusion = np.var(kicks.sum(axis=(1, 2))) / (steps * dt)
    block = replace(flat(EXAMPLE, ring_node_noise_a2_hz=white), ring_isf_rms=rms,
                    ring_qmax_c=qmax)
    omega = 2 * np.pi * 1e6
    assert noise.ring_thermal(block, 1e6) == pytest.approx(2 * diffusion / omega**2,
                                                             rel=0.05)


def test_free_running_phase_noise_and_figure_of_merit():
    block = flat(EXAMPLE, ring_node_noise_a2_hz=1e-22, tail_noise_rel_hz=1e-16)
    total = noise.ring_thermal(block, 1e6) + 3.2e9**2 * 1e-16 / 1e12
    dbc = noise.free_running_dbc(block, 3.2e9)
    assert dbc == pytest.approx(10 * np.log10(total / 2), abs=1e-9)
    # 52 mW and 3.2 GHz at 1 MHz: +17.16 dB and -70.10 dB
    assert noise.figure_of_merit(block, 3.2e9) == pytest.approx(
        dbc + 10 * np.log10(52) - 20 * np.log10(3200), abs=1e-9)
