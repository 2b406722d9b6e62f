# ==============================================================================
# noise.py           phase noise and jitter by source
# ==============================================================================
"""Output phase noise of each source through its own transfer.

These are estimates from simulated sensitivities and device noise: the ring's
impulse sensitivity function and the .noise densities that the block
characterisation measures at the corner. Every density here is one-sided, and
every phase is in radians at the carrier f0 = N fref.

Ring devices (Hajimiri and Lee), for each of the four stages:

    S_phi = Gamma_rms^2 S_white / (q_max^2 w^2)         thermal
    S_phi = Gamma_dc^2 (S_i - S_white) / (q_max^2 w^2)  flicker, upconverted

with S_i the current noise of all of one stage's devices referred into one
of its nodes, and S_white its density at the top of the noise grid. Each tail
line's current noise is frequency noise through the ring's own sensitivity
to that line, S_f = f0^2 S^2 (i_n / I)^2, with S = (I/f) df/dI measured at the
channel's band. The noise of v(vp, vref) is measured at full duty, source
group by source group, and becomes frequency through Kvp and the Kvp step
response. Ring, tail and vp noise reach the output through 1 / (1 + L), the
reference path's edge jitter through L / (1 + L), both of the sampled loop.
"""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid

from .blocks import BlockFigures, FiguresError, kvp, tail_sensitivity
from .sampling import kvp_response

RING_STAGES = 4                 # each stage's devices referred into one node
BAND        = (10e3, 50e6)
OFFSET_HZ   = 1e6               # free-running phase noise and figure of merit


def interpolate(block: BlockFigures, values, f):
    """Log-log interpolation of a density on the noise grid, held flat past its ends."""
    grid = np.log(np.asarray(block.noise_hz))
    return np.exp(np.interp(np.log(np.asarray(f, dtype=float)), grid,
                            np.log(np.asarray(values))))


def density(block: BlockFigures, name, f):
    return interpolate(block, getattr(block, name), f)


# ------------------------------------------------------------------------------
# Free-running phase noise of the ring and its inputs, rad^2/Hz
# ------------------------------------------------------------------------------
def ring_thermal(block, f):
    white = block.ring_node_noise_a2_hz[-1]
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return RING_STAGES * block.ring_isf_rms**2 * white / (
        block.ring_qmax_c**2 * omega**2)


def ring_flicker(block, f):
    white = block.ring_node_noise_a2_hz[-1]
    excess = np.maximum(density(block, "ring_node_noise_a2_hz", f) - white, 0.0)
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return RING_STAGES * block.ring_isf_dc**2 * excess / (
        block.ring_qmax_c**2 * omega**2)


def channel_of(block, carrier_hz):
    divide = round(carrier_hz / block.reference_hz)
    if abs(divide * block.reference_hz - carrier_hz) > 1e-6 * carrier_hz:
        raise FiguresError(f"{carrier_hz / 1e9:.4f} GHz is no whole multiple of the reference")
    return divide


def tail_line(block, f, carrier_hz, line):
    """Phase density of one tail line's current noise, through the ring's sensitivity."""
    f = np.asarray(f, dtype=float)
    sensitivity = tail_sensitivity(block, line, channel_of(block, carrier_hz))
    relative = interpolate(block, block.tail_line_noise_rel_hz[block.tail_lines.index(line)], f)
    return carrier_hz**2 * sensitivity**2 * relative / f**2


def tail(block, f, carrier_hz):
    return sum(tail_line(block, f, carrier_hz, line) for line in block.tail_lines)



def vp_source(block, f, source, kvp_hz_per_v):
    """Phase density of one source group at vp, through Kvp and its step response."""
    f = np.asarray(f, dtype=float)
    index = block.vp_noise_sources.index(source)
    voltage = interpolate(block, block.vp_noise_v2_hz[index], f)
    response = np.abs(kvp_response(f, block.kvp_step_s, block.kvp_step_share)) ** 2
    return kvp_hz_per_v**2 * response * voltage / f**2


def free_running(block, f, carrier_hz):
    """Ring and tail phase density without the loop, rad^2/Hz."""
    return ring_thermal(block, f) + ring_flicker(block, f) + tail(block, f, carrier_hz)


