# ==============================================================================
# report.py          model figures for the model bench
# ==============================================================================
"""Figures of the model from one block characterisation.

`python3 -m arnica.report characterisation.json` prints them as
`name = value` lines. The jitter figures are estimates from simulated
sensitivities and device noise.
"""

import sys
import time
from dataclasses import dataclass

import numpy as np

from . import cases, linear_loop, noise, quantization, trim
from .blocks import BlockFigures, FiguresError, load

CHANNELS         = cases.CHANNELS
NOISE_GRID       = np.logspace(np.log10(noise.BAND[0]), np.log10(noise.BAND[1]), 1200)
SIGMA_ITERATIONS = 8
BANDWIDTH_ROW    = (3.0, 5.0)       # MHz
MARGIN_ROW       = 55.0             # degrees


@dataclass
class Channel:
    divide: int
    trim: trim.Trim
    loop: linear_loop.Loop
    sigma_s: float
    jitter_s: dict            # source -> rms jitter over the band


def channel_loop(block, divide, ki, cycle_sigma_s):
    """Trimmed linear loop whose BBPD gain matches its own timing error.

    The rms timing error at the detector comes from the analog sources through
    the loop and from the cycle loop's quantization and limit cycle. It sets
    the BBPD's describing-function gain, which moves the loop, so the two are
    iterated to agreement.
    """
    result = trim.run_trim(block, divide)
    parameters = cases.loop_parameters(block, divide, pump_code=result.code)
    loop = linear_loop.Loop.of(parameters, ki)
    sigma = np.hypot(noise.detector_sigma(block, loop, NOISE_GRID), cycle_sigma_s)
    for _ in range(SIGMA_ITERATIONS):
        loop = loop.with_bbpd_sigma(sigma)
        sigma = np.hypot(noise.detector_sigma(block, loop, NOISE_GRID), cycle_sigma_s)
    return result, loop.with_bbpd_sigma(sigma), sigma


@dataclass
class Evaluation:
    ki: int
    limits: dict
    channels: dict
    split: object
    runs: list
    totals: dict


def evaluate(block: BlockFigures):
    """Trimmed loops, Ki, noise by source and the quantization sweep.

    The loop runs at the logic's reset Ki. The largest Ki whose limit cycle
    stays within its bound is found as well, to show the reset's margin.
    """
    ki, limits = cases.choose_ki(block)
    run_ki = cases.KI_RESET
    if run_ki not in limits:
        limits[run_ki] = cases.worst_tracking_ppm(
            [cases.loop_parameters(block, divide) for divide in CHANNELS], run_ki)

    # trim, linear loop and analog noise, each channel
    channels = {}
    for divide in CHANNELS:
        parameters = cases.loop_parameters(block, divide)
        cycle_sigma = cases.tracking_sigma(parameters, run_ki)
        limit_sigma = cases.tracking_sigma(parameters, run_ki, quantised=False)
        result, loop, sigma = channel_loop(block, divide, run_ki, cycle_sigma)
        spectra = noise.output_spectra(block, loop, NOISE_GRID)
        jitter = {name: spectrum.jitter(loop.carrier_hz)
                  for name, spectrum in spectra.items()}
        jitter["bbpd"] = float(np.hypot(jitter["bbpd"], limit_sigma))
        channels[divide] = Channel(divide, result, loop, sigma, jitter)

    # quantization over the accumulator's fraction
    loops = {divide: channel.loop for divide, channel in channels.items()}
    split = cases.SPLIT
    runs = quantization.fraction_runs(split, loops, quantization.sweep_fractions(split))
    for divide, channel in channels.items():
        channel.jitter_s["efm"] = quantization.worst(runs, divide).jitter_s[divide]

    totals = {divide: float(np.sqrt(sum(value**2 for value in channel.jitter_s.values())))
              for divide, channel in channels.items()}
    return Evaluation(ki, limits, channels, split, runs, totals)


def worst_channel(values):
    """Channel whose value is the largest."""
    return max(values, key=values.get)


def least_margin(values, low=-np.inf, high=np.inf):
    """Channel whose value lies nearest to an end of its row."""
    return min(values, key=lambda channel: min(values[channel] - low, high - values[channel]))


