# ==============================================================================
# characterise.py          block figures of one corner for the model and loop
# ==============================================================================
"""Ring, pump, detector, bias and noise figures measured on transistors."""

import math
import sys
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError
import osc_post
import spice_run
from spice_run import BIAS, ROOT, bias_diodes, bits, figure, gm_load, pwl, read_wrdata, value

sys.path.insert(0, str(ROOT / "model"))
from arnica import trim as trim_model  # noqa: E402
from arnica.blocks import SENSITIVITY_MAX  # noqa: E402

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

REF_HZ = 100e6
CHANNELS = (28, 32)
CODES = 32
BANDS = 32
EDGE = 60e-12
SOURCE_OHM = 50
STEP = "5p"

# ring: tail codes, vp step and the bands of the scan
BASE_CODE = 15
STEP_CODE = 19
TUNING_CODES = (3, 15, 27)
KVP_STEP_V = 0.1
SCAN_BANDS = (16, 4, 10, 22, 28)

# The last read, taken as the settled Kvp, comes 12 ns after the vp step
# rather than 20 ns to save ring time. The gain still rises by 0.2 to 0.7%
# from 12 to 20 ns at every corner, which is left out.
KVP_READS = (0.5e-9, 1e-9, 2e-9, 3e-9, 5e-9, 10e-9, 12e-9)

# The ring starts within PREROLL of its kick. A scan window follows each band
# switch by SCAN_SETTLE, which is enough to rank the bands. The tuning run
# opens its windows SETTLE after a band switch, and holds each vp level a
# little longer than the last read so that no read period spans the next step.
# Every window closes GUARD before the next change, because a period that
# spans a band or vp edge reads neither state.
PREROLL = 7e-9
GUARD = 0.3e-9
WINDOW = 2.2e-9
SCAN_WINDOW = 3e-9
MIN_PERIODS = 4
SCAN_SETTLE = 3e-9
SETTLE = 5e-9
BASE_SPAN = 0.6e-9
BASE_GUARD = 0.2e-9
HOLD = 12.6e-9
GAIN_PREROLL = 9e-9

# The pump bench's gain run stops with a time step too small in a VBIC device
# at ss with a 5 ps cap (in the bias, 0.31 ns after the kick) and with a 4 ps
# cap (in an aux buffer, at the run's end), so it caps its step at 3 ps.
GAIN_STEP = "3p"

# the needed code must leave the EFM3 room on both sides
CODE_MARGIN = 8
BAND_TRIES = 3

# a drift run 10 K from the corner's temperature, towards room temperature
DRIFT_KELVIN = 10

# tail pole: the osc bench's own run, ring on vddl, code stepped at POLE_STEP_S
POLE_STEP_S = 2e-9
POLE_STOP_S = 94e-9

# pump
RP_CODE = 15
RP_SWING_V = 0.2
TABLE_CODES = (0, 3, 15, 31)
STATES = {"idle": (0, 0), "up": (1, 0), "down": (0, 1)}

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

# bias from power-up, with the bias bench's steps
BIAS_RAMP_START = 10e-9
BIAS_RAMP = 100e-9
BIAS_STOP = 600e-6
BIAS_TOLERANCE = 1e-3

# noise grid, five points a decade
NOISE_GRID = tuple(float(f) for f in np.logspace(3, 8, 26))


# ------------------------------------------------------------------------------
# Edge and frequency measures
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


def period_frequencies(time, value):
    """Frequency of every whole period, dated at its middle.

    Periods run from rising to rising and from falling to falling crossing of
    zero, so a period is read every half cycle and the duty cycle drops out.
    """
    dates, freqs = [], []
    for rising in (True, False):
        edges = crossings(time, value, 0.0, rising)
        if edges.size < 2:
            raise MeasureError("the ring does not oscillate")
        dates.append((edges[1:] + edges[:-1]) / 2)
        freqs.append(1 / np.diff(edges))
    dates, freqs = np.concatenate(dates), np.concatenate(freqs)
    order = np.argsort(dates)
    return dates[order], freqs[order]


def window_frequency(edges, start, stop):
    return measure.mean_frequency(edges, start, stop, MIN_PERIODS)


def mean_between(dates, freqs, start, stop):
    inside = (dates >= start) & (dates <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no ring period between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.mean(freqs[inside]))


def frequency_at(dates, freqs, when):
    if not dates[0] <= when <= dates[-1]:
        raise MeasureError(f"no ring period read at {when * 1e9:.2f} ns")
    return float(np.interp(when, dates, freqs))


def step_response(dates, freqs, up, down, reads, step_v):
    """Kvp read at `reads` after a vp step up at `up` and down at `down`.

    Each step is read against the frequency just before it, and the two
    directions are subtracted, so a drift that is straight over a read span
    drops out. Returns Kvp at every read and the first read of each direction
    alone, whose sign shows a wrong-way start.
    """
    reads = np.asarray(reads, dtype=float)
    if step_v <= 0 or reads.size < 2 or not np.all(np.diff(reads) > 0) or reads[0] <= 0:
        raise MeasureError("the step response needs a positive step and rising read times")
    if down - up <= reads[-1] + BASE_GUARD:
        raise MeasureError("the vp step down comes before the last read of the step up")
    changes = []
    for step in (up, down):
        base = mean_between(dates, freqs, step - BASE_SPAN, step - BASE_GUARD)
        changes.append(np.array([frequency_at(dates, freqs, step + read) for read in reads])
                       - base)
    rise, fall = changes
    kvp = (rise - fall) / (2 * step_v)
    first = (rise[0] / step_v, -fall[0] / step_v)
    if not kvp[-1] > 0:
        raise MeasureError(f"the ring slows as vp rises (Kvp {kvp[-1] / 1e9:.3f} GHz/V "
                           f"{reads[-1] * 1e9:.1f} ns after the step)")
    return kvp, first


