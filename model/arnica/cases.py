# ==============================================================================
# cases.py           model cases: lock, gain, temperature, cold start
# ==============================================================================
"""Cases of the cycle-based loop fed by one characterisation.

Every block figure comes from BlockFigures. The loop runs at the pump code
that the logic's trim sets on quantised counts, with the BBPD delay code whose
offset from the PFD's zero is smallest.
"""

from dataclasses import dataclass

import numpy as np

from . import cycle_loop, linear_loop, preset, trim
from .blocks import BANDS, CHANNELS, band_frequency, cell_step, channel_band, icp_at, kvp
from .cycle_loop import FRACTION_BITS, PRESET_CODE, LoopParameters
from .efm import DITHER_ZEROTH, Split

SPLIT           = Split(1, 2, 8)    # least hardware masked at the worst fraction
LOCK_PPM        = 50.0
PHASE_LOCK_S    = 25e-12
TRACKING_PPM    = LOCK_PPM / 3
KI_CANDIDATES   = range(1, 17)
KI_RESET        = 6                 # the logic's reset Ki, rtl/regs.sv
TRACK_SETTLE    = 3000
TRACK_MEASURE   = 6000
TRACK_FRACTIONS = (0.37, 0.5, 3 / 2**FRACTION_BITS)
LOCK_CYCLES     = 40000
LANDING_CYCLES  = 20000
PHASE_LOCK_US   = 5.0               # the project's row on phase lock after closure
RAMP_KELVIN     = 60.0
RAMP_SECONDS    = 1e-3              # far faster than the die heats


def bbpd_offset(block):
    """Offset left after the BBPD calibration: the code nearest the PFD's zero."""
    return min(block.bbpd_offset_s, key=abs)


def loop_parameters(block, divide, pump_code=None, split=SPLIT,
                    dither_mode=DITHER_ZEROTH):
    code = trim.run_trim(block, divide).code if pump_code is None else pump_code
    return LoopParameters(
        reference_hz=block.reference_hz, divide=divide,
        proportional_hz=icp_at(block, code) * block.rp_ohm * kvp(block, divide),
        cell_step_hz=cell_step(block, divide), rc_pole_hz=block.rc_pole_hz,
        ripple_pole_hz=block.ripple_pole_hz, kvp_step_s=block.kvp_step_s,
        kvp_step_share=block.kvp_step_share, bbpd_offset_s=bbpd_offset(block),
        split=split, dither_mode=dither_mode)


def closure_prediction(block, divide, band, landing_hz, share=1.0):
    """Counts the logic takes at the kept band and its prediction.

    landing_hz is the ring at the preset code. The band search's last pair
    is the kept band and the band above it when the ring counts low, or the
    one below when it counts high. share scales every count for a ring
    whose reference has not yet settled.
    """
    reference = block.reference_hz
    target = trim.WINDOW_CYCLES
    step = cell_step(block, divide)

    def count(frequency_hz):
        return trim.divider_count(frequency_hz * share, divide, reference)

    base = count(landing_hz)
    above = base < target and band < BANDS - 1 or band == 0
    neighbour = band + 1 if above else band - 1
    next_hz = landing_hz + band_frequency(block, neighbour, PRESET_CODE) - band_frequency(
        block, band, PRESET_CODE)
    probe = preset.probe_code(PRESET_CODE, base, target)
    probe_hz = landing_hz + step * (probe - PRESET_CODE)
    return preset.predict(PRESET_CODE, target, base, count(next_hz), above, count(probe_hz))


def half_band_step(block, band):
    """Half the wider of the kept band's two steps at the preset code."""
    here = band_frequency(block, band, PRESET_CODE)
    steps = [abs(band_frequency(block, other, PRESET_CODE) - here)
             for other in (band - 1, band + 1) if 0 <= other < BANDS]
    return max(steps) / 2


def recentring(block, divide, band, prediction):
    """Band moves of the logic around the channel's band."""
    here = band_frequency(block, band, PRESET_CODE)
    up = band_frequency(block, min(band + 1, BANDS - 1), PRESET_CODE) - here
    down = here - band_frequency(block, max(band - 1, 0), PRESET_CODE)
    return cycle_loop.Recentring(up, down, prediction.band_step)


def nearest_band(block, target_hz, code=PRESET_CODE):
    errors = [abs(band_frequency(block, band, code) - target_hz) for band in range(BANDS)]
    return int(np.argmin(errors))