def model_figures(block: BlockFigures, other: BlockFigures = None) -> list[tuple[str, float]]:
    """Every figure of the model bench, in print order.

    With other, a characterisation of the same process at the other
    temperature extreme, the bandwidth is also judged with the pump code
    trimmed at one and the figures of the other, both ways.
    """
    start = time.process_time()
    evaluation = evaluate(block)
    ki, limits = evaluation.ki, evaluation.limits
    run_ki = cases.KI_RESET
    channels, split, runs = evaluation.channels, evaluation.split, evaluation.runs
    totals = evaluation.totals
    worst = worst_channel(totals)
    efm = {divide: channels[divide].jitter_s["efm"] for divide in CHANNELS}
    qworst = worst_channel(efm)
    qfraction = quantization.worst(runs, qworst).fraction

    # cycle-loop cases
    locks = [cases.lock_from_preset(block, divide, run_ki) for divide in CHANNELS]
    landings = [cases.landing_lock(block, divide, run_ki) for divide in CHANNELS]
    landing = max(landings, key=lambda item: item.phase_lock_s)
    ramps = [cases.temperature_ramp(block, divide, run_ki, kelvin)
             for divide in CHANNELS for kelvin in (cases.RAMP_KELVIN, -cases.RAMP_KELVIN)]
    starts = [cases.cold_start(block, divide, run_ki) for divide in CHANNELS]

    bandwidths = {d: linear_loop.bandwidth(channels[d].loop) / 1e6 for d in CHANNELS}
    margins = {d: linear_loop.phase_margin(channels[d].loop) for d in CHANNELS}
    carrier = max(CHANNELS) * block.reference_hz

    figures = [
        ("bw_mhz", bandwidths[least_margin(bandwidths, *BANDWIDTH_ROW)]),
        ("pm_deg", margins[least_margin(margins, MARGIN_ROW)]),
        ("lock_us", 1e6 * max(lock.lock_s for lock in locks)),
        ("jitter_ps", 1e12 * totals[worst]),
        ("qjitter_ps", 1e12 * channels[qworst].jitter_s["efm"]),
        ("trim_code_28", channels[28].trim.code),
        ("trim_code_32", channels[32].trim.code),
        ("ki_lsb", run_ki),
    ]
    figures += [(f"bw_mhz_{d}", bandwidths[d]) for d in CHANNELS]
    figures += [(f"pm_deg_{d}", margins[d]) for d in CHANNELS]
    figures += [
        ("free_running_dbc_1mhz", noise.free_running_dbc(block, carrier)),
        ("fom_dbc", noise.figure_of_merit(block, carrier)),
    ]

    # designer figures
    figures += [
        ("lock_phase_us", 1e6 * landing.phase_lock_s),
        ("lock_phase_channel", landing.divide),
        ("landing_offset_mhz", landing.offset_hz / 1e6),
        ("landing_code_error", max(abs(item.code_error) for item in landings)),
        ("landing_lock_us", 1e6 * max(item.lock_s for item in landings)),
        ("lock_phase_code15_us", 1e6 * max(lock.phase_lock_s for lock in locks)),
        ("lock_settle_us", 1e6 * max(lock.settle_s for lock in locks)),
        ("lock_noise_ppm", max(lock.noise_ppm for lock in locks)),
        ("tracking_ppm", limits[run_ki]),
        ("ki_limit_lsb", ki),
        ("jitter_channel", worst),
    ]
    figures += [(f"jitter_{name}_ps", 1e12 * value)
                for name, value in channels[worst].jitter_s.items()]
    figures += [
        ("qjitter_fraction", qfraction),
        ("split_msb", split.msb), ("split_isb", split.isb), ("split_lsb", split.lsb),
        ("split_masked", int(all(
            quantization.masked_at(quantization.worst(runs, divide), divide)
            for divide in CHANNELS))),
        ("masking_ratio", max(quantization.masking_ratio(result, divide)
                              for result in runs for divide in CHANNELS)),
    ]
    for divide in CHANNELS:
        channel = channels[divide]
        zero = (channel.loop.ki / 2**11 * channel.loop.cell_step_hz
                * channel.loop.bbpd_gain / channel.loop.proportional_hz / (2 * np.pi))
        figures += [
            (f"count_difference_{divide}", channel.trim.difference),
            (f"icp_ua_{divide}", 1e6 * channel.trim.icp_a),
            (f"bbpd_sigma_ps_{divide}", 1e12 * channel.sigma_s),
            (f"integral_zero_khz_{divide}", zero / 1e3),
            (f"peaking_db_{divide}", linear_loop.peaking_db(channel.loop)),
        ]
    figures += [
        ("ramp_peak_ppm", max(ramp.peak_ppm for ramp in ramps)),
        ("ramp_held", int(all(ramp.held for ramp in ramps))),
        ("ramp_code_low", min(ramp.code_span[0] for ramp in ramps)),
        ("ramp_code_high", max(ramp.code_span[1] for ramp in ramps)),
        ("ramp_moves", sum(ramp.moves for ramp in ramps)),
        ("ramp_relock_us", 1e6 * max(ramp.relock_s for ramp in ramps)),
        ("cold_start_us", 1e6 * max(start.lock_s for start in starts)),
        ("cold_start_ready", int(all(start.ready for start in starts))),
    ]
    if other is not None:
        for trimmed, judged in ((block, other), (other, block)):
            for divide in CHANNELS:
                sigma = channels[divide].sigma_s
                _, crossing = cases.trim_crossing(trimmed, judged, divide, run_ki, sigma)
                figures.append((f"crossing_bw_mhz_{divide}", crossing / 1e6))
    figures.append(("report_cpu_s", time.process_time() - start))
    return [(name, float(value)) for name, value in figures]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m arnica.report CHARACTERISATION.json "
              "[OTHER_TEMPERATURE.json]", file=sys.stderr)
        return 2
    try:
        blocks = [load(path) for path in argv]
    except FiguresError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    other = blocks[1] if len(blocks) == 2 else None
    for name, value in model_figures(blocks[0], other):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