def kvp_shares(kvp, reads=KVP_READS):
    """Read times and Kvp at each as a share of the last."""
    kvp = [float(k) for k in kvp]
    if len(kvp) != len(reads) or not kvp[-1] > 0:
        raise MeasureError("the step response needs one Kvp a read time, the last positive")
    return [float(t) for t in reads], [k / kvp[-1] for k in kvp]


def band_fit(bands, freqs):
    """Polynomial in 1/f through the scanned bands, as f of every band 0 to 31.

    The bank adds capacitance in proportion to the band code, so the period is
    nearly linear in it; a quadratic and, from four bands, a cubic term take
    the switches' share. A quadratic through bands 4, 16 and 28 missed band 22
    by 1% at tt.
    """
    if len(bands) < 3 or len(set(bands)) != len(bands) or len(freqs) != len(bands):
        raise MeasureError("the band fit needs three or more distinct bands with a "
                           "frequency each")
    if not all(np.isfinite(freqs)) or min(freqs) <= 0:
        raise MeasureError("the band scan holds a frequency that is not positive and finite")
    coeffs = np.polyfit(np.array(bands, float), 1 / np.array(freqs), min(3, len(bands) - 1))
    every = 1 / np.polyval(coeffs, np.arange(BANDS))
    if not np.all(every > 0) or not np.all(np.diff(every) > 0):
        raise MeasureError("the fitted frequency does not rise with the band")
    return every


def nearest_band(every, target):
    """Band whose frequency lies nearest the target (the lower band on a tie)."""
    return int(np.argmin(np.abs(np.asarray(every) - target)))


def cell_step(f_base, f_step, cells=STEP_CODE - BASE_CODE):
    step = (f_step - f_base) / cells
    if not step > 0:
        raise MeasureError(f"the ring does not speed up with the tail code "
                           f"({step / 1e6:.3f} MHz a cell)")
    return step


def needed_code(target_hz, f_mid_hz, df_cell_hz):
    return BASE_CODE + (target_hz - f_mid_hz) / df_cell_hz


def band_move(needed):
    """Band change that brings the needed code back within the margin."""
    if needed < CODE_MARGIN:
        return -1
    if needed > CODES - 1 - CODE_MARGIN:
        return 1
    return 0


def band_table(every, bands, steps, codes=TUNING_CODES):
    """Frequency of every band at each tuning code, from the scan and the cell steps.

    The cell step as a share of the band's frequency is taken linear in the
    band between the measured bands and held beyond them.
    """
    bands = list(bands)
    if len(bands) != len(steps) or not bands or any(s <= 0 for s in steps):
        raise MeasureError("the band table needs a positive cell step at every measured band")
    order = np.argsort(bands)
    known = np.array(bands, float)[order]
    shares = (np.array(steps) / np.asarray(every)[bands])[order]
    table = []
    for band, frequency in enumerate(every):
        share = float(np.interp(band, known, shares))
        table.append([float(frequency * (1 + share * (code - BASE_CODE))) for code in codes])
    return table


def drift_ppm(f_corner, f_other, kelvin):
    if kelvin == 0 or f_corner <= 0 or f_other <= 0:
        raise MeasureError("the drift needs two positive frequencies at two temperatures")
    return (f_other / f_corner - 1) / kelvin * 1e6


def settle_time(time, current, start, tolerance=BIAS_TOLERANCE):
    """Time from `start` after which `current` stays within `tolerance` of its end."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    final = current[-1]
    if time.size < 10 or not np.all(np.isfinite(current)) or abs(final) <= 0:
        raise MeasureError("the bias current record is empty or carries no current")
    away = np.nonzero(np.abs(current - final) > tolerance * abs(final))[0]
    if away.size == 0:
        raise MeasureError("the bias current never moves, so no power-up was seen")
    last = time[min(away[-1] + 1, time.size - 1)]
    if last > start + 0.8 * (time[-1] - start):
        raise MeasureError("the ring reference does not settle within the run")
    return last - start


# ------------------------------------------------------------------------------
# Ring decks
# ------------------------------------------------------------------------------

def line_model():
    """The reduced line once it exists, else the whole spine line."""
    reduced = ROOT / "circuits" / "spine_line_reduced.spice"
    if reduced.is_file():
        return reduced, "spine_line_reduced"
    return ROOT / "circuits" / "spine_line.spice", "spine_line"


def schedule(steps, level):
    """PWL of (time, value) changes, each a real edge of EDGE."""
    points = [(0.0, level(steps[0][1]))]
    for time, value in steps[1:]:
        points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, level(value))]
    return pwl(points)


def ring_body(band_steps, code_steps, vp_steps, supply="vdd"):
    """Ring with its IP loads; each steps list holds (time, value) changes.

    ring_core has supplies of its own for its power, and `supply` = "vddl"
    stops the ring while ring_tune stays on vdda.
    """
    path, line = line_model()
    lines = []
    for bit in range(5):
        lines.append(f"VB{bit} b{bit} 0 " +
                     schedule(band_steps, lambda band: f"{{vddl*{(band >> bit) & 1}}}"))
    for cell in range(1, 32):
        lines.append(f"VC{cell} c{cell} 0 " +
                     schedule(code_steps, lambda code: f"{{vddl*{int(cell <= code)}}}"))
    lines.append("VP vp 0 " + schedule(vp_steps, lambda volts: f"{volts:.6f}"))
    cells = " ".join(f"c{k}" for k in range(1, 32))
    if line == "spine_line":
        lines += [f"XLN{k} s{k}p s{k}n t{k}0p t{k}0n t{k}1p t{k}1n t{k}2p t{k}2n t{k}3p t{k}3n "
                  "spine_line" for k in range(4)]
    else:
        lines += [f"XLN{k} s{k}p s{k}n spine_line_reduced" for k in range(4)]
    return f"""
