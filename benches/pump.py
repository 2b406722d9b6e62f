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
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

REF_HZ = 100e6
PERIOD = 1 / REF_HZ
N_DIV = 32
BANDWIDTH_HZ = 3.3e6
ICP_UNIT = 12.5e-6
EDGE = 100e-12
SOURCE_OHM = 50
# a guard against a hung ngspice only; signoff holds the bench to its minutes
TIMEOUT_S = 6 * 3600

# Gain run: the band nearest each channel at the scan's tail code, both in
# one transient. The ring follows a vp step with a tail of several ns, so each
# window opens GAIN_SETTLE after the last change of band or vp, and spans 5
# ring periods and more down to 2.4 GHz.
CHANNELS = (28, 32)
KVP_STEP_V = 0.1
GAIN_SETTLE = 12.5e-9
GAIN_WINDOW = 2.5e-9
GAIN_PERIODS = 5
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


def kvp_from_windows(freq, step):
    """Oscillator gain from four equally spaced windows at vp low, high, low, high.

    The third difference of the four frequencies removes any start-up drift
    up to a quadratic and keeps four times the step's frequency change.
    """
    if len(freq) != 4 or step <= 0 or not all(np.isfinite(freq)):
        raise MeasureError("the gain needs four window frequencies and a positive step")
    kvp = (-freq[0] + 3 * freq[1] - 3 * freq[2] + freq[3]) / (4 * step)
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
    """Kvp, mean frequency and drift of each band held for four windows.

    The windows come four to a band, vp low, high, low, high, in the order of
    `bands`. A band whose mean strays from the scan's fit (`every`) by more
    than BAND_TOLERANCE was not the one switched in.
    """
    if not bands or len(starts) != 4 * len(bands):
        raise MeasureError("the gain run needs four windows for every band")
    gains = []
    for k, band in enumerate(bands):
        freq = [measure.mean_frequency(edges, start, start + GAIN_WINDOW, GAIN_PERIODS)
                for start in starts[4 * k:4 * k + 4]]
        middle = float(np.mean(freq))
        if abs(middle / every[band] - 1) > BAND_TOLERANCE:
            raise MeasureError(f"band {band} runs at {middle / 1e9:.4f} GHz in the gain run, "
                               f"not near its fit of {every[band] / 1e9:.4f} GHz")
        gains.append((kvp_from_windows(freq, KVP_STEP_V), middle, freq[2] - freq[0]))
    return gains


def pump_code(rp_ohm, kvp_hz_per_v, n_div=N_DIV):
    """Icp code that the proportional-gain trim aims at, and its unclamped value."""
    if rp_ohm <= 0 or kvp_hz_per_v <= 0:
        raise MeasureError("Rp and Kvp must be positive")
    plus_one = round(2 * math.pi * BANDWIDTH_HZ * n_div / (ICP_UNIT * rp_ohm * kvp_hz_per_v))
    return min(max(plus_one - 1, 0), 31), plus_one - 1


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


RP_DECK = """
vdda vdda 0 {vdd}
vh vh 0 {vddl}
ibcp vdda ibcp 25u
xcp 0 vh 0 vh vh vh vh vh 0 vp ibcp vdda 0 cp
vcm vmid 0 {vdd/2}
vofs vps vmid 0
vm vps vp 0
"""
RP_CONTROL = """dc vofs -0.2 0.2 0.4
let rp = 0.4 / (i(vm)[1] - i(vm)[0])
print rp"""


BIAS = """
XBIAS ibcp ibgm ibring ibaux0 ibaux1 ibaux2 ibaux3 ibdiv0 ibdiv1 ibc2c
+ ibspine0 ibspine1 ibspine2 ibspine3 ibdum1 ibdum2 ibdum3 vdda 0 bias
"""


def gain_schedule(bands, vcm):
    """Band and vp changes of the gain run, its window starts and its stop.

    Each band holds vp low, high, low, high, and the next band switches in
    with vp back to low.
    """
    low, high = vcm - KVP_STEP_V / 2, vcm + KVP_STEP_V / 2
    interval = GAIN_SETTLE + GAIN_WINDOW
    band_steps, vp_steps, starts = [], [], []
    for k, band in enumerate(bands):
        for level in range(4):
            change = (4 * k + level) * interval
            if level == 0:
                band_steps.append((change, band))
            vp_steps.append((change, high if level % 2 else low))
            starts.append(change + GAIN_SETTLE)
    return band_steps, vp_steps, starts, starts[-1] + GAIN_WINDOW


def gm_copy():
    """Transistor copy of ring_core's proportional Gm input, the load on vp."""
    text = (ROOT / "circuits" / "ring_core.spice").read_text()
    section = re.search(r"\* Proportional Gm\n\* =+\n(.*?)\n\* =+", text, re.S)
    if not section:
        raise MeasureError("ring_core has no Proportional Gm section to copy")
    # the Gm's devices and its reference divider, not the other biases there
    lines = [line.split("$")[0].rstrip() for line in section.group(1).splitlines()
             if re.match(r"(XMG|XMPG|XMNG|XRDEG|XRV[12]\s|XCV\s)", line)]
    if not any(line.split()[2] == "vp" for line in lines if line.startswith("XMG")):
        raise MeasureError("ring_core's Gm has no device gated by vp")
    return "\n".join(lines)


def gm_load():
    """ring_core's Gm input as a subcircuit on vp, with its gate-line wire."""
    return f"""* ring_core's Gm input, copied
.subckt gm_input vp ibgm vdda vss
{gm_copy()}
CWNG ngt vss 20f
.ends gm_input
Xgm vp ibgm vdda 0 gm_input"""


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
XMDR ibring ibring 0 0 sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u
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
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not match:
        fail(f"{name} not found in the ngspice output")
    number = float(match.group(1))
    if number == -1:
        fail(f"{name} was not measured")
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
        # Rp of a static pump
        output, cpu["rp"] = run(folder, "rp", header, netlist, RP_DECK, RP_CONTROL)
        rp = value(output, "rp")

        # bands nearest each channel at the scan's code
        vcm = vdd / 2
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
            code, code_raw = pump_code(rp, kvp, n)
            channels[n] = {"band": band, "kvp": kvp, "middle": middle, "drift": drift,
                           "code": code, "code_raw": code_raw}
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
