# ==============================================================================
# test_noise.py      noise by source, known answers
# ==============================================================================
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from arnica import noise
from arnica.blocks import FiguresError, load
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


def lines(block, densities, sensitivities):
    """The example with each tail line flat over the grid at its own sensitivity."""
    size = len(block.noise_hz)
    return replace(block,
                   tail_line_noise_rel_hz=tuple((float(v),) * size for v in densities),
                   tail_line_sensitivity=tuple((float(s),) * len(block.channel_divide)
                                               for s in sensitivities))


def test_ring_thermal_by_hand():
    # 4 stages * 0.45^2 * 1e-22 / ((4e-14)^2 (2 pi 1 MHz)^2)
    block = flat(EXAMPLE, ring_node_noise_a2_hz=1e-22)
    expected = 4 * 0.45**2 * 1e-22 / (4e-14**2 * (2 * np.pi * 1e6) ** 2)
    assert noise.ring_thermal(block, 1e6) == pytest.approx(expected, rel=1e-9)
    assert noise.ring_flicker(block, 1e6) == 0.0


def test_ring_flicker_uses_the_isf_mean():
    # excess of 9e-22 over the 1e-22 floor at 10 kHz on a 1/f density
    block = EXAMPLE
    floor = block.ring_node_noise_a2_hz[-1]
    excess = noise.density(block, "ring_node_noise_a2_hz", 1e4) - floor
    expected = 4 * 0.03**2 * excess / (4e-14**2 * (2 * np.pi * 1e4) ** 2)
    assert noise.ring_flicker(block, 1e4) == pytest.approx(expected, rel=1e-9)


def test_ring_terms_count_four_stages():
    # each stage's devices are referred into one node, so the ring counts four
    assert noise.RING_STAGES == 4
    block = flat(EXAMPLE, ring_node_noise_a2_hz=1e-22)
    one = 0.45**2 * 1e-22 / (4e-14**2 * (2 * np.pi * 1e6) ** 2)
    assert noise.ring_thermal(block, 1e6) / one == pytest.approx(4, rel=1e-9)
    excess = noise.density(EXAMPLE, "ring_node_noise_a2_hz", 1e4) - \
        EXAMPLE.ring_node_noise_a2_hz[-1]
    one = 0.03**2 * excess / (4e-14**2 * (2 * np.pi * 1e4) ** 2)
    assert noise.ring_flicker(EXAMPLE, 1e4) / one == pytest.approx(4, rel=1e-9)


def test_tail_line_through_its_sensitivity():
    # S_f = f0^2 S^2 (i_n / I)^2 and S_phi = S_f / f^2, nd at S = 0.8, gm at S = 0.3
    block = lines(EXAMPLE, (1e-16, 4e-16), (0.8, 0.3))
    assert noise.tail_line(block, 1e6, 3.2e9, "nd") == pytest.approx(
        3.2e9**2 * 0.8**2 * 1e-16 / 1e12, rel=1e-9)
    assert noise.tail_line(block, 1e6, 3.2e9, "gm") == pytest.approx(
        3.2e9**2 * 0.3**2 * 4e-16 / 1e12, rel=1e-9)
    assert noise.tail(block, 1e6, 3.2e9) == pytest.approx(
        3.2e9**2 * (0.64e-16 + 0.36e-16) / 1e12, rel=1e-9)


@pytest.mark.parametrize("line", ["nd", "gm"])
def test_half_the_sensitivity_is_a_quarter_of_the_power(line):
    full = lines(EXAMPLE, (1e-16, 1e-16), (1.0, 1.0))
    half = lines(EXAMPLE, (1e-16, 1e-16), (0.5, 0.5))
    ratio = noise.tail_line(half, 1e6, 3.2e9, line) / noise.tail_line(full, 1e6, 3.2e9, line)
    assert ratio == pytest.approx(0.25, rel=1e-9)
    # and in jitter after the loop, a half
    loop = sampled()
    f = np.logspace(4, np.log10(5e7), 400)
    name = f"tail_{line}"
    jitter = [noise.output_spectra(block, loop, f)[name].jitter(3.2e9) for block in (full, half)]
    assert jitter[1] / jitter[0] == pytest.approx(0.5, rel=1e-9)