.include {path}
.option klu
VDDA vdda 0 {{vdd}}
VDDL vddl 0 {{vddl}}
VRING vring 0 {{{supply}}}
VRINGL vringl 0 {{vddl}}
{BIAS}
* outputs whose blocks are not in this run end in a copy of their diode
{bias_diodes(["ibcp", "ibdiv1", "ibc2c"])}
XRING p0 n0 p1 n1 p2 n2 p3 n3 b0 b1 b2 b3 b4
+ {cells}
+ ibring sum nd ngt gb vring vringl 0 ring_core
XTUNE vp ibgm ibring sum nd ngt gb vdda 0 ring_tune
XAUX0 p0 n0 a0p a0n ibaux0 vdda 0 aux_buf
XAUX1 p1 n1 a1p a1n ibaux1 vdda 0 aux_buf
XAUX2 p2 n2 a2p a2n ibaux2 vdda 0 aux_buf
XAUX3 p3 n3 a3p a3n ibaux3 vdda 0 aux_buf
* the divider's first stage is stood for by a dummy of equal input on its own bias
XLOAD0 a0p a0n ibdiv0 vdda 0 aux_load
XLOAD1 a1p a1n ibdum1 vdda 0 aux_load
XLOAD2 a2p a2n ibdum2 vdda 0 aux_load
XLOAD3 a3p a3n ibdum3 vdda 0 aux_load
XSP0 p0 n0 s0p s0n ibspine0 vdda 0 spine_drv
XSP1 p1 n1 s1p s1n ibspine1 vdda 0 spine_drv
XSP2 p2 n2 s2p s2n ibspine2 vdda 0 spine_drv
XSP3 p3 n3 s3p s3n ibspine3 vdda 0 spine_drv
{chr(10).join(lines)}
IKICK p0 0 PWL(0 0 0.1n 0 0.12n 1m 0.22n 1m 0.24n 0)
"""


def tuning_plan(band_32, band_28, vcm):
    """Band and vp changes of the tuning run, and its read times.

    The run starts at the 3.2 GHz channel's band, moves to the 2.8 GHz
    channel's band for its window and vp steps, and returns to the 3.2 GHz
    band for its own steps. The run held at STEP_CODE follows the same plan
    up to the end of the second window.
    """
    low, high = vcm - KVP_STEP_V / 2, vcm + KVP_STEP_V / 2
    first = (PREROLL - GUARD - WINDOW, PREROLL - GUARD)
    switch_28 = PREROLL
    second = (switch_28 + SETTLE, switch_28 + SETTLE + WINDOW)
    up_28 = second[1] + GUARD
    down_28 = up_28 + HOLD
    switch_32 = down_28 + HOLD
    up_32 = switch_32 + SETTLE
    down_32 = up_32 + HOLD
    stop = down_32 + KVP_READS[-1] + 0.6e-9
    return {
        "bands": [(0.0, band_32), (switch_28, band_28), (switch_32, band_32)],
        "vp": [(0.0, low), (up_28, high), (down_28, low), (up_32, high), (down_32, low)],
        "first": first, "second": second,
        "steps": {28: (up_28, down_28), 32: (up_32, down_32)},
        "rest_32": (up_32 - GUARD - WINDOW, up_32 - GUARD),
        "high_32": (down_32 - GUARD - WINDOW, down_32 - GUARD),
        "stop": stop, "held_stop": second[1],
    }


def tran(name, stop, step=STEP, extra=""):
    return (f"set numdgt=12\n{extra}tran {step} {stop:.6e} 0 {step}\n"
            f"wrdata {name}.dat v(p0,n0) i(vring) i(vringl)")


def ring_run(folder, header, netlist, name, body, stop, extra="", step=STEP):
    _, cpu = spice_run.run(folder, name, header, netlist, body,
                           tran(name, stop, step, extra), title="characterise")
    time, (ring, i_ring, i_ringl) = read_wrdata(folder / f"{name}.dat", 3)
    return time, ring, i_ring, i_ringl, cpu


def scan(folder, header, netlist, vcm):
    """Frequency at code 15 and vp = vcm of the scan's bands, in one run."""
    first, *others = SCAN_BANDS
    bands = [(0.0, first)]
    # band 4 runs near 1.9 GHz at ss, so a scan window holds four periods there
    windows = [(PREROLL - GUARD - SCAN_WINDOW, PREROLL - GUARD)]
    for band in others:
        change = windows[-1][1] + GUARD
        bands.append((change, band))
        windows.append((change + SCAN_SETTLE, change + SCAN_SETTLE + SCAN_WINDOW))
    body = ring_body(bands, [(0.0, BASE_CODE)], [(0.0, vcm)])
    time, ring, _, _, cpu = ring_run(folder, header, netlist, "ring_scan", body,
                                     windows[-1][1] + GUARD)
    edges = measure.rising_edges(time, ring, 0.0)
    return list(SCAN_BANDS), [window_frequency(edges, *w) for w in windows], cpu


