#!/usr/bin/env python3
# ==============================================================================
# pump.py                  pump code and reference spur of the locked pump
# ==============================================================================
"""Pump code of both channels and the reference spur at one corner."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError
import ring_char

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from arnica import trim as trim_model  # noqa: E402
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

REF_HZ = 100e6
PERIOD = 1 / REF_HZ
N_DIV = 32
EDGE = 100e-12
SOURCE_OHM = 50
# a guard against a hung ngspice only; signoff holds the bench to its minutes
TIMEOUT_S = 6 * 3600

# Gain run: the band nearest each channel at the scan's tail code, both in
# one transient. The ring follows a vp step with a tail of several ns, so each
# window opens GAIN_SETTLE after the last change of band or vp, and spans 5
# ring periods and more down to 2.4 GHz. vp alternates low and high from one
# window to the next, GAIN_LEVELS windows to a band.
CHANNELS = (28, 32)
KVP_STEP_V = 0.1
GAIN_SETTLE = 12.5e-9
GAIN_WINDOW = 2.5e-9
GAIN_PERIODS = 5
GAIN_LEVELS = 3
BAND_TOLERANCE = 0.03

# Detector runs. Each decision follows a cycle with div 200 ps late, so the
# BBPD starts every decision from the same state, as in the pfdbbpd bench.
# Three runs narrow the zeros: two end codes, three codes about the PFD zero,
# then the two nearest codes.
DETECTOR_PERIOD = 4e-9
PRESET_SKEW = 200e-12
END_CODES = (0, 15)
COARSE_SPAN = 150e-12
COARSE_STEP = 30e-12
MID_SPAN = 20e-12
MID_STEP = 8e-12
FINE_SPAN = 3e-12
FINE_STEP = 1e-12

# locked pump run
LOCK_CYCLES = 8
FOURIER_CYCLES = 3

# Pump code as the logic's trim sets it. The trim counts divided cycles with
# the pump forced up and then down at trim_model.K_TRIM, and aims at
# Icp Rp Kvp = 2 pi BANDWIDTH_HZ N. The bench reads Icp at K_TRIM from
# operating points with the real bias, vp held at Vcm and the pump forced
# through the PFD, turns it with Rp and Kvp into those counts, and applies the
# logic's own division. Icp at the code it sets is read again as a check.
BANDWIDTH_HZ = 3.3e6
CODES = 32
RP_CODE = 15
RP_SWING_V = 0.2


def fail(message):
    print(f"pump: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def crossings(time, value, threshold, rising):
    """Interpolated times where `value` crosses `threshold` in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform needs equal time and value arrays of two or more points")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) > 0):
        raise MeasureError("waveform holds a non-finite value or a time that does not increase")
    above = value >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def pulse_widths(time, value, threshold, starts, period):
    """Width of the first pulse inside each window [start, start + period)."""
    rises = crossings(time, value, threshold, True)
    falls = crossings(time, value, threshold, False)
    widths = []
    for start in starts:
        rise = rises[(rises >= start) & (rises < start + period)]
        if rise.size == 0:
            raise MeasureError(f"no pulse in the window at {start * 1e9:.2f} ns")
        fall = falls[(falls > rise[0]) & (falls < start + period)]
        if fall.size == 0:
            raise MeasureError(f"pulse at {rise[0] * 1e9:.2f} ns does not end in its window")
        widths.append(fall[0] - rise[0])
    return np.array(widths)


def pfd_zero(skews, excess):
    """Skew at which UP and DN widths are equal, from a straight-line fit.

    skew is div's edge minus ref's edge, and excess is UP's width minus DN's,
    so the fit must rise with a gain near one.
    """
    skews = np.asarray(skews, dtype=float)
    excess = np.asarray(excess, dtype=float)
    if skews.size < 2 or skews.shape != excess.shape or np.ptp(skews) == 0:
        raise MeasureError("the PFD fit needs two or more distinct skews with one excess each")
    gain, offset = np.polyfit(skews, excess, 1)
    if not 0.5 < gain < 1.5:
        raise MeasureError(f"PFD gain {gain:.2f} is not near one: dead zone or missing pulse")
    return -offset / gain