def free_running_dbc(block, carrier_hz, offset_hz=OFFSET_HZ):
    """L(f) of the free-running ring, dBc/Hz (half the one-sided phase density)."""
    return float(10 * np.log10(free_running(block, offset_hz, carrier_hz) / 2))


def figure_of_merit(block, carrier_hz, offset_hz=OFFSET_HZ):
    """L(f) + 10 log(P / 1 mW) - 20 log(f0 / f), dBc/Hz."""
    return (free_running_dbc(block, carrier_hz, offset_hz)
            + 10 * np.log10(block.ring_power_w / 1e-3)
            - 20 * np.log10(carrier_hz / offset_hz))


def reference(block, f, carrier_hz):
    """Reference path edge jitter as phase at the carrier, before the loop."""
    return (2 * np.pi * carrier_hz) ** 2 * density(block, "ref_jitter_s2_hz", f)


def bbpd_decisions(loop, f):
    """Phase noise of the BBPD's decision error, before the loop's 1 / (1 + L).

    A sign detector with Gaussian input gives Kbb e plus an uncorrelated
    white error of variance 1 - 2 / pi a decision. The accumulator integrates
    it and the DAC and tail pole bring it to the ring.
    """
    f = np.asarray(f, dtype=float)
    white = 2 * (1 - 2 / np.pi) / loop.reference_hz
    step = loop.ki / 2**11 * loop.cell_step_hz * loop.reference_hz
    rc = 1 / (1 + (f / loop.rc_pole_hz) ** 2)
    frequency = step**2 * white * rc / (2 * np.pi * f) ** 2
    return frequency / f**2


# ------------------------------------------------------------------------------
# Output phase noise and jitter
# ------------------------------------------------------------------------------
@dataclass
class Spectrum:
    name: str
    f: np.ndarray
    output: np.ndarray        # rad^2/Hz at the output, one-sided

    def jitter(self, carrier_hz, band=BAND):
        return integrated_jitter(self.f, self.output, carrier_hz, band)


def integrated_jitter(f, output, carrier_hz, band=BAND):
    """Rms jitter (s) of a one-sided phase density over the band."""
    f = np.asarray(f, dtype=float)
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two frequencies inside the band")
    variance = trapezoid(np.asarray(output)[inside], f[inside])
    return float(np.sqrt(variance) / (2 * np.pi * carrier_hz))


def analog_sources(block, loop, f):
    """Free-running phase density of every analog source that 1 / (1 + L) shapes."""
    carrier = loop.carrier_hz
    gain = kvp(block, loop.divide)
    sources = {
        "ring_thermal": ring_thermal(block, f),
        "ring_flicker": ring_flicker(block, f),
    }
    for line in block.tail_lines:
        sources[f"tail_{line}"] = tail_line(block, f, carrier, line)
    for name in block.vp_noise_sources:
        sources[f"vp_{name}"] = vp_source(block, f, name, gain)
    return sources


def output_spectra(block, loop, f):
    """Output phase density of every source, keyed by name."""
    carrier = loop.carrier_hz
    error = np.abs(loop.error(f)) ** 2
    closed = np.abs(loop.closed_loop(f)) ** 2
    free = analog_sources(block, loop, f)
    free["bbpd"] = bbpd_decisions(loop, f) if loop.bbpd_gain > 0 else 0 * f
    spectra = {name: Spectrum(name, f, value * error) for name, value in free.items()}
    spectra["reference"] = Spectrum("reference", f, reference(block, f, carrier) * closed)
    return spectra


def detector_sigma(block, loop, f):
    """Rms timing error (s) at the detectors from the analog sources.

    The ring's own noise and the reference both reach the detector through
    1 / (1 + L), over the whole band up to half the reference rate.
    """
    carrier = loop.carrier_hz
    error = np.abs(loop.error(f)) ** 2
    total = sum(analog_sources(block, loop, f).values()) + reference(block, f, carrier)
    return integrated_jitter(f, total * error, carrier, (BAND[0], loop.reference_hz / 2))