def tuning(folder, header, netlist, band_32, band_28, vcm, vdd, vddl, cpu):
    """Frequency, cell step, Kvp step response and ring power at both bands."""
    plan = tuning_plan(band_32, band_28, vcm)
    name = f"ring_tune_{band_32}_{band_28}"
    held = f"ring_code_{band_32}_{band_28}"
    tuned, held_run = spice_run.side_by_side(
        lambda: ring_run(folder, header, netlist, name,
                         ring_body(plan["bands"], [(0.0, BASE_CODE)], plan["vp"]),
                         plan["stop"]),
        lambda: ring_run(folder, header, netlist, held,
                         ring_body(plan["bands"][:2], [(0.0, STEP_CODE)], plan["vp"][:1]),
                         plan["held_stop"]))
    time, ring, i_ring, i_ringl, cpu[name] = tuned
    time_h, ring_h, _, _, cpu[held] = held_run
    edges = measure.rising_edges(time, ring, 0.0)
    dates, freqs = period_frequencies(time, ring)
    edges_h = measure.rising_edges(time_h, ring_h, 0.0)

    figures = {}
    for n, band, window in ((32, band_32, plan["first"]), (28, band_28, plan["second"])):
        kvp, first = step_response(dates, freqs, *plan["steps"][n], KVP_READS, KVP_STEP_V)
        f_low = window_frequency(edges, *window)
        step = cell_step(f_low, window_frequency(edges_h, *window))
        # the windows sit at vp = vcm - step / 2, held from the start
        rest = plan["rest_32"] if n == 32 else window
        f_mid = window_frequency(edges, *rest) + kvp[-1] * KVP_STEP_V / 2
        figures[n] = {"band": band, "f_mid_hz": f_mid, "kvp_hz_per_v": float(kvp[-1]),
                      "df_cell_hz": step, "kvp_reads": kvp, "first_kvp": first,
                      "needed_code": needed_code(n * REF_HZ, f_mid, step)}

    # ring_core's own supplies over the windows before the 3.2 GHz band's steps
    power = []
    for start, stop in (plan["rest_32"], plan["high_32"]):
        inside = (time >= start) & (time <= stop)
        power.append(-float(np.mean(vdd * i_ring[inside] + vddl * i_ringl[inside])))
    if not min(power) > 0:
        raise MeasureError("ring_core draws no power from its supplies")
    figures["power_w"] = float(np.mean(power))
    figures["f_rest_32"] = window_frequency(edges, *plan["first"])
    return figures


def drift_at(folder, header, netlist, band, vcm, temperature_c, f_corner, cpu):
    """Drift at the 3.2 GHz band, code 15, from a short run 10 K away."""
    kelvin = DRIFT_KELVIN if temperature_c < 100 else -DRIFT_KELVIN
    plan = tuning_plan(band, band, vcm)
    body = ring_body([(0.0, band)], [(0.0, BASE_CODE)], plan["vp"][:1])
    time, ring, _, _, cpu["ring_drift"] = ring_run(
        folder, header, netlist, "ring_drift", body, plan["first"][1],
        extra=f"option temp={temperature_c + kelvin:g}\n")
    f_other = window_frequency(measure.rising_edges(time, ring, 0.0), *plan["first"])
    return drift_ppm(f_corner, f_other, kelvin)


def tail_pole(folder, header, netlist, vcm, cpu):
    """The osc bench's tail-pole run: ring stopped on vddl, code 15 to 19."""
    body = ring_body([(0.0, 16)], [(0.0, BASE_CODE), (POLE_STEP_S, STEP_CODE)],
                     [(0.0, vcm)], supply="vddl")
    control = (f"set wr_vecnames\nset wr_singlescale\ntran 0.2n {POLE_STOP_S:.6e}\n"
               "let vrf = v(sum) - v(xtune.sumf)\nwrdata ring_pole.dat v(c19) vrf")
    _, cpu["ring_pole"] = spice_run.run(folder, "ring_pole", header, netlist, body, control,
                                        title="characterise")
    # the fit and its checks are the osc bench's own, so the two rows agree
    return osc_post.tail_pole(measure.read_named(folder / "ring_pole.dat"))


def ring_figures(folder, header, netlist, vcm, vdd, vddl, cpu, log=print):
    """Scan, then the channels' bands, moved until each needed code is inside."""
    scan_bands, scan_freqs, cpu["ring_scan"] = scan(folder, header, netlist, vcm)
    every = band_fit(scan_bands, scan_freqs)
    bands = {n: nearest_band(every, n * REF_HZ) for n in CHANNELS}
    for _ in range(BAND_TRIES):
        figures = tuning(folder, header, netlist, bands[32], bands[28], vcm, vdd, vddl, cpu)
        moves = {n: band_move(figures[n]["needed_code"]) for n in CHANNELS}
        for n in CHANNELS:
            log(f"characterise: band {bands[n]} for N = {n}: "
                f"{figures[n]['f_mid_hz'] / 1e9:.4f} GHz at code {BASE_CODE}, "
                f"{figures[n]['df_cell_hz'] / 1e6:.3f} MHz a cell, "
                f"needs code {figures[n]['needed_code']:.2f}")
        if not any(moves.values()):
            break
        for n in CHANNELS:
            bands[n] += moves[n]
            if not 0 <= bands[n] < BANDS:
                raise MeasureError(f"no band brings {n * REF_HZ / 1e9:.1f} GHz within "
                                   "the tail's codes")
    else:
        raise MeasureError("no band pair brings both channels within the tail's codes")
    figures["every"] = every
    figures["scan"] = (scan_bands, scan_freqs)
    return figures