# ------------------------------------------------------------------------------
# Tracking gain
# ------------------------------------------------------------------------------
def tracking_run(parameters, ki, fraction, quantised=True):
    """Locked loop whose word must settle at code 15 plus the fraction."""
    cycles = TRACK_SETTLE + TRACK_MEASURE
    offset = -fraction * parameters.cell_step_hz
    return cycle_loop.simulate(parameters, cycles, ki,
                               initial_error_s=parameters.bbpd_offset_s,
                               ring_offset_hz=offset, quantised=quantised)


def tracking_limit_ppm(parameters, ki, quantised=False):
    """Worst 20-cycle mean frequency error in tracking over the fractions.

    By default the DAC takes the word itself, so that the bang-bang limit
    cycle is seen without the EFM3's quantization noise.
    """
    return max(cycle_loop.limit_cycle_ppm(
        tracking_run(parameters, ki, fraction, quantised), settle=TRACK_SETTLE)
        for fraction in TRACK_FRACTIONS)


def worst_tracking_ppm(parameters, ki):
    """tracking_limit_ppm at the worse of the channels' loop parameters."""
    return max(tracking_limit_ppm(p, ki) for p in parameters)


def choose_ki(block, channels=CHANNELS):
    """Largest Ki whose bang-bang limit cycle, and every smaller Ki's, stays
    within a third of the lock window at every channel.

    Returns (ki, {ki: ppm}); ki is 0 when even Ki = 1 fails.
    """
    parameters = [loop_parameters(block, divide) for divide in channels]
    limits = {}
    chosen = 0
    for ki in KI_CANDIDATES:
        limits[ki] = worst_tracking_ppm(parameters, ki)
        if limits[ki] > TRACKING_PPM:
            break
        chosen = ki
    return chosen, limits


def tracking_sigma(parameters, ki, quantised=True):
    """Rms timing error in tracking, about its mean, over the fractions."""
    variance = 0.0
    for fraction in TRACK_FRACTIONS:
        error = tracking_run(parameters, ki, fraction, quantised).timing_error
        variance = max(variance, float(np.var(error[TRACK_SETTLE:])))
    return np.sqrt(variance)


# ------------------------------------------------------------------------------
# Lock from a preset band
# ------------------------------------------------------------------------------
@dataclass
class Lock:
    divide: int
    band: int
    ring_offset_hz: float
    lock_s: float
    phase_lock_s: float
    settle_s: float           # to 50 ppm with the DAC taking the word
    noise_ppm: float          # worst 10-cycle mean after phase lock


def lock_from_preset(block, divide, ki, initial_errors=None):
    """Worst lock times over the phase error at closure.

    lock_s holds the EFM3 bit-true, so its quantization bursts count against
    the 50 ppm window until the end of the run. settle_s is the same case with
    the DAC taking the accumulator word, which leaves the loop's settling.
    """
    parameters = loop_parameters(block, divide)
    target = divide * block.reference_hz
    band = channel_band(block, divide)
    offset = band_frequency(block, band, PRESET_CODE) - target
    period = 1 / block.reference_hz
    if initial_errors is None:
        initial_errors = np.array([-0.45, -0.25, 0.0, 0.25, 0.45]) * period
    lock = phase = settle = noise_ppm = 0.0
    for error in initial_errors:
        run = cycle_loop.simulate(parameters, LOCK_CYCLES, ki, initial_error_s=error,
                                  ring_offset_hz=offset)
        lock = max(lock, cycle_loop.lock_time(run, period, LOCK_PPM, window=10))
        locked = cycle_loop.phase_lock_time(run, period)
        phase = max(phase, locked)
        if np.isfinite(locked):
            tail = run.frequency_error[int(round(locked / period)):]
            if tail.size >= 10:
                noise_ppm = max(noise_ppm, 1e6 * float(np.max(np.abs(
                    cycle_loop.moving_average(tail, 10)))))
        ideal = cycle_loop.simulate(parameters, LOCK_CYCLES, ki, initial_error_s=error,
                                    ring_offset_hz=offset, quantised=False)
        settle = max(settle, cycle_loop.lock_time(ideal, period, LOCK_PPM, window=10))
    return Lock(divide, band, offset, lock, phase, settle, noise_ppm)


# ------------------------------------------------------------------------------
# Lock from the band search's worst landing
# ------------------------------------------------------------------------------
@dataclass
class Landing:
    divide: int
    band: int
    offset_hz: float          # ring at the preset code against the channel
    word: int                 # closure word that the logic predicts
    code_error: float         # predicted less needed code, cells
    phase_lock_s: float       # from closure
    lock_s: float             # to 50 ppm, from closure