def bbpd_zero(skews, levels, threshold):
    """Skew at which the BBPD decision changes, from an even ascending ramp.

    early is high while div leads the zero, so the ramp must start early and
    end late. Within about a picosecond of the zero a transient can return
    one decision out of order, so the zero is taken from the count of early
    decisions, which equals the midpoint of the change when there is no such
    bounce. More than one bounce fails.
    """
    skews = np.asarray(skews, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if skews.size < 2 or skews.shape != levels.shape:
        raise MeasureError("the BBPD ramp needs two or more skews with one level each")
    steps = np.diff(skews)
    if not np.all(steps > 0) or np.ptp(steps) > 1e-3 * steps[0] or not np.all(np.isfinite(levels)):
        raise MeasureError("the BBPD ramp must ascend in even steps and hold finite levels")
    early = levels > threshold
    changes = np.count_nonzero(early[:-1] != early[1:])
    if not early[0] or early[-1] or changes > 3:
        raise MeasureError("the BBPD decision does not change from early to late in the ramp")
    return skews[0] - steps[0] / 2 + steps[0] * np.count_nonzero(early)


def nearest_code(zeros, target):
    """Trim code whose zero lies nearest the target (the lower code on a tie)."""
    if not zeros:
        raise MeasureError("no BBPD zero to choose from")
    return min(sorted(zeros), key=lambda code: abs(zeros[code] - target))


def fourier_amplitude(time, value, frequency, start, cycles):
    """Amplitude of the `frequency` component over whole cycles from `start`."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = start + cycles / frequency
    if cycles < 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("Fourier window needs a whole cycle and matching arrays")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError("waveform does not cover the Fourier window")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) > 0):
        raise MeasureError("waveform holds a non-finite value or a time that does not increase")
    # resample on a fine uniform grid, so that uneven steps weigh correctly
    points = max(2000 * cycles, 4 * time.size)
    grid = start + (stop - start) * np.arange(points) / points
    sample = np.interp(grid, time, value)
    # A slow drift of vp would leak into the tone. The chord between the
    # window's ends carries the drift alone, because whole cycles start and end
    # at the same phase, so it is taken out.
    ends = np.interp([start, stop], time, value)
    sample = sample - (ends[0] + (ends[1] - ends[0]) * (grid - start) / (stop - start))
    phase = 2 * np.pi * frequency * grid
    real = 2 * np.mean(sample * np.cos(phase))
    imaginary = 2 * np.mean(sample * np.sin(phase))
    return float(np.hypot(real, imaginary))


def kvp_from_windows(freq, step, first_low=True):
    """Oscillator gain from equally spaced windows that alternate vp low and high.

    The second difference of three windows removes a straight-line drift and
    keeps twice the step's frequency change. The third difference of four
    removes a drift up to a quadratic and keeps four times the change.
    """
    if len(freq) not in (3, 4) or step <= 0 or not all(np.isfinite(freq)):
        raise MeasureError("the gain needs three or four window frequencies and a positive step")
    if len(freq) == 3:
        kvp = (-freq[0] + 2 * freq[1] - freq[2]) / (2 * step)
    else:
        kvp = (-freq[0] + 3 * freq[1] - 3 * freq[2] + freq[3]) / (4 * step)
    if not first_low:
        kvp = -kvp
    if kvp <= 0:
        raise MeasureError(f"the ring slows as vp rises (Kvp {kvp / 1e9:.3f} GHz/V)")
    return kvp


def channel_bands(bands, freqs, targets):
    """Fitted frequency of every band, and the band nearest each target."""
    if not all(np.isfinite(freqs)):
        raise MeasureError("the band scan holds a frequency that is not finite")
    every = ring_char.band_fit(bands, freqs)
    return every, [ring_char.nearest_band(every, target) for target in targets]


def channel_gains(edges, starts, bands, every):
    """Kvp, mean frequency and drift of each band held for GAIN_LEVELS windows.

    The windows come in the order of `bands`, and vp alternates from the
    first window, which is low. A band whose mean strays from the scan's fit
    (`every`) by more than BAND_TOLERANCE was not the one switched in.
    """
    if not bands or len(starts) != GAIN_LEVELS * len(bands):
        raise MeasureError(f"the gain run needs {GAIN_LEVELS} windows for every band")
    gains = []
    for k, band in enumerate(bands):
        first = GAIN_LEVELS * k
        freq = [measure.mean_frequency(edges, start, start + GAIN_WINDOW, GAIN_PERIODS)
                for start in starts[first:first + GAIN_LEVELS]]
        # at vcm, as much low as high
        middle = float(np.mean(freq[::2]) + np.mean(freq[1::2])) / 2
        if abs(middle / every[band] - 1) > BAND_TOLERANCE:
            raise MeasureError(f"band {band} runs at {middle / 1e9:.4f} GHz in the gain run, "
                               f"not near its fit of {every[band] / 1e9:.4f} GHz")
        kvp = kvp_from_windows(freq, KVP_STEP_V, first_low=first % 2 == 0)
        gains.append((kvp, middle, freq[2] - freq[0]))
    return gains


def trim_numerator():
    """The trim's integer numerator for 2 pi BANDWIDTH_HZ N, as the logic holds it."""
    numerator = round(32 * 2 * math.pi * BANDWIDTH_HZ * 2 * trim_model.WINDOW_CYCLES / REF_HZ)
    if numerator != trim_model.TARGET_NUMERATOR:
        raise MeasureError(f"the bench's target gives a numerator of {numerator}, "
                           f"the logic's trim holds {trim_model.TARGET_NUMERATOR}")
    return numerator


def icp_table(idle, up, down):
    """Forced UP and DN currents by code, each less the idle current.

    Every argument maps a code to the current out of the pump in that state.
    The currents must rise with the code, so a swapped bit or sign fails.
    """
    codes = sorted(idle)
    if not codes or set(up) != set(codes) or set(down) != set(codes):
        raise MeasureError("the pump table needs idle, up and down currents at the same codes")
    values = [idle[c] for c in codes] + [up[c] for c in codes] + [down[c] for c in codes]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("the pump table holds a current that is not finite")
    table = {code: (up[code] - idle[code], idle[code] - down[code]) for code in codes}
    for side, name in ((0, "UP"), (1, "DN")):
        icp = [table[code][side] for code in codes]
        if icp[0] <= 0 or not all(later > earlier for earlier, later in zip(icp, icp[1:])):
            raise MeasureError(f"the forced {name} current does not rise from above zero "
                               "with the code")
    return table


def forced(table, code):
    if code not in table:
        raise MeasureError(f"the pump table holds no currents at code {code}")
    return table[code]


def trim_counts(table, rp_ohm, kvp_hz_per_v, n_div):
    """Divided cycles the trim counts with the pump forced up and down at K_TRIM."""
    if rp_ohm <= 0 or kvp_hz_per_v <= 0:
        raise MeasureError("Rp and Kvp must be positive")
    icp_up, icp_down = forced(table, trim_model.K_TRIM)
    locked = n_div * REF_HZ
    return (trim_model.divider_count(locked + kvp_hz_per_v * rp_ohm * icp_up, n_div, REF_HZ),
            trim_model.divider_count(locked - kvp_hz_per_v * rp_ohm * icp_down, n_div, REF_HZ))


def pump_code(table, rp_ohm, kvp_hz_per_v, n_div=N_DIV):
    """Code that the trim sets, that code before clamping, and the two counts."""
    counts = trim_counts(table, rp_ohm, kvp_hz_per_v, n_div)
    difference = counts[0] - counts[1]
    if difference <= 0:
        raise MeasureError(f"the forced counts {counts[0]} and {counts[1]} leave no "
                           "positive difference")
    # the logic's restoring division
    plus_one = (trim_numerator() * (trim_model.K_TRIM + 1) + 16 * difference) // (32 * difference)
    return min(max(plus_one - 1, 0), CODES - 1), plus_one - 1, counts


def landed_gain(table, code, rp_ohm, kvp_hz_per_v, n_div):
    """Icp at the code and Icp Rp Kvp as a share of the trim's target."""
    icp = sum(forced(table, code)) / 2
    return icp, icp * rp_ohm * kvp_hz_per_v / (2 * math.pi * BANDWIDTH_HZ * n_div)


def spur_dbc(kvp_hz_per_v, v1, reference_hz=REF_HZ):
    """Narrow-band FM sideband of a vp ripple of amplitude v1 at the reference."""
    if kvp_hz_per_v <= 0 or v1 <= 0:
        raise MeasureError("Kvp and the ripple amplitude must be positive")
    return 20 * math.log10(kvp_hz_per_v * v1 / (2 * reference_hz))


def read_wrdata(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read waveform file {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bits(code, count):
    return [(code >> k) & 1 for k in range(count)]


def register_bits(name, value, count, node):
    """Static register outputs through the kit's buffers."""
    return "\n".join(f"V{name}{k} {name}{k}_src 0 {{vddl*{bit}}}\n"
                      f"XR{name}{k} {node}{k} {name}{k}_src vddl 0 sg13g2_buf_1"
                      for k, bit in enumerate(bits(value, count)))


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def clock_points(edges, high, level):
    """Real-edged pulses from the rising-edge times, each `high` long."""
    points = [(0.0, "0")]
    for edge in edges:
        points += [(edge, "0"), (edge + EDGE, level),
                   (edge + high, level), (edge + high + EDGE, "0")]
    return points


def detector_deck(skews, codes, period):
    """ref and div through refbuf into the PFD and BBPD.

    Every measured cycle (skew, code) follows a preset cycle at PRESET_SKEW
    with the same code. Returns the measured cycles' reference edges.
    """
    first = 2e-9
    cycle_skews = [PRESET_SKEW]
    cycle_codes = [codes[0]]
    for skew, code in zip(skews, codes):
        cycle_skews += [PRESET_SKEW, skew]
        cycle_codes += [code, code]
    refs = [first + k * period for k in range(len(cycle_skews))]
    divs = [ref + skew for ref, skew in zip(refs, cycle_skews)]
    high = period / 2
    ref = pwl(clock_points(refs, high, "{vddl}"))
    div = pwl(clock_points(divs, high, "{vddl}"))
    # trim bits change while both inputs are low, ahead of their cycle
    code_lines = []
    for bit in range(4):
        points = [(0.0, f"{{vddl*{bits(cycle_codes[0], 4)[bit]}}}")]
        for k in range(1, len(cycle_codes)):
            change = refs[k - 1] + 0.75 * period
            points += [(change, points[-1][1]),
                       (change + 50e-12, f"{{vddl*{bits(cycle_codes[k], 4)[bit]}}}")]
        code_lines.append(f"Vd{bit} d{bit} 0 {pwl(points)}")
    stop = refs[-1] + period
    return refs[2::2], stop, f"""
.option klu
Vvddl vddl 0 {{vddl}}
Vvdda vdda 0 {{vdd}}
Vref refsrc 0 {ref}
Vdiv divsrc 0 {div}
Rref refsrc refin {SOURCE_OHM}
Rdiv divsrc divin {SOURCE_OHM}
{chr(10).join(code_lines)}
Xrefbuf refin ref vddl 0 refbuf
Xdivbuf divin div vddl 0 refbuf
Xpfd ref div 0 0 up dn vddl 0 pfd
Xbbpd ref div d0 d1 d2 d3 early vddl 0 bbpd
Xlvl up dn upp upn dnp dnn vddl vdda 0 lvl_up
Cupp upp 0 20f
Cupn upn 0 20f
Cdnp dnp 0 20f
Cdnn dnn 0 20f
Xlogck logck ref vddl 0 sg13g2_buf_1
Xlogin logear early vddl 0 sg13g2_buf_1
""", f"tran 2p {stop:.6e} 0 20p\nwrdata detector.dat v(up) v(dn) v(early)"


BIAS = """
XBIAS ibcp ibgm ibring ibaux0 ibaux1 ibaux2 ibaux3 ibdiv0 ibdiv1 ibc2c
+ ibspine0 ibspine1 ibspine2 ibspine3 ibdum1 ibdum2 ibdum3 vdda 0 bias
"""

# copies of each block's input diode, for bias outputs whose block is left out
DIODES = {
    "ibcp":    "w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u",
    "ibdiv":   "w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u",
    "ibc2c":   "w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u",
    "ibaux":   "w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u",
    "ibspine": "w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u",
    "ibdum":   "w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u",
}


def bias_diodes(nodes):
    return "\n".join(f"XMD_{node} {node} {node} 0 0 sg13_hv_nmos {DIODES[node.rstrip('0123')]}"
                     for node in nodes)


STATES = {"idle": (0, 0), "up": (1, 0), "down": (0, 1)}


def icp_deck(vcm):
    """Bias, PFD, lvl_up and pump, vp held at vcm, for the forced operating points."""
    unused = ["ibdiv0", "ibdiv1", "ibc2c"] + [f"ibaux{k}" for k in range(4)] + \
             [f"ibspine{k}" for k in range(4)] + [f"ibdum{k}" for k in range(1, 4)]
    return f"""
VDDA vdda 0 {{vdd}}
VDDL vddl 0 {{vddl}}
{BIAS}
{bias_diodes(unused)}
Vref ref 0 0
Vdiv div 0 0
Vfu fu 0 0
Vfd fd 0 0
{chr(10).join(f"Vt{k} t{k} 0 0" for k in range(5))}
Xpfd ref div fu fd up dn vddl 0 pfd
Xlvl up dn upp upn dnp dnn vddl vdda 0 lvl_up
Xcp upp upn dnp dnn t0 t1 t2 t3 t4 vp ibcp vdda 0 cp
{gm_load()}
Vvp vp 0 {vcm:.6f}
"""


def icp_control(vcm, vddl, codes, rp=False):
    """Idle, UP and DN currents at each code, and Rp about vcm at RP_CODE first."""
    def code_lines(code):
        return [f"alter vt{k} dc = {vddl * bit}" for k, bit in enumerate(bits(code, 5))]

    lines = []
    if rp:
        lines += code_lines(RP_CODE)
        for name, volts in (("rp_low", vcm - RP_SWING_V), ("rp_high", vcm + RP_SWING_V)):
            lines += [f"alter vvp dc = {volts:.6f}", "op", f"let {name} = i(vvp)",
                      f"print {name}"]
        lines.append(f"alter vvp dc = {vcm:.6f}")
    for code in codes:
        lines += code_lines(code)
        for state, (up, down) in STATES.items():
            lines += [f"alter vfu dc = {vddl * up}", f"alter vfd dc = {vddl * down}", "op",
                      f"let {state}_{code} = i(vvp)", f"print {state}_{code}"]
    return "\n".join(lines)


def figure(output, name):
    """A printed figure, or a MeasureError when it is missing or not a number."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not match:
        raise MeasureError(f"{name} not found in the ngspice output")
    try:
        number = float(match.group(1))
    except ValueError:
        raise MeasureError(f"{name} reads {match.group(1)!r}, not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def rp_figure(output):
    """Rp from the idle pump's current out at the two held vp levels."""
    low, high = figure(output, "rp_low"), figure(output, "rp_high")
    # the current out of the pump falls as the held vp rises
    if low <= high:
        raise MeasureError("the pump's current does not fall as vp rises")
    return 2 * RP_SWING_V / (low - high)


def table_figures(output, codes):
    """Forced UP and DN currents of the codes from the run's output."""
    idle, up, down = ({code: figure(output, f"{state}_{code}") for code in codes}
                      for state in STATES)
    return icp_table(idle, up, down)


def pump_table(folder, header, netlist, vcm, vddl, codes=(), title="pump"):
    """Rp and the forced currents at K_TRIM and `codes`, and the run's CPU time.

    Every operating point starts afresh and takes about a CPU second, so the
    run visits only the codes it is given.
    """
    codes = sorted({trim_model.K_TRIM, *codes})
    output, cpu = run(folder, "icp", header, netlist, icp_deck(vcm),
                      icp_control(vcm, vddl, codes, rp=True), title=title)
    return rp_figure(output), table_figures(output, codes), cpu


def check_table(folder, header, netlist, vcm, vddl, codes, title="pump"):
    """Forced currents at `codes` alone, and the run's CPU time."""
    codes = sorted(set(codes))
    output, cpu = run(folder, "icp_check", header, netlist, icp_deck(vcm),
                      icp_control(vcm, vddl, codes), title=title)
    return table_figures(output, codes), cpu


def gain_schedule(bands, vcm):
    """Band and vp changes of the gain run, its window starts and its stop.

    vp steps before every window, low first, and each band switches in with
    the step before its first window.
    """
    low, high = vcm - KVP_STEP_V / 2, vcm + KVP_STEP_V / 2
    interval = GAIN_SETTLE + GAIN_WINDOW
    band_steps, vp_steps, starts = [], [], []
    for k, band in enumerate(bands):
        for level in range(GAIN_LEVELS):
            window = GAIN_LEVELS * k + level
            change = window * interval
            if level == 0:
                band_steps.append((change, band))
            vp_steps.append((change, high if window % 2 else low))
            starts.append(change + GAIN_SETTLE)
    return band_steps, vp_steps, starts, starts[-1] + GAIN_WINDOW


def gm_load():
    """ring_tune on vp, its tail and Gm gate lines loaded by their wires alone."""
    return """* ring_tune as the load on vp, on the bias's ibring
Xgm vp ibgm ibring gmsum gmnd gmngt gmgb vdda 0 ring_tune
Cgmngt gmngt 0 36f
Cgmgb gmgb 0 36f
Cgmnd gmnd 0 36f
Cgmsum gmsum 0 30f"""


def lock_deck(skew, code, trim):
    """refbuf, PFD, lvl_up, pump and BBPD at lock, div `skew` after ref."""
    refs = [2e-9 + k * PERIOD for k in range(LOCK_CYCLES + 1)]
    ref = pwl(clock_points(refs, PERIOD / 2, "{vddl}"))
    div = pwl(clock_points([t + skew for t in refs], PERIOD / 2, "{vddl}"))
    icp = bits(code, 5)
    trims = bits(trim, 4)
    tbits = "\n".join(f"Vt{k} t{k} 0 {{vddl*{icp[k]}}}" for k in range(5))
    dbits = "\n".join(f"Vd{k} d{k} 0 {{vddl*{trims[k]}}}" for k in range(4))
    return refs, f"""
VDDA vdda 0 {{vdd}}
VDDL vddl 0 {{vddl}}
{BIAS}
XMDD0 ibdiv0 ibdiv0 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMDD1 ibdiv1 ibdiv1 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMDC2 ibc2c ibc2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u
{chr(10).join(f"XMDA{k} ibaux{k} ibaux{k} 0 0 sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u" for k in range(4))}
{chr(10).join(f"XMDS{k} ibspine{k} ibspine{k} 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u" for k in range(4))}
{chr(10).join(f"XMDU{k} ibdum{k} ibdum{k} 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u" for k in range(1, 4))}
Vref refsrc 0 {ref}
Vdiv divsrc 0 {div}
Rref refsrc refin {SOURCE_OHM}
Rdiv divsrc divin {SOURCE_OHM}
{tbits}
{dbits}
Xrefbuf refin ref vddl 0 refbuf
Xdivbuf divin div vddl 0 refbuf
Xpfd ref div 0 0 up dn vddl 0 pfd
Xlvl up dn upp upn dnp dnn vddl vdda 0 lvl_up
Xcp upp upn dnp dnn t0 t1 t2 t3 t4 vp ibcp vdda 0 cp
Xbbpd ref div d0 d1 d2 d3 early vddl 0 bbpd
Xlogck logck ref vddl 0 sg13g2_buf_1
Xlogin logear early vddl 0 sg13g2_buf_1
{gm_load()}
"""


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run(folder, name, header, netlist, body, control, title="pump"):
    deck = folder / f"{name}.sp"
    cells = Path(netlist).read_text()
    missing = [cell for cell in ("sg13g2_buf_1", "sg13g2_inv_1")
               if f".subckt {cell} " not in cells]
    kit_cells = f".include {STDCELLS}\n" if missing else ""
    deck.write_text(f"{title} {name}\n.include {header}\n.include {netlist}\n{kit_cells}{body}\n"
                    f".control\nset num_threads=1\n{control}\n.endc\n.end\n")
    log = folder / f"{name}.log"
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as out:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            fail(f"{name}: ngspice ran past {TIMEOUT_S} s")
    output = log.read_text(errors="replace")
    if failed(result.returncode, output):
        fail(f"{name}: ngspice failed, see {log}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    return output, cpu


def failed(returncode, output):
    """An ngspice run that stopped, or whose co-simulation did not load.

    d_cosim only warns when it cannot open its image and runs on with every
    output held low, so those warnings count as a failure too.
    """
    return returncode != 0 or bool(re.search(
        r"^Error|simulation\(s\) aborted|could not be simulated|"
        r"Unable to open input file|mismatched XSPICE/co-simulator", output, re.M))


def value(output, name):
    """A printed measure, which ngspice leaves at -1 when it failed."""
    number = figure(output, name)
    if number == -1:
        raise MeasureError(f"{name} was not measured")
    return number


def environment(name, stop=None):
    text = os.environ.get(name)
    if not text:
        (stop or fail)(f"{name} is not set; run this bench through signoff")
    return text


def bench_inputs(stop=None):
    """Corner, run folder, header and netlist that signoff hands a bench."""
    corner = environment("SIGNOFF_CORNER", stop)
    folder = Path(environment("SIGNOFF_DIR", stop))
    header = environment("SIGNOFF_HEADER", stop)
    netlist = environment("SIGNOFF_NETLIST", stop)
    for path in (header, netlist):
        if not Path(path).is_file():
            (stop or fail)(f"missing input file {path}")
    return corner, folder, header, netlist


def spiceinit(folder):
    osdi = KIT / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner, folder, header, netlist = bench_inputs()
    vddl = float(environment("SIGNOFF_VDDL"))
    vdd = float(environment("SIGNOFF_VDD"))
    half = vddl / 2
    spiceinit(folder)
    cpu = {}

    try:
        # Rp and the forced currents at the trim's code
        vcm = vdd / 2
        rp, table, cpu["icp"] = pump_table(folder, header, netlist, vcm, vddl)

        # bands nearest each channel at the scan's code
        targets = [n * REF_HZ for n in CHANNELS]
        scan_bands, scan_freqs, cpu["scan"] = ring_char.scan(folder, header, netlist, vcm)
        every, bands = channel_bands(scan_bands, scan_freqs, targets)

        # Kvp of both bands in one run, start-up and switch drift taken out
        band_steps, vp_steps, starts, stop = gain_schedule(bands, vcm)
        body = ring_char.ring_body(band_steps, [(0.0, ring_char.BASE_CODE)], vp_steps)
        _, cpu["kvp"] = run(folder, "kvp", header, netlist, body,
                            f"tran {ring_char.STEP} {stop:.6e} 0 {ring_char.STEP}\n"
                            "wrdata kvp.dat v(p0,n0)")
        time, (ring,) = measure.read_wrdata(folder / "kvp.dat", 1)
        gains = channel_gains(measure.rising_edges(time, ring, 0.0), starts, bands, every)
        channels = {}
        for n, band, (kvp, middle, drift) in zip(CHANNELS, bands, gains):
            code, code_raw, counts = pump_code(table, rp, kvp, n)
            channels[n] = {"band": band, "kvp": kvp, "middle": middle, "drift": drift,
                           "code": code, "code_raw": code_raw, "counts": counts}

        # Icp at the codes the trim sets, and the gain it lands on
        checked, cpu["icp_check"] = check_table(folder, header, netlist, vcm, vddl,
                                                [c["code"] for c in channels.values()])
        for n, channel in channels.items():
            channel["icp"], channel["share"] = landed_gain(checked, channel["code"], rp,
                                                           channel["kvp"], n)
        kvp, code = channels[N_DIV]["kvp"], channels[N_DIV]["code"]

        trim_figures = bbpd_trim(folder, header, netlist, half, cpu)
        trim, skew = trim_figures["trim"], trim_figures["skew"]
        pfd_fine, pfd_coarse = trim_figures["pfd_fine"], trim_figures["pfd_coarse"]
        zeros, offset, lsb = trim_figures["zeros"], trim_figures["offset"], trim_figures["lsb"]

        # locked pump with that skew
        refs, body = lock_deck(skew, code, trim)
        stop = refs[-1]
        output, cpu["lock"] = run(folder, "lock", header, netlist, body,
                                  f"tran 2p {stop:.6e} 0 20p\nwrdata lock.dat v(vp)")
        time, (vp,) = read_wrdata(folder / "lock.dat", 1)
        first = refs[-1 - 2 * FOURIER_CYCLES] - EDGE
        v1_early = fourier_amplitude(time, vp, REF_HZ, first, FOURIER_CYCLES)
        v1 = fourier_amplitude(time, vp, REF_HZ, first + FOURIER_CYCLES * PERIOD,
                               FOURIER_CYCLES)
        if abs(v1 - v1_early) > 0.1 * v1 + 1e-6:
            fail(f"vp ripple not steady: {v1_early * 1e6:.2f} then {v1 * 1e6:.2f} uV")
        spur = spur_dbc(kvp, v1)
    except MeasureError as error:
        fail(str(error))

    print(f"rp_kohm = {rp / 1e3:.4f}")
    print(f"icp_trim_up_ua = {table[trim_model.K_TRIM][0] * 1e6:.3f}")
    print(f"icp_trim_down_ua = {table[trim_model.K_TRIM][1] * 1e6:.3f}")
    for band, freq in zip(scan_bands, scan_freqs):
        print(f"scan_band{band}_ghz = {freq / 1e9:.4f}")
    for n, channel in channels.items():
        band = channel["band"]
        print(f"band_{n} = {band}")
        print(f"ring_{n}_ghz = {channel['middle'] / 1e9:.4f}")
        print(f"ring_{n}_fit_ghz = {every[band] / 1e9:.4f}")
        print(f"ring_drift_{n}_mhz = {channel['drift'] / 1e6:.2f}")
        print(f"kvp_{n}_ghz_per_v = {channel['kvp'] / 1e9:.4f}")
        print(f"icp_code_{n} = {channel['code']}")
        print(f"icp_code_{n}_unclamped = {channel['code_raw']}")
        print(f"trim_count_up_{n} = {channel['counts'][0]}")
        print(f"trim_count_down_{n} = {channel['counts'][1]}")
        print(f"icp_{n}_ua = {channel['icp'] * 1e6:.2f}")
        print(f"trim_gain_{n} = {channel['share']:.4f}")
    print(f"pfd_zero_ps = {pfd_fine * 1e12:.2f}")
    print(f"pfd_zero_coarse_ps = {pfd_coarse * 1e12:.2f}")
    print(f"bbpd_zero_code0_ps = {zeros[0] * 1e12:.2f}")
    print(f"bbpd_zero_code15_ps = {zeros[15] * 1e12:.2f}")
    print(f"trim_lsb_ps = {lsb * 1e12:.2f}")
    print(f"trim_code = {trim}")
    print(f"offset_ps = {offset * 1e12:.2f}")
    print(f"v1_uv = {v1 * 1e6:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    print(f"pump {corner}: done")


def bbpd_trim(folder, header, netlist, half, cpu):
    """PFD zero and BBPD zeros, coarse then finer about the chosen codes."""
    ramp = np.arange(-COARSE_SPAN, COARSE_SPAN + COARSE_STEP / 2, COARSE_STEP)
    plan = [(skew, trim) for trim in END_CODES for skew in ramp]
    pfd_coarse, zeros, cpu["coarse"] = detector_run(folder, "coarse", header, netlist,
                                                    half, plan)
    slope = (zeros[15] - zeros[0]) / 15
    if slope >= 0:
        raise MeasureError("the BBPD trim does not move the zero earlier with code")
    guess = int(round((pfd_coarse - zeros[0]) / slope))
    codes = sorted({min(max(c, 0), 15) for c in (guess - 1, guess, guess + 1)})
    ramp = np.arange(-MID_SPAN, MID_SPAN + MID_STEP / 2, MID_STEP)
    plan = [(zeros[0] + slope * trim + skew, trim) for trim in codes for skew in ramp]
    pfd_mid, mid_zeros, cpu["mid"] = detector_run(folder, "mid", header, netlist,
                                                  half, plan)
    ranked = sorted(mid_zeros, key=lambda code: abs(mid_zeros[code] - pfd_mid))[:2]
    ramp = np.arange(-FINE_SPAN, FINE_SPAN + FINE_STEP / 2, FINE_STEP)
    plan = [(mid_zeros[trim] + skew, trim) for trim in sorted(ranked) for skew in ramp]
    pfd_fine, fine_zeros, cpu["fine"] = detector_run(folder, "fine", header, netlist,
                                                     half, plan)
    trim = nearest_code(fine_zeros, pfd_fine)
    # zeros fall as the code rises, so an edge code is the nearest only
    # if the PFD zero lies on the inner side of its zero
    if (trim == min(codes) > 0 and fine_zeros[trim] < pfd_fine) or \
            (trim == max(codes) < 15 and fine_zeros[trim] > pfd_fine):
        raise MeasureError(f"a code beyond {trim} may lie nearer the PFD zero")
    skew = fine_zeros[trim]
    return {
        "trim": trim,
        "skew": skew,
        "pfd_fine": pfd_fine,
        "pfd_coarse": pfd_coarse,
        "zeros": zeros,
        "offset": skew - pfd_fine,
        "lsb": abs(mid_zeros[codes[-1]] - mid_zeros[codes[0]]) / max(codes[-1] - codes[0], 1),
    }


def detector_run(folder, name, header, netlist, threshold, plan):
    """One detector run: the PFD zero from every cycle, BBPD zeros by code."""
    skews = [p[0] for p in plan]
    codes = [p[1] for p in plan]
    refs, _, body, control = detector_deck(skews, codes, DETECTOR_PERIOD)
    _, cpu = run(folder, name, header, netlist, body, control.replace(
        "detector.dat", f"{name}.dat"))
    time, (up, dn, early) = read_wrdata(folder / f"{name}.dat", 3)
    # windows open ahead of the earlier of the two edges of each cycle
    starts = np.array(refs) + min(min(skews), 0) - EDGE
    if max(skews) >= DETECTOR_PERIOD / 2 - 4 * EDGE:
        raise MeasureError("a skew does not fit its detector cycle")
    w_up = pulse_widths(time, up, threshold, starts, DETECTOR_PERIOD)
    w_dn = pulse_widths(time, dn, threshold, starts, DETECTOR_PERIOD)
    pfd = pfd_zero(skews, w_up - w_dn)
    # early is read just before the next reference edge
    levels = np.interp(np.array(refs) + 0.9 * DETECTOR_PERIOD, time, early)
    zeros = {}
    for trim in sorted(set(codes)):
        index = [k for k in range(len(plan)) if codes[k] == trim]
        zeros[trim] = bbpd_zero([skews[k] for k in index], levels[index], threshold)
    return pfd, zeros, cpu


if __name__ == "__main__":
    main()