# ------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------

def trim_target_hz():
    return trim_model.TARGET_HZ


def trim_numerator():
    """The trim's integer numerator for 2 pi F N, as the logic holds it."""
    target = trim_target_hz()
    numerator = round(32 * 2 * math.pi * target * 2 * trim_model.WINDOW_CYCLES / REF_HZ)
    if numerator != trim_model.TARGET_NUMERATOR:
        raise MeasureError(f"a target of {target / 1e6:.3f} MHz gives a numerator of "
                           f"{numerator}, the logic's trim holds {trim_model.TARGET_NUMERATOR}")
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


def pump_code(table, rp_ohm, kvp_hz_per_v, n_div=32):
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
    return icp, icp * rp_ohm * kvp_hz_per_v / (2 * math.pi * trim_target_hz() * n_div)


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

    # Every operating point fails its first Newton run and goes on to gmin
    # stepping, so the first run is skipped.
    lines = ["option noopiter"]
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


def pump_table(folder, header, netlist, vcm, vddl, codes=(), title="characterise"):
    """Rp and the forced currents at K_TRIM and `codes`, and the run's CPU time.

    Every operating point starts afresh and takes about a CPU second, so the
    run visits only the codes it is given.
    """
    codes = sorted({trim_model.K_TRIM, *codes})
    output, cpu = spice_run.run(folder, "icp", header, netlist, icp_deck(vcm),
                                icp_control(vcm, vddl, codes, rp=True), title=title)
    return rp_figure(output), table_figures(output, codes), cpu


def check_table(folder, header, netlist, vcm, vddl, codes, title="characterise"):
    """Forced currents at `codes` alone, and the run's CPU time."""
    codes = sorted(set(codes))
    output, cpu = spice_run.run(folder, "icp_check", header, netlist, icp_deck(vcm),
                                icp_control(vcm, vddl, codes), title=title)
    return table_figures(output, codes), cpu


def rest_deck(codes, vdd):
    """Idle pumps at the channels' codes with vp left open, the last driven for AC."""
    unused = ["ibdiv0", "ibdiv1", "ibc2c"] + [f"ibaux{k}" for k in range(4)] + \
             [f"ibspine{k}" for k in range(4)] + [f"ibdum{k}" for k in range(1, 4)]
    lines = []
    for k, code in enumerate(codes):
        word = " ".join("high" if bit else "0" for bit in bits(code, 5))
        source = "ac 1" if k == len(codes) - 1 else ""
        lines += [f"Xcp{k} 0 high 0 high {word} vp{k} ibcp vdda 0 cp",
                  f"Iac{k} 0 vp{k} dc 0 {source}",
                  f"Xgm{k} vp{k} ibgm ibring gmsum{k} gmnd{k} gmngt{k} gmgb{k} vdda 0 ring_tune"]
    return f"""
VDDA vdda 0 {{vdd}}
VHIGH high 0 {{vddl}}
{BIAS}
{bias_diodes(unused)}
{chr(10).join(lines)}
"""


def rest_and_ripple(folder, header, netlist, codes, vdd, cpu):
    """vp at rest at each code, and the pump output's pole at the last code.

    The pumps share one bias output, as the one pump of the IP would not, so
    each copy carries the bias's own mirror ratio only approximately; vp at
    rest is set by the Vcm buffer, not by the bias current.
    """
    last = len(codes) - 1
    control = "\n".join(["op"] + [f"let rest{k} = v(vp{k})\nprint rest{k}"
                                  for k in range(len(codes))] + [
        "ac dec 50 1meg 2g",
        f"let zmag = mag(v(vp{last}))",
        "let zcut = zmag[0] / sqrt(2)",
        "meas ac ripple when zmag = zcut fall = 1",
        "print ripple"])
    output, cpu["pump_rest"] = spice_run.run(folder, "pump_rest", header, netlist,
                                             rest_deck(codes, vdd), control,
                                             title="characterise")
    return [value(output, f"rest{k}") for k in range(len(codes))], value(output, "ripple")


# ------------------------------------------------------------------------------
# Detectors
# ------------------------------------------------------------------------------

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

    early is high while div is ahead of the zero, so the ramp must start early and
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