def landing_lock(block, divide, ki, initial_errors=None):
    """Phase lock after closure when the band search leaves the ring half a
    band step off at the preset code, each way, with the closure word that
    the logic predicts from its counts. Returns the worse landing."""
    parameters = loop_parameters(block, divide)
    target = divide * block.reference_hz
    band = channel_band(block, divide)
    period = 1 / block.reference_hz
    step = cell_step(block, divide)
    if initial_errors is None:
        initial_errors = np.array([-0.45, -0.25, 0.0, 0.25, 0.45]) * period
    landings = []
    for offset in (half_band_step(block, band), -half_band_step(block, band)):
        prediction = closure_prediction(block, divide, band, target + offset)
        needed = PRESET_CODE - offset / step
        phase = lock = 0.0
        for error in initial_errors:
            run = cycle_loop.simulate(parameters, LANDING_CYCLES, ki, initial_error_s=error,
                                      ring_offset_hz=offset, preset_word=prediction.word,
                                      offset_code=PRESET_CODE)
            phase = max(phase, cycle_loop.phase_lock_time(run, period))
            lock = max(lock, cycle_loop.lock_time(run, period, LOCK_PPM, window=10))
        landings.append(Landing(divide, band, offset, prediction.word,
                                prediction.word / 2**FRACTION_BITS - needed, phase, lock))
    return worse_landing(landings)


def worse_landing(landings):
    """The landing that phase-locks last."""
    return max(landings, key=lambda landing: landing.phase_lock_s)


# ------------------------------------------------------------------------------
# Temperature
# ------------------------------------------------------------------------------
@dataclass
class Ramp:
    divide: int
    kelvin: float
    peak_ppm: float           # worst 10-cycle mean frequency error outside re-locks
    peak_phase_s: float       # worst 20-cycle mean timing error outside re-locks
    code_span: tuple          # lowest and highest code bits of the word
    saturated: bool
    moves: int                # band moves of the re-centring
    relock_s: float           # longest time from a move to phase lock and 50 ppm

    @property
    def held(self):
        """Phase lock kept but for each move's re-lock, which must take no
        longer than the closure's own limit, and the word never at a limit."""
        return (self.peak_phase_s <= PHASE_LOCK_S and not self.saturated
                and self.relock_s <= PHASE_LOCK_US * 1e-6)


def temperature_ramp(block, divide, ki, kelvin=RAMP_KELVIN, seconds=RAMP_SECONDS):
    """Lock held while the ring drifts over a linear temperature ramp.

    The loop starts locked at the preset code, and the ring's frequency at a
    fixed code moves by the measured drift as the temperature ramps. When the
    code leaves its window the loop moves a band as the logic does, with the
    band step the logic predicts from its counts at the channel's band.
    """
    parameters = loop_parameters(block, divide)
    period = 1 / block.reference_hz
    target = divide * block.reference_hz
    band = channel_band(block, divide)
    prediction = closure_prediction(block, divide, band,
                                    band_frequency(block, band, PRESET_CODE))
    cycles = int(round(seconds * block.reference_hz))
    settle = 2000
    ramp = np.concatenate([np.zeros(settle), np.linspace(0, kelvin, cycles),
                           np.full(settle, float(kelvin))])
    offset = block.drift_ppm_per_k * 1e-6 * target * ramp
    run = cycle_loop.simulate(parameters, ramp.size, ki,
                              initial_error_s=parameters.bbpd_offset_s,
                              ring_offset_hz=offset,
                              recentring=recentring(block, divide, band, prediction))

    # each move's re-lock is timed, and left out of the peaks
    kept = np.ones(ramp.size, dtype=bool)
    kept[:settle] = False
    relock = 0.0
    starts = [start for start, _ in run.moves]
    for start, end in zip(starts, starts[1:] + [ramp.size]):
        span = slice(start, end)
        after = cycle_loop.LoopRun(run.timing_error[span], run.frequency_error[span],
                                   run.word[span], run.code[span], run.early[span])
        locked = np.inf
        if after.timing_error.size > 20:
            locked = max(cycle_loop.phase_lock_time(after, period),
                         cycle_loop.lock_time(after, period, LOCK_PPM, window=10))
        relock = max(relock, locked)
        stop = ramp.size if not np.isfinite(locked) else start + int(round(locked / period))
        kept[start:stop] = False
    averaged = cycle_loop.moving_average(run.frequency_error, 10)
    phase = cycle_loop.moving_average(run.timing_error, 20)
    window_kept = kept[9:][:averaged.size] & kept[:averaged.size]
    phase_kept = kept[19:][:phase.size] & kept[:phase.size]
    top = run.word >> FRACTION_BITS
    word_min = cycle_loop.CODE_MIN << FRACTION_BITS
    word_max = ((cycle_loop.CODE_MAX + 1) << FRACTION_BITS) - 1
    saturated = bool(np.any((run.word <= word_min) | (run.word >= word_max)))
    return Ramp(divide, kelvin,
                float(1e6 * np.max(np.abs(averaged[window_kept]), initial=0.0)),
                float(np.max(np.abs(phase[phase_kept]), initial=0.0)),
                (int(top.min()), int(top.max())), saturated, len(run.moves), relock)