def test_tail_line_takes_its_channel_sensitivity():
    # the example holds 0.76 at N = 28 and 0.80 at N = 32 on the nd line
    f = np.array([1e6])
    at_28 = noise.tail_line(EXAMPLE, f, 2.8e9, "nd") * 3.2**2
    at_32 = noise.tail_line(EXAMPLE, f, 3.2e9, "nd") * 2.8**2
    assert at_28 / at_32 == pytest.approx((0.76 / 0.80) ** 2, rel=1e-9)
    loop = replace(sampled(), divide=28)
    assert noise.analog_sources(EXAMPLE, loop, f)["tail_nd"] == pytest.approx(
        noise.tail_line(EXAMPLE, f, 2.8e9, "nd"))


def test_tail_at_a_carrier_off_the_channels_fails():
    with pytest.raises(FiguresError, match="N = 30"):
        noise.tail(EXAMPLE, 1e6, 3.0e9)
    with pytest.raises(FiguresError, match="whole multiple"):
        noise.tail(EXAMPLE, 1e6, 3.05e9)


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
    free = noise.tail_line(EXAMPLE, np.array([1e4, 4e7]), loop.carrier_hz, "nd")
    assert spectra["tail_nd"].output[0] < 1e-3 * free[0]
    # the sampled loop peaks by about 0.9 dB near 40 MHz
    assert spectra["tail_nd"].output[1] == pytest.approx(free[1], rel=0.25, abs=0)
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
    S_phi = 2 D / w^2 one-sided, which the ISF formula must give with one
    source a stage counted."""
    rng = np.random.default_rng(7)
    isf = lambda x: 0.2 + 0.6 * np.sin(x) + 0.3 * np.cos(2 * x)
    rms = np.sqrt(0.2**2 + 0.6**2 / 2 + 0.3**2 / 2)
    qmax, white, f0 = 4e-14, 1e-22, 3.2e9
    steps, dt, walks = 400, 1 / (f0 * 50), 4000
    x = 2 * np.pi * f0 * dt * np.arange(steps)
    # white one-sided density S_i: charge per step has variance S_i / 2 * dt
    charge = rng.normal(0, np.sqrt(white / 2 * dt), (walks, noise.RING_STAGES, steps))
    phases = np.arange(noise.RING_STAGES)[:, None] * 2 * np.pi / noise.RING_STAGES
    kicks = isf(x[None, :] + phases) * charge / qmax
    diffusion = np.var(kicks.sum(axis=(1, 2))) / (steps * dt)
    block = replace(flat(EXAMPLE, ring_node_noise_a2_hz=white), ring_isf_rms=rms,
                    ring_qmax_c=qmax)
    omega = 2 * np.pi * 1e6
    assert noise.ring_thermal(block, 1e6) == pytest.approx(2 * diffusion / omega**2,
                                                             rel=0.05)


def test_free_running_phase_noise_and_figure_of_merit():
    block = lines(flat(EXAMPLE, ring_node_noise_a2_hz=1e-22), (1e-16, 1e-16), (0.8, 0.3))
    total = noise.ring_thermal(block, 1e6) + 3.2e9**2 * (0.64 + 0.09) * 1e-16 / 1e12
    dbc = noise.free_running_dbc(block, 3.2e9)
    assert dbc == pytest.approx(10 * np.log10(total / 2), abs=1e-9)
    # 52 mW and 3.2 GHz at 1 MHz: +17.16 dB and -70.10 dB
    assert noise.figure_of_merit(block, 3.2e9) == pytest.approx(
        dbc + 10 * np.log10(52) - 20 * np.log10(3200), abs=1e-9)