def detector_run(folder, name, header, netlist, threshold, plan):
    """One detector run: the PFD zero, reset pulse and BBPD zeros by code."""
    skews = [p[0] for p in plan]
    codes = [p[1] for p in plan]
    refs, _, body, control = detector_deck(skews, codes, DETECTOR_PERIOD)
    _, cpu = spice_run.run(folder, name, header, netlist, body,
                           control.replace("detector.dat", f"{name}.dat"), title="characterise")
    time, (up, dn, early) = read_wrdata(folder / f"{name}.dat", 3)
    # windows open ahead of the earlier of the two edges of each cycle
    starts = np.array(refs) + min(min(skews), 0) - EDGE
    if max(skews) >= DETECTOR_PERIOD / 2 - 4 * EDGE:
        raise MeasureError("a skew does not fit its detector cycle")
    w_up = pulse_widths(time, up, threshold, starts, DETECTOR_PERIOD)
    w_dn = pulse_widths(time, dn, threshold, starts, DETECTOR_PERIOD)
    pfd = pfd_zero(skews, w_up - w_dn)
    # the reset pulse is the shorter width at the cycles nearest the PFD zero
    nearest = np.argsort(np.abs(np.array(skews) - pfd))[:2]
    reset = float(np.mean(np.minimum(w_up, w_dn)[nearest]))
    # early is read just before the next reference edge
    levels = np.interp(np.array(refs) + 0.9 * DETECTOR_PERIOD, time, early)
    zeros = {}
    for trim in sorted(set(codes)):
        index = [k for k in range(len(plan)) if codes[k] == trim]
        zeros[trim] = bbpd_zero([skews[k] for k in index], levels[index], threshold)
    return pfd, zeros, reset, cpu


def bbpd_trim(folder, header, netlist, half, cpu):
    """PFD zero and BBPD zeros, coarse then finer about the chosen codes."""
    ramp = np.arange(-COARSE_SPAN, COARSE_SPAN + COARSE_STEP / 2, COARSE_STEP)
    plan = [(skew, trim) for trim in END_CODES for skew in ramp]
    pfd_coarse, zeros, _, cpu["coarse"] = detector_run(folder, "coarse", header, netlist,
                                                       half, plan)
    slope = (zeros[15] - zeros[0]) / 15
    if slope >= 0:
        raise MeasureError("the BBPD trim does not move the zero earlier with code")
    guess = int(round((pfd_coarse - zeros[0]) / slope))
    codes = sorted({min(max(c, 0), 15) for c in (guess - 1, guess, guess + 1)})
    ramp = np.arange(-MID_SPAN, MID_SPAN + MID_STEP / 2, MID_STEP)
    plan = [(zeros[0] + slope * trim + skew, trim) for trim in codes for skew in ramp]
    pfd_mid, mid_zeros, _, cpu["mid"] = detector_run(folder, "mid", header, netlist,
                                                     half, plan)
    ranked = sorted(mid_zeros, key=lambda code: abs(mid_zeros[code] - pfd_mid))[:2]
    ramp = np.arange(-FINE_SPAN, FINE_SPAN + FINE_STEP / 2, FINE_STEP)
    plan = [(mid_zeros[trim] + skew, trim) for trim in sorted(ranked) for skew in ramp]
    pfd_fine, fine_zeros, reset, cpu["fine"] = detector_run(folder, "fine", header, netlist,
                                                            half, plan)
    trim = nearest_code(fine_zeros, pfd_fine)
    # zeros fall as the code rises, so an edge code is the nearest only
    # if the PFD zero lies on the inner side of its zero
    if (trim == min(codes) > 0 and fine_zeros[trim] < pfd_fine) or \
            (trim == max(codes) < 15 and fine_zeros[trim] > pfd_fine):
        raise MeasureError(f"a code beyond {trim} may lie nearer the PFD zero")
    skew = fine_zeros[trim]
    # every code's zero from its latest run, against the fine PFD zero
    offsets = {}
    for run_zeros, run_pfd in ((zeros, pfd_coarse), (mid_zeros, pfd_mid),
                               (fine_zeros, pfd_fine)):
        offsets.update({code: zero - run_pfd for code, zero in run_zeros.items()})
    return {
        "trim": trim,
        "skew": skew,
        "pfd_fine": pfd_fine,
        "pfd_coarse": pfd_coarse,
        "zeros": zeros,
        "offset": skew - pfd_fine,
        "offsets": dict(sorted(offsets.items())),
        "reset_s": reset,
        "lsb": abs(mid_zeros[codes[-1]] - mid_zeros[codes[0]]) / max(codes[-1] - codes[0], 1),
    }


# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

def bias_settle(folder, header, netlist, cpu):
    """ibring into its ring_tune diode from a supply ramp, to BIAS_TOLERANCE."""
    outputs = ["ibcp", "ibgm", "ibaux0", "ibaux1", "ibaux2", "ibaux3", "ibdiv0", "ibdiv1",
               "ibc2c", "ibspine0", "ibspine1", "ibspine2", "ibspine3", "ibdum1", "ibdum2",
               "ibdum3"]
    body = f"""
VDDA vdda 0 pwl(0 0 {BIAS_RAMP_START:.3e} 0 {BIAS_RAMP_START + BIAS_RAMP:.3e} {{vdd}})
{BIAS}
{bias_diodes(outputs)}
Vmr ibring lr 0
XMDR lr lr 0 0 sg13_hv_nmos {spice_run.DIODES["ibring"]}
"""
    # Gear integration, because trap stops on the start-up HBT about 100 ns
    # after the ramp at ss (time step too small).
    control = (f"option method=gear\ntran 5n {BIAS_STOP:.3e} 0 100n\n"
               "wrdata bias_settle.dat i(vmr)")
    _, cpu["bias_settle"] = spice_run.run(folder, "bias_settle", header, netlist, body,
                                          control, title="characterise")
    time, (current,) = read_wrdata(folder / "bias_settle.dat", 1)
    return settle_time(time, current, BIAS_RAMP_START)


# ------------------------------------------------------------------------------
# Whole characterisation
# ------------------------------------------------------------------------------

NOISE_RUNS = ("isf", "node_noise", "tail_noise", "vp_noise", "ref_jitter")