def trim_crossing(trimmed_at, judged_at, divide, ki=0, bbpd_sigma_s=None):
    """Bandwidth (Hz) at judged_at with the pump code trimmed at trimmed_at."""
    code = trim.run_trim(trimmed_at, divide).code
    loop = linear_loop.Loop.of(loop_parameters(judged_at, divide, pump_code=code), ki)
    if ki and bbpd_sigma_s:
        loop = loop.with_bbpd_sigma(bbpd_sigma_s)
    return code, linear_loop.bandwidth(loop)


# ------------------------------------------------------------------------------
# Cold start
# ------------------------------------------------------------------------------
@dataclass
class ColdStart:
    divide: int
    wait_s: float
    band: int
    settled_band: int
    pump_code: int
    settled_pump_code: int
    closure_s: float
    lock_s: float             # phase lock, from power-up

    @property
    def ready(self):
        return self.band == self.settled_band and self.pump_code == self.settled_pump_code


def reference_share(block, start_s, stop_s):
    """Mean of the filtered ring reference (share of its final value) over a
    window, for a first-order settling that reaches 0.1% at bias_settle_s."""
    tau = block.bias_settle_s / np.log(1000)
    span = stop_s - start_s
    return 1 - tau / span * (np.exp(-start_s / tau) - np.exp(-stop_s / tau))


def cold_start(block, divide, ki, wait_s=None):
    """Sequencer from power-up: bias wait, band search, trim, closure, lock.

    The ring's frequency follows its tail reference, which settles from zero
    with one time constant. Every count is a floor over its own window.
    """
    wait = block.bias_settle_s if wait_s is None else wait_s
    reference = block.reference_hz
    window = trim.WINDOW_CYCLES / reference
    target_count = trim.WINDOW_CYCLES
    clock = [wait]

    def count(frequency_hz):
        share = reference_share(block, clock[0], clock[0] + window)
        clock[0] += window
        return trim.divider_count(frequency_hz * share, divide, reference)

    def band_count(band):
        return count(band_frequency(block, band, PRESET_CODE))

    # band search: successive approximation, then the nearer of the last two
    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        if band_count(trial) <= target_count:
            band = trial
    if band < BANDS - 1:
        low, high = band_count(band), band_count(band + 1)
        if abs(high - target_count) < abs(low - target_count):
            band += 1
            base, neighbour, above = high, low, False
        else:
            base, neighbour, above = low, high, True
    else:
        base, neighbour, above = band_count(band), band_count(band - 1), False

    # closure code from one probe count at the kept band
    centre = band_frequency(block, band, PRESET_CODE)
    step = cell_step(block, divide)
    probe = preset.probe_code(PRESET_CODE, base, target_count)
    prediction = preset.predict(PRESET_CODE, target_count, base, neighbour, above,
                                count(centre + step * (probe - PRESET_CODE)))
    predicted = centre + step * (prediction.word / 2**FRACTION_BITS - PRESET_CODE)

    # gain trim at the predicted code
    shift = kvp(block, divide) * icp_at(block, trim.K_TRIM) * block.rp_ohm
    up, down = count(predicted + shift), count(predicted - shift)
    code = trim.pump_code(up - down)

    # closure at the predicted word while the reference still creeps up
    closure = clock[0]
    parameters = loop_parameters(block, divide, pump_code=code)
    period = 1 / reference
    times = closure + period * np.arange(LOCK_CYCLES)
    tau = block.bias_settle_s / np.log(1000)
    offset = centre * (1 - np.exp(-times / tau)) - divide * reference
    run = cycle_loop.simulate(parameters, LOCK_CYCLES, ki, ring_offset_hz=offset,
                              preset_word=prediction.word, offset_code=PRESET_CODE)
    lock = closure + cycle_loop.phase_lock_time(run, period)
    settled_band = nearest_band(block, divide * reference)
    settled_code = trim.run_trim(block, divide).code
    return ColdStart(divide, wait, band, settled_band, code, settled_code, closure, lock)