def noise_tasks(folder, header, netlist, band, icp_code, vcm):
    """The noise runs at the 3.2 GHz channel's band, code 15, in the order of
    NOISE_RUNS, as tasks for side_by_side."""
    try:
        import ring_noise
    except ImportError as error:
        raise MeasureError(f"the noise runs are missing: {error}") from None
    grid = list(NOISE_GRID)
    return [
        lambda: ring_noise.isf(folder, header, netlist, band, BASE_CODE, vcm),
        lambda: ring_noise.ring_node_noise(folder, header, netlist, band, BASE_CODE, vcm, grid),
        lambda: ring_noise.tail_noise(folder, header, netlist, BASE_CODE, grid,
                                      STEP_CODE - BASE_CODE, KVP_STEP_V),
        lambda: ring_noise.vp_noise(folder, header, netlist, icp_code, grid),
        lambda: ring_noise.ref_jitter(folder, header, netlist, grid),
    ]


def tail_sensitivities(tail, channels):
    """(I/f)·df/dI of each tail line at each channel's band, [line][channel].

    The frequency changes are the tuning run's own: the cell step over the
    tail run's cells for the nd line, settled Kvp over its vp step for the Gm's.
    """
    rows = []
    for line, current in zip(tail["lines"], tail["current_step"], strict=True):
        row = []
        for n in CHANNELS:
            ring = channels[n]
            if line == "nd":
                change = tail["cells"] * ring["df_cell_hz"]
            elif line == "gm":
                change = ring["kvp_hz_per_v"] * tail["vp_step_v"]
            else:
                raise MeasureError(f"no frequency step is measured for the tail line {line}")
            sensitivity = change / ring["f_mid_hz"] / current
            if not 0 < sensitivity <= SENSITIVITY_MAX:
                raise MeasureError(f"the ring's sensitivity to the {line} line reads "
                                   f"{sensitivity:.3f} at N = {n}")
            row.append(float(sensitivity))
        rows.append(row)
    return rows


def noise_blocks(results, cpu, channels):
    """The model's noise figures from the results of noise_tasks."""
    for name, result in zip(NOISE_RUNS, results, strict=True):
        cpu[name] = result["cpu"]
    isf, node, tail, vp, ref = results
    return {
        "noise_hz": list(NOISE_GRID),
        "ring_isf_rms": float(isf["isf_rms"]),
        "ring_isf_dc": float(isf["isf_dc"]),
        "ring_qmax_c": float(isf["qmax_c"]),
        "ring_node_noise_a2_hz": [float(v) for v in node["a2_hz"]],
        "tail_lines": list(tail["lines"]),
        "tail_line_noise_rel_hz": [[float(v) for v in row] for row in tail["rel_hz"]],
        "tail_line_sensitivity": tail_sensitivities(tail, channels),
        "vp_noise_sources": list(vp["sources"]),
        "vp_noise_v2_hz": [[float(v) for v in row] for row in vp["v2_hz"]],
        "ref_jitter_s2_hz": [float(v) for v in ref["s2_hz"]],
    }


def characterise(folder, header, netlist, vdd, vddl, corner, temperature_c, log=print,
                 noise=True):
    """Every block figure of one corner; see the model's BlockFigures."""
    folder = Path(folder)
    vcm = vdd / 2
    cpu = {}

    # The ring's runs set the time, so every run that needs none of their
    # figures goes beside them: tail pole, pump table, detectors and bias.
    def blocks_beside_ring():
        pole = tail_pole(folder, header, netlist, vcm, cpu)
        rp, table, cpu["icp"] = pump_table(folder, header, netlist, vcm, vddl, TABLE_CODES)
        detectors = bbpd_trim(folder, header, netlist, vddl / 2, cpu)
        return pole, rp, table, detectors, bias_settle(folder, header, netlist, cpu)

    # ring: bands, tuning, Kvp step response and power; these runs, and the
    # pump's and detectors' beside them, lead the loop bench's chain
    with spice_run.urgent():
        ring, (pole_hz, rp, table, detectors, settle_s) = spice_run.side_by_side(
            lambda: ring_figures(folder, header, netlist, vcm, vdd, vddl, cpu, log),
            blocks_beside_ring)
    band_32 = ring[32]["band"]
    table_rows = band_table(ring["every"], [ring[n]["band"] for n in CHANNELS],
                            [ring[n]["df_cell_hz"] for n in CHANNELS])
    log("characterise: band_hz is the scan's fit in 1/f at code 15, spread over the "
        "tuning codes by the cell steps measured at the channels' bands")

    # pump: the trim's codes from Rp and Icp by code
    channels = {}
    for n in CHANNELS:
        code, raw, counts = pump_code(table, rp, ring[n]["kvp_hz_per_v"], n)
        channels[n] = dict((key, ring[n][key]) for key in
                           ("band", "f_mid_hz", "kvp_hz_per_v", "df_cell_hz", "needed_code"))
        channels[n].update(icp_code=code, icp_code_unclamped=raw, counts=counts)
    extra = sorted({c["icp_code"] for c in channels.values()} - set(table))
    if extra:
        with spice_run.urgent():
            checked, cpu["icp_check"] = check_table(folder, header, netlist, vcm, vddl, extra)
        table.update(checked)
        icp_table({c: 0.0 for c in table}, {c: v[0] for c, v in table.items()},
                  {c: -v[1] for c, v in table.items()})
    for n in CHANNELS:
        channels[n]["icp_a"], channels[n]["trim_gain"] = landed_gain(
            table, channels[n]["icp_code"], rp, channels[n]["kvp_hz_per_v"], n)

    # drift 10 K away, vp at rest with the ripple pole, and the noise runs
    tasks = [
        lambda: drift_at(folder, header, netlist, band_32, vcm, temperature_c,
                         ring["f_rest_32"], cpu),
        lambda: rest_and_ripple(folder, header, netlist,
                                [channels[n]["icp_code"] for n in CHANNELS], vdd, cpu),
    ]
    if noise:
        tasks += [spice_run.in_background(task) for task in
                  noise_tasks(folder, header, netlist, band_32, channels[32]["icp_code"], vcm)]
    with spice_run.urgent():
        drift, (rests, ripple_hz), *noise_results = spice_run.side_by_side(*tasks)
    for n, rest in zip(CHANNELS, rests):
        channels[n]["vp_rest_v"] = rest

    times, shares = kvp_shares(ring[32]["kvp_reads"])
    codes = sorted(table)
    blocks = {
        "corner": corner,
        "temperature_c": float(temperature_c),
        "reference_hz": REF_HZ,
        "vcm_v": vcm,
        "rp_ohm": rp,
        "ripple_pole_hz": ripple_hz,
        "icp_codes": [float(c) for c in codes],
        "icp_a": [sum(table[c]) / 2 for c in codes],
        "channel_divide": list(CHANNELS),
        "channel_band": [ring[n]["band"] for n in CHANNELS],
        "channel_kvp_hz_per_v": [ring[n]["kvp_hz_per_v"] for n in CHANNELS],
        "channel_cell_step_hz": [ring[n]["df_cell_hz"] for n in CHANNELS],
        "kvp_step_s": times,
        "kvp_step_share": shares,
        "tuning_codes": [float(c) for c in TUNING_CODES],
        "band_hz": table_rows,
        "rc_pole_hz": pole_hz,
        "drift_ppm_per_k": drift,
        "ring_power_w": ring["power_w"],
        "bias_settle_s": settle_s,
        "pfd_reset_s": detectors["reset_s"],
        "bbpd_codes": [float(c) for c in detectors["offsets"]],
        "bbpd_offset_s": list(detectors["offsets"].values()),
        "about": "band_hz: fit of the band scan at code 15 with the cell steps measured "
                 "at the channels' bands",
    }
    tail_steps, isf_checks = {}, {}
    if noise:
        blocks.update(noise_blocks(noise_results, cpu, channels))
        isf = noise_results[NOISE_RUNS.index("isf")]
        isf_checks = {key: isf[key] for key in ("widest_gap", "linearity", "residual_s")}
        tail = noise_results[NOISE_RUNS.index("tail_noise")]
        tail_steps = dict(zip(tail["lines"], tail["current_step"]))
    return {
        "blocks": blocks,
        "channels": channels,
        "tail_pole_s": 1 / (2 * math.pi * pole_hz),
        "ripple_hz": ripple_hz,
        "bbpd_trim": detectors["trim"],
        "detectors": detectors,
        "kvp_step": (times, shares),
        "kvp_first": {n: ring[n]["first_kvp"] for n in CHANNELS},
        "scan": ring["scan"],
        "tail_current_steps": tail_steps,
        "isf_checks": isf_checks,
        "cpu": cpu,
    }


# ------------------------------------------------------------------------------
# Settled Kvp alone, for the pump bench
# ------------------------------------------------------------------------------

def gain_plan(band_28, band_32, vcm):
    """One vp step a band: up at the 2.8 GHz channel's band, then down at the 3.2 GHz one.

    The first step waits GAIN_PREROLL for the start-up to fade, and vp stays
    high through the band switch.
    """
    low, high = vcm - KVP_STEP_V / 2, vcm + KVP_STEP_V / 2
    up = GAIN_PREROLL
    switch = up + HOLD
    down = switch + SETTLE
    return {
        "bands": [(0.0, band_28), (switch, band_32)],
        "vp": [(0.0, low), (up, high), (down, low)],
        "steps": {28: (up, 1), 32: (down, -1)},
        "stop": down + KVP_READS[-1] + 0.6e-9,
    }


def step_change(dates, freqs, step, read):
    """Frequency change `read` after a step, against the frequency just before it."""
    base = mean_between(dates, freqs, step - BASE_SPAN, step - BASE_GUARD)
    return frequency_at(dates, freqs, step + read) - base, base


def gains(folder, header, netlist, band_28, band_32, vcm, cpu):
    """Settled Kvp and the frequency at vp = vcm at both channels' bands."""
    plan = gain_plan(band_28, band_32, vcm)
    body = ring_body(plan["bands"], [(0.0, BASE_CODE)], plan["vp"])
    time, ring, _, _, cpu["ring_gain"] = ring_run(folder, header, netlist, "ring_gain", body,
                                                  plan["stop"], step=GAIN_STEP)
    dates, freqs = period_frequencies(time, ring)
    figures = {}
    for n, band in ((28, band_28), (32, band_32)):
        step, sign = plan["steps"][n]
        change, base = step_change(dates, freqs, step, KVP_READS[-1])
        kvp = sign * change / KVP_STEP_V
        if not kvp > 0:
            raise MeasureError(f"the ring slows as vp rises at band {band} "
                               f"(Kvp {kvp / 1e9:.3f} GHz/V)")
        figures[n] = {"band": band, "kvp_hz_per_v": kvp,
                      "f_mid_hz": base + change / 2}
    return figures
