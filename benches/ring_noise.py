# ==============================================================================
# ring_noise.py            ring ISF and noise densities for the model
# ==============================================================================
"""Impulse sensitivity, node and tail noise, noise at vp and reference jitter.

Every figure here is an estimate built from simulated sensitivities and the
kit's device noise, for the phase-noise model, and is no measured phase noise.

isf() kicks node p0 of the loaded ring (four aux buffers with their dummies,
four spine drivers on the line model) with small charges in one run. The run
pauses on its own crossings of v(p0, n0) and places each kick from the last
two of them: twenty kicks at the middles of the twentieths of a period, each
a few periods after the last, with six half-charge kicks a few periods ahead
of a partner at the same phase, so a period that moves during the kicks still
leaves them spread over the whole cycle. One fit of the whole edge train, a
slow drift plus a step at every kick, gives each kick's shift. Γ is
2π·Δt/T·qmax/Δq, positive for a phase advance from charge into the node, with
Δq the charge read back from the kick's current, and qmax is the node
capacitance from an .ac at the operating point (10 GHz, where the ring's own
loop gain is small) times the single-ended peak-to-peak swing of the running
ring. The model needs only Γ/qmax, so the choice of capacitance moves both
alike. The node is close to sinusoidal, so with a peak-to-peak qmax Γrms can
reach √2, past the 0.8 usual for a ring of inverters. Γ has narrow peaks,
and twenty samples read Γrms to about 10%.

ring_node_noise() runs .noise of v(p0) at the ring's balanced operating point
with a current source into p0 as the input, so the input-referred density of
each device is its equivalent current into p0. The figure sums the devices of
stage 0: its pair, loads, clamps, followers and their sinks, and the stage's
own tail, proportional sink and source. Its limits: the bias is the balanced
point, not the switching cycle, which holds the shot noise of a pair at its
cycle average but leaves the clamps nearly off and splits the tail's noise
evenly between the two nodes; noise that enters n0 counts as it reaches p0
through the stage and the ring.

tail_noise() reads the shared tail noise as the common-mode voltage of stage
0's collectors against its drop from vdda, which is the tail current's
relative change because the loads are resistors. Each device goes in the
group of the line by which it reaches the tails: the nd line (the bias, the
DAC at its code, the sum mirror and its filter) or the Gm's lines ngt and gb
(the Gm and its mirrors). vp is held by a source, and the Gm's vref divider
is left out, because both are in the noise of v(vp, vref). The stages' own
tail devices are left to ring_node_noise(), so that neither figure counts
them twice. After the noise, a DC sweep of the same deck reads the drop with
vp half a step either side and with a few more cells on. These give the pair
current's relative change for the characterisation's code and vp steps, and
the ring's frequency change for the same steps, over it, is each line's
sensitivity (I/f)·df/dI.

vp_noise() runs .noise of v(vp, vref) with the pump idle at its code, the PFD
at rest and the real bias, so the pump's always-on source and bank A are on vp
at full duty; every device's density is put in a source group.

ref_jitter() takes the reference's refbuf at the bias point where its output
crosses half VDDL. Each inverter's own noise at its output, divided by the
slew of that node on a real edge, gives its edge-time noise; the density
above half the reference frequency folds into the band below it as white
noise. The div input passes an equal refbuf, so the figure counts two. The
flip-flops' clock-to-Q noise is not in it.
"""

import math
import re
from pathlib import Path

import numpy as np

from measure import MeasureError

import spice_run as spice
from spice_run import figure

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

POINTS_PER_DECADE = 10

# ISF transient. The run pauses at STARTUP, finds the ring's next two rising
# crossings and places a kick one period after the second at the kick's phase,
# then goes on for SEARCH_AFTER before it looks for the next pair. The kicks'
# corners are not time points, because a source altered during a paused run
# sets no breakpoints, so each kick's charge and time are read back from the
# current through VQ. The run pauses for good TAIL_AFTER past the last kick;
# RUN_LIMIT is a bound it never reaches.
STARTUP = 6.5e-9
KICK_COUNT = 20
HALF_BEFORE = (1, 4, 8, 11, 14, 18)
SEARCH_AFTER = 0.5e-9
TAIL_AFTER = 2e-9
RUN_LIMIT = 100e-9
KICK_WIDTH = 10e-12
KICK_SPAN = 15e-12
KICK_CHARGE = 20e-15
CHARGE_SPREAD = 0.25
STRAY_SHARE = 0.01
RECOVERY_PERIODS = 2
DRIFT_DEGREE = 4
WIDEST_GAP = 0.1
PAIR_PHASE = 0.15
FIT_RESIDUAL = 0.5e-12
ISF_STEP = "5p"
# The node admittance at the balanced operating point holds the ring's own
# gain as a resonance from about 3 to 20 GHz, so the node capacitance is read
# at 1 GHz, above the bias loops and below the ring.
CAP_HZ = 1e9
# A half kick reads Γ to about ±0.1 at the 5 ps cap, and near Γ's narrow
# peaks the full kick's response is smaller than twice the half kick's, so the
# ratio is held to 20% rather than 10%; the three corners read 2 to 12%.
LINEARITY = 0.2
GAMMA_RMS_RANGE = (0.2, 1.5)

# reference path
REF_HZ = 100e6
REF_EDGE = 100e-12
SOURCE_OHM = 50
SLEW_BAND = (0.4, 0.6)

# vp noise groups, matched on the device path in the noise listing
VP_GROUPS = (
    ("rp", r"^xcp\.xrp$"),
    ("vcm", r"^xcp\.(xrv[12]|xmvf[12]|xcv[tb]|xmp[2-5]|xmn[4-6]|xcc|xcd)$"),
    ("vref", r"^xgm\.(xrv[12]|xcv[pn])$"),
    ("gm", r"^xgm\."),
    ("pump", r"^xcp\."),
    ("other", r"."),
)

STAGE_DEVICES = r"^xring\.(xq0|xrl0|xd0|xme[pn]0|xmt0|xmg0|xmh0)"

# Tail noise groups. The ring's own devices (every stage and the band bank)
# and the vref divider are read elsewhere; a device in none of the groups
# fails the run, so that a new device is placed on its line by hand.
TAIL_GROUPS = (
    ("ring", r"^xring\.(xq|xrl|xd|xme|xmt|xmg|xmh|xms|xrb|xc[pn]|xib)"),
    ("vref", r"^xtune\.(xrv[12]|xcv[pn])$"),
    ("gm", r"^xtune\.(xmg|xmpg|xmngt|xrdeg)"),
    ("nd", r"^(xbias\.|xmd_|xring\.(xmc|xrs)|"
           r"xtune\.(xmref|xmbase|xmps|xmpm|xmnd|xrss|xrsm|xrf|xcf)$)"),
)
TAIL_LINES = ("nd", "gm")


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run(folder, name, header, netlist, body, control):
    """One ngspice deck in `folder`: its output and its CPU seconds."""
    if not (Path(folder) / ".spiceinit").is_file():
        spice.spiceinit(folder)
    return spice.run(folder, name, header, netlist, body, control, title="ring_noise")


def read_raw(path):
    """An ASCII ngspice raw file of real vectors: names and a points-by-vectors array.

    Names may repeat (a device lists some of its sources twice), so they are
    kept in order rather than in a dict.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read noise file {path}: {error}") from None
    head, _, values = text.partition("\nValues:\n")
    variables = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not values or not variables or not points or "\nVariables:\n" not in head:
        raise MeasureError(f"{path}: not an ASCII raw file")
    if "complex" in head.split("\nVariables:\n")[0]:
        raise MeasureError(f"{path}: holds complex vectors, expected real noise densities")
    count, rows = int(variables.group(1)), int(points.group(1))
    lines = [line for line in head.split("\nVariables:\n")[1].split("\n") if line.strip()]
    names = [line.split()[1] for line in lines]
    if len(names) != count or rows < 2:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables, {rows} points")
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: garbled values") from None
    if numbers.size != rows * (count + 1):
        raise MeasureError(f"{path}: {numbers.size} numbers, expected {rows * (count + 1)}")
    data = numbers.reshape(rows, count + 1)[:, 1:]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return names, data


def device_totals(names, data):
    """Frequency, total output density and each device's own density (V/√Hz).

    A device's vector is named onoise_<path>.<model>; its single sources add
    a suffix such as _flicker, and are left out because the total holds them.
    Returns the device path (instance names without the element) for each.
    """
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise MeasureError("the noise listing holds no frequency or no onoise_spectrum")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, index)
    frequency = data[:, columns["frequency"]]
    total = data[:, columns["onoise_spectrum"]]
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasureError("the noise frequencies do not rise from above zero")
    power = {}
    for name, index in columns.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        stem = name[len("onoise_"):]
        last = stem.rsplit(".", 1)[-1]
        cuts = [m.start() for m in re.finditer("_", last)]
        prefix = stem[:len(stem) - len(last)]
        if any(f"onoise_{prefix}{last[:cut]}" in columns for cut in cuts):
            continue
        path = stem.split(".")
        # inside a subcircuit: a one-letter kind (n., q., r.), the instances and
        # the element; at the top a bare element name
        if len(path) == 1:
            path = ["", path[0], ""]
        elif len(path) < 3 or len(path[0]) != 1:
            raise MeasureError(f"noise vector {name} has no device path")
        # an instance may hold several elements (an HBT with its substrate
        # and thermal resistors), so their powers add under its path
        key = ".".join(path[1:-1])
        power[key] = power.get(key, 0.0) + data[:, index] ** 2
    if not power:
        raise MeasureError("the noise listing holds no device")
    return frequency, total, {key: np.sqrt(value) for key, value in power.items()}


def groups_of(devices, rules):
    """Power of each group in `rules` (name, pattern); the first match takes a device."""
    size = len(next(iter(devices.values())))
    power = {name: np.zeros(size) for name, _ in rules}
    for path, density in devices.items():
        for name, pattern in rules:
            if re.search(pattern, path):
                power[name] = power[name] + density ** 2
                break
        else:
            raise MeasureError(f"device {path} falls in no noise group")
    return power


def check_sum(total, parts, tolerance=0.01):
    """The parts' powers must add to the total's within `tolerance`."""
    whole = np.asarray(total) ** 2
    summed = np.sum(parts, axis=0)
    error = np.max(np.abs(summed / whole - 1))
    if not error <= tolerance:
        raise MeasureError(f"the noise sources add to the total only within "
                           f"{100 * error:.2f}%")


def check_grid(grid):
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or grid.size < 2 or not np.all(np.isfinite(grid)) or grid[0] <= 0 \
            or not np.all(np.diff(grid) > 0):
        raise MeasureError("the noise grid must hold two or more rising positive frequencies")
    return grid


def on_grid(frequency, density, grid):
    """A positive density interpolated log-log onto `grid`, inside its sweep."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if grid[0] < frequency[0] * (1 - 1e-6) or grid[-1] > frequency[-1] * (1 + 1e-6):
        raise MeasureError("the noise grid reaches past the simulated sweep")
    if not np.all(density > 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a noise density is not positive and finite")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def sweep(grid):
    """ngspice noise sweep covering the grid, POINTS_PER_DECADE a decade."""
    low, high = grid[0], grid[-1]
    if high <= low * 1.0001:
        high = low * 10
    return f"dec {POINTS_PER_DECADE} {low:.6e} {high:.6e} 1"


def noise_control(output, source, grid, raw, extra="", after=""):
    return (f"{extra}\nnoise {output} {source} {sweep(grid)}\nsetplot previous\n"
            f"set filetype=ascii\nwrite {raw} all\n{after}\nrusage")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

UNUSED_RING = ["ibcp", "ibdiv0", "ibdiv1", "ibc2c"] + [f"ibaux{k}" for k in range(4)] + \
    [f"ibspine{k}" for k in range(4)] + [f"ibdum{k}" for k in range(1, 4)]


def static_bits(band, code):
    if not 0 <= band <= 31 or not 0 <= code <= 31:
        raise MeasureError(f"band {band} or code {code} lies outside 0 to 31")
    lines = [f"VB{bit} b{bit} 0 {{vddl*{(band >> bit) & 1}}}" for bit in range(5)]
    lines += [f"VC{cell} c{cell} 0 {{vddl*{int(cell <= code)}}}" for cell in range(1, 32)]
    return "\n".join(lines)


def ring_alone(band, code, vp, ac_supply=True):
    """ring_core and ring_tune on the bias, the ring's outputs unloaded."""
    cells = " ".join(f"c{k}" for k in range(1, 32))
    supply = " ac 1" if ac_supply else ""
    return f"""
VDDA vdda 0 dc {{vdd}}{supply}
VDDL vddl 0 {{vddl}}
{spice.BIAS}
{spice.bias_diodes(UNUSED_RING)}
{static_bits(band, code)}
VP vp 0 {vp}
XRING p0 n0 p1 n1 p2 n2 p3 n3 b0 b1 b2 b3 b4
+ {cells}
+ ibring sum nd ngt gb vdda vddl 0 ring_core
XTUNE vp ibgm ibring sum nd ngt gb vdda 0 ring_tune
"""


def line_model():
    """The spine line's reduced input model when it exists, else the full line."""
    reduced = spice.ROOT / "circuits" / "spine_line_reduced.spice"
    if reduced.is_file():
        return reduced, lambda k: f"XLN{k} s{k}p s{k}n spine_line_reduced"
    full = spice.ROOT / "circuits" / "spine_line.spice"
    return full, lambda k: (f"XLN{k} s{k}p s{k}n t{k}0p t{k}0n t{k}1p t{k}1n "
                            f"t{k}2p t{k}2n t{k}3p t{k}3n spine_line")


def kick_plan():
    """Charge and phase, in periods after a rising crossing, of every kick."""
    plan = []
    for k in range(KICK_COUNT):
        phase = (k + 0.5) / KICK_COUNT
        if k in HALF_BEFORE:
            plan.append((KICK_CHARGE / 2, phase))
        plan.append((KICK_CHARGE, phase))
    return plan


def crossing_control(name):
    """Control lines that run on to the next rising crossing of v(p0, n0) and
    leave its time, interpolated between the last two points, in `name`."""
    lines = []
    for sign in ("<", ">"):
        lines += ["delete all", f"stop when v(p0) {sign} v(n0)", "resume"]
    lines += ["let last = length(time) - 1",
              "let ring_after = v(p0)[last] - v(n0)[last]",
              "let ring_before = v(p0)[last - 1] - v(n0)[last - 1]",
              f"let {name} = time[last - 1] + (time[last] - time[last - 1]) * ring_before"
              " / (ring_before - ring_after)"]
    return lines


def kick_control(plan):
    """Control lines that place every kick from the run's own crossings.

    The transient is started paused at STARTUP. Each time is echoed as ngspice
    writes it into the source, and the source is rewritten with every kick so
    far, since the run keeps none of the old list once it is altered.
    """
    lines, points = [], ["0 0"]
    for k, (charge, phase) in enumerate(plan):
        lines += crossing_control("cross_first") + crossing_control("cross_second")
        lines += ["let period = cross_second - cross_first",
                  f"let kick{k} = cross_second + {1 + phase:.6f} * period",
                  f"let early{k} = kick{k} - {KICK_WIDTH / 2:.6e}",
                  f"let late{k} = kick{k} + {KICK_WIDTH / 2:.6e}",
                  f'echo "kick{k} = $&kick{k}"']
        points.append(f"$&early{k} 0 $&kick{k} {2 * charge / KICK_WIDTH:.6e} $&late{k} 0")
        lines += ["alter @iq[pwl] = [ " + " ".join(points) + " ]",
                  f"let ready = kick{k} + {SEARCH_AFTER:.6e}",
                  "delete all", "stop when time > $&ready", "resume"]
    lines += [f"let ready = kick{len(plan) - 1} + {TAIL_AFTER:.6e}",
              "delete all", "stop when time > $&ready", "resume"]
    return "\n".join(lines)


def kick_times(output, plan):
    times = [figure(output, f"kick{k}") for k in range(len(plan))]
    if not all(later > earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the kick times do not rise")
    return times, [charge for charge, _ in plan]


def kick_charges(time, current, times, span=KICK_SPAN):
    """Charge and centroid of every kick, from the current the run fed into p0.

    Each kick is read within `span` of its placed time, by the trapezoid rule
    the run integrates with. Current outside the spans must stay under
    STRAY_SHARE of the peak, so a kick placed where none was asked fails.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    times = np.asarray(times, dtype=float)
    if time.shape != current.shape or time.size < 4 or not np.all(np.diff(time) > 0):
        raise MeasureError("the kick current needs rising times and four or more points")
    if not np.all(np.isfinite(current)):
        raise MeasureError("the kick current holds a value that is not finite")
    if times.size < 1 or not np.all(np.diff(times) > 2 * span):
        raise MeasureError("the kicks come closer than their read span")
    peak = float(np.max(np.abs(current)))
    charges, centroids = [], []
    outside = np.ones(time.size, dtype=bool)
    for k, kick in enumerate(times):
        inside = (time >= kick - span) & (time <= kick + span)
        outside &= ~inside
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"kick {k} at {kick * 1e9:.3f} ns has too few points")
        charge = float(np.trapezoid(current[inside], time[inside]))
        if not charge > 0:
            raise MeasureError(f"kick {k} at {kick * 1e9:.3f} ns fed no charge into p0")
        charges.append(charge)
        centroids.append(float(np.trapezoid(current[inside] * time[inside], time[inside]))
                         / charge)
    if np.any(np.abs(current[outside]) > STRAY_SHARE * peak):
        raise MeasureError("current flows into p0 away from every placed kick")
    return np.array(charges), np.array(centroids)


def check_charges(charges, planned):
    """Each kick's charge within CHARGE_SPREAD of its plan."""
    for k, (charge, plan) in enumerate(zip(charges, planned, strict=True)):
        if abs(charge / plan - 1) > CHARGE_SPREAD:
            raise MeasureError(f"kick {k} fed {charge * 1e15:.2f} fC against "
                               f"{plan * 1e15:.2f} fC planned")


def isf_deck(band, code, vcm):
    line_file, line = line_model()
    cells = " ".join(f"c{k}" for k in range(1, 32))
    plan = kick_plan()
    body = f"""
.include {line_file}
.option klu
VDDA vdda 0 {{vdd}}
VDDL vddl 0 {{vddl}}
{spice.BIAS}
{spice.bias_diodes(["ibcp", "ibdiv1", "ibc2c"])}
{static_bits(band, code)}
VP vp 0 {vcm:.6f}
XRING p0 n0 p1 n1 p2 n2 p3 n3 b0 b1 b2 b3 b4
+ {cells}
+ ibring sum nd ngt gb vdda vddl 0 ring_core
XTUNE vp ibgm ibring sum nd ngt gb vdda 0 ring_tune
{chr(10).join(f"XAUX{k} p{k} n{k} a{k}p a{k}n ibaux{k} vdda 0 aux_buf" for k in range(4))}
XLOAD0 a0p a0n ibdiv0 vdda 0 aux_load
XLOAD1 a1p a1n ibdum1 vdda 0 aux_load
XLOAD2 a2p a2n ibdum2 vdda 0 aux_load
XLOAD3 a3p a3n ibdum3 vdda 0 aux_load
{chr(10).join(f"XSP{k} p{k} n{k} s{k}p s{k}n ibspine{k} vdda 0 spine_drv" for k in range(4))}
{chr(10).join(line(k) for k in range(4))}
IKICK p0 0 PWL(0 0 0.1n 0 0.12n 1m 0.22n 1m 0.24n 0)
IAC 0 p0 dc 0 ac 1
IQ 0 pq pwl(0 0 1n 0)
VQ pq p0 0
"""
    # The time step is capped at ISF_STEP, about 60 points a period at 3.2 GHz
    # rather than the 200 a jitter run would take, to hold the run near a CPU
    # minute and a half. The edges are read by a cubic through four points. The
    # fit of the whole edge train must leave less than FIT_RESIDUAL rms, which a
    # miscounted edge far exceeds.
    control = f"""set numdgt=12
op
ac lin 1 {CAP_HZ:.6e} {CAP_HZ:.6e}
let admittance = 1 / v(p0)
let cnode = imag(admittance) / (2 * pi * {CAP_HZ:.6e})
print cnode
stop when time > {STARTUP:.6e}
tran {ISF_STEP} {RUN_LIMIT:.6e} 0 {ISF_STEP}
{kick_control(plan)}
wrdata isf.dat v(p0) v(n0) i(vq)
rusage"""
    return body, control, plan


def fine_crossings(time, value):
    """Rising zero crossings, each from a cubic through the four nearest points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 4 or not np.all(np.diff(time) > 0):
        raise MeasureError("the waveform needs rising times and four or more points")
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    edges = []
    for k in index:
        low = min(max(k - 1, 0), time.size - 4)
        t = time[low:low + 4] - time[k]
        coeffs = np.polyfit(t, value[low:low + 4], 3)
        linear = -value[k] * (time[k + 1] - time[k]) / (value[k + 1] - value[k])
        roots = [r.real for r in np.roots(coeffs) if abs(r.imag) < 1e-18 and
                 0 <= r.real <= time[k + 1] - time[k]]
        edges.append(time[k] + (min(roots, key=lambda r: abs(r - linear)) if roots else linear))
    return np.array(edges)


def kick_steps(edges, times, recovery):
    """Edge step at every kick, the local period and the kick's phase.

    One least-squares fit takes every edge from a period before the first kick
    to the end: a slow drift of the edge times (a polynomial in the edge
    number) plus a step at each kick. Edges within `recovery` after a kick are
    left out while the swing recovers. Returns (phase, step, period) a kick,
    with the step negative when the edges come earlier, and the fit's rms
    residual.
    """
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if edges.size < 2 or not np.all(np.diff(edges) > 0):
        raise MeasureError("the edge times do not rise")
    if not np.all(np.diff(times) > recovery):
        raise MeasureError("the kicks come closer than the recovery time")
    first = np.searchsorted(edges, times[0])
    start = max(first - 4, 0)
    if first - start < 3 or edges[-1] < times[-1] + recovery:
        raise MeasureError("the edge train does not cover the kicks")
    number = np.arange(edges.size)
    after = np.searchsorted(times, edges, side="right")
    since = edges - times[np.maximum(after - 1, 0)]
    keep = (number >= start) & ((after == 0) | (since > recovery))
    counts = np.bincount(after[keep], minlength=times.size + 1)
    if np.any(counts[1:] < 1):
        raise MeasureError("a kick is followed by no edge clear of its recovery")
    scale = max(number[keep][-1] - start, 1)
    drift = np.vander((number[keep] - start) / scale, DRIFT_DEGREE + 1, increasing=True)
    steps = (after[keep][:, None] > np.arange(times.size)[None, :]).astype(float)
    basis = np.hstack([drift, steps])
    solution, *_ = np.linalg.lstsq(basis, edges[keep], rcond=None)
    residual = float(np.sqrt(np.mean((basis @ solution - edges[keep]) ** 2)))
    slope = np.polynomial.polynomial.polyder(solution[:DRIFT_DEGREE + 1])
    result = []
    for k, kick in enumerate(times):
        last = np.searchsorted(edges, kick) - 1
        period = np.polynomial.polynomial.polyval((last - start) / scale, slope) / scale
        if period <= 0:
            raise MeasureError("the edge fit gives no positive period")
        phase = 2 * math.pi * (kick - edges[last]) / period
        if not 0 <= phase < 2 * math.pi * 1.05:
            raise MeasureError(f"the kick at {kick * 1e9:.3f} ns falls outside its period")
        result.append((min(phase, 2 * math.pi * (1 - 1e-9)), solution[DRIFT_DEGREE + 1 + k],
                       period))
    return result, residual


def gamma_samples(edges, times, charges, qmax, delivered=None):
    """Γ at the phase of every kick, from the rising edge train of v(p0, n0),
    and the fit's rms residual.

    Each sample keeps its planned charge from `charges`, which sorts full and
    half kicks; Γ takes the charge the run `delivered` where it is given."""
    if qmax <= 0:
        raise MeasureError("qmax must be positive")
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or not np.all(np.diff(edges) > 0):
        raise MeasureError("the edge times do not rise")
    before = edges[edges < times[0]]
    if before.size < 4:
        raise MeasureError("too few edges before the first kick")
    recovery = RECOVERY_PERIODS * float(np.median(np.diff(before[-4:])))
    fitted, residual = kick_steps(edges, times, recovery)
    fed = charges if delivered is None else delivered
    if len(fed) != len(charges):
        raise MeasureError("a delivered charge is missing for a kick")
    samples = [(phase, -2 * math.pi * step / period * qmax / charge, planned, period)
               for (phase, step, period), charge, planned in zip(fitted, fed, charges)]
    return samples, residual


def widest_gap(phases):
    """Widest gap between the kicks' phases around the cycle, in periods."""
    phases = np.sort(np.asarray(phases, dtype=float) % (2 * math.pi))
    if phases.size < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError("the ISF needs two or more finite phases")
    return float(np.max(np.diff(np.append(phases, phases[0] + 2 * math.pi)))) / (2 * math.pi)


def gamma_figures(phases, gammas):
    """Mean and rms of Γ over one period, by the trapezoid rule on sorted phases."""
    phases = np.asarray(phases, dtype=float)
    gammas = np.asarray(gammas, dtype=float)
    if phases.size < 8 or phases.shape != gammas.shape or not np.all(np.isfinite(gammas)):
        raise MeasureError("the ISF needs eight or more finite samples")
    order = np.argsort(phases)
    phase = np.append(phases[order], phases[order][0] + 2 * math.pi)
    gamma = np.append(gammas[order], gammas[order][0])
    widest = widest_gap(phases)
    if widest > WIDEST_GAP:
        raise MeasureError(f"the kicks leave a gap of {widest:.2f} of a period")
    mean = np.trapezoid(gamma, phase) / (2 * math.pi)
    rms = math.sqrt(np.trapezoid(gamma ** 2, phase) / (2 * math.pi))
    return mean, rms


def linearity(samples):
    """Shift of the half-charge kicks over that of the full kicks at their phase,
    less one half, as a share of one half, and the largest phase between a pair.

    Each half kick is set at its partner's phase, but its own shift moves the
    partner, so the full kicks' Γ is carried back to the half kick's phase along
    the slope to the next full kick on that side. The ratio is a least-squares
    fit over the pairs, so the pairs where Γ is large carry it, and together
    they must hold as much as two pairs at a quarter of the peak.
    """
    full = sorted(sample for sample in samples if sample[2] == KICK_CHARGE)
    pairs = [(before, after) for before, after in zip(samples, samples[1:])
             if before[2] == KICK_CHARGE / 2 and after[2] == KICK_CHARGE]
    peak = max((abs(sample[1]) for sample in full), default=0.0)
    if peak <= 0:
        raise MeasureError("the full kicks moved no phase")
    phases = np.array([sample[0] for sample in full])
    gammas = np.array([sample[1] for sample in full])
    phases = np.concatenate([phases - 2 * math.pi, phases, phases + 2 * math.pi])
    gammas = np.tile(gammas, 3)
    measured, expected, drifts = [], [], []
    for half, partner in pairs:
        apart = (partner[0] - half[0] + math.pi) % (2 * math.pi) - math.pi
        index = np.searchsorted(phases, partner[0])
        side = -1 if apart > 0 else 1
        slope = (gammas[index + side] - gammas[index]) / (phases[index + side] - phases[index])
        drifts.append(abs(apart))
        measured.append(half[1])
        expected.append(partner[1] - slope * apart)
    measured, expected = np.array(measured), np.array(expected)
    if np.dot(expected, expected) < 2 * (peak / 4) ** 2:
        raise MeasureError("too few half-charge kicks landed where Γ is large")
    ratio = float(np.dot(measured, expected) / np.dot(expected, expected))
    return abs(ratio - 1), max(drifts)


def swing(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points to read the ring's swing")
    return float(np.ptp(value[inside]))


def isf(folder, header, netlist, band, code, vcm):
    folder = Path(folder)
    body, control, plan = isf_deck(band, code, vcm)
    output, cpu = run(folder, "isf", header, netlist, body, control)
    placed, charges = kick_times(output, plan)
    cnode = figure(output, "cnode")
    if not 10e-15 < cnode < 10e-12:
        raise MeasureError(f"node capacitance {cnode * 1e15:.1f} fF is not plausible")
    data = folder / "isf.dat"
    try:
        table = np.loadtxt(data, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {data}: {error}") from None
    if table.shape[1] != 6 or table.shape[0] < 100:
        raise MeasureError(f"{data}: expected three traces")
    # ngspice can write a breakpoint's time twice; the later point is kept
    keep = np.append(np.diff(table[:, 0]) > 0, True)
    time, p0, n0, fed = table[keep, 0], table[keep, 1], table[keep, 3], table[keep, 5]
    delivered, times = kick_charges(time, fed, placed)
    check_charges(delivered, charges)
    edges = fine_crossings(time, p0 - n0)
    if edges.size < 10 or edges[-1] < times[-1]:
        raise MeasureError("the ring stopped or never started in the ISF run")
    vswing = swing(time, p0, times[0] - 1e-9, times[0] - KICK_WIDTH)
    qmax = cnode * vswing
    samples, residual = gamma_samples(edges, times, charges, qmax, delivered)
    if residual > FIT_RESIDUAL:
        raise MeasureError(f"the edge fit leaves {residual * 1e12:.3f} ps rms")
    full = [s for s in samples if s[2] == KICK_CHARGE]
    mean, rms = gamma_figures([s[0] for s in full], [s[1] for s in full])
    miss, drift = linearity(samples)
    if drift > PAIR_PHASE:
        raise MeasureError(f"a half kick lands {drift:.3f} rad from its partner's phase")
    if miss > LINEARITY:
        raise MeasureError(f"half-charge kicks move the phase {100 * miss:.1f}% away from "
                           "half the full kicks' shift")
    if not GAMMA_RMS_RANGE[0] <= rms <= GAMMA_RMS_RANGE[1]:
        raise MeasureError(f"Γrms {rms:.3f} lies outside {GAMMA_RMS_RANGE}")
    return {"isf_rms": rms, "isf_dc": mean, "qmax_c": qmax, "cnode_f": cnode,
            "swing_v": vswing, "kick_share": KICK_CHARGE / qmax, "linearity": miss,
            "widest_gap": widest_gap([s[0] for s in full]),
            "residual_s": residual,
            "period_s": float(np.median([s[3] for s in full])),
            "samples": [(s[0], s[1]) for s in full], "cpu": cpu}


# ------------------------------------------------------------------------------
# Noise densities
# ------------------------------------------------------------------------------

def noise_run(folder, name, header, netlist, body, output, source, grid, extra="",
              after=""):
    grid = check_grid(grid)
    out, cpu = run(folder, name, header, netlist, body,
                   noise_control(output, source, grid, f"{name}.raw", extra, after))
    frequency, total, devices = device_totals(*read_raw(Path(folder) / f"{name}.raw"))
    return out, cpu, grid, frequency, total, devices


def ring_node_noise(folder, header, netlist, band, code, vcm, grid):
    body = ring_alone(band, code, f"{vcm:.6f}", ac_supply=False) + "IINJ 0 p0 dc 0 ac 1\n"
    _, cpu, grid, frequency, total, devices = noise_run(
        folder, "node_noise", header, netlist, body, "v(p0)", "iinj", grid)
    power = groups_of(devices, (("stage", STAGE_DEVICES), ("rest", r".")))
    check_sum(total, list(power.values()))
    if not np.any(power["stage"] > 0):
        raise MeasureError("no device of stage 0 is in the noise listing")
    # equivalent current into p0: output density over the node's transimpedance
    transimpedance_squared = total ** 2 / _input_density(folder, "node_noise") ** 2
    current = power["stage"] / transimpedance_squared
    return {"a2_hz": list(on_grid(frequency, np.sqrt(current), grid) ** 2), "cpu": cpu}


def _input_density(folder, name):
    names, data = read_raw(Path(folder) / f"{name}.raw")
    if "inoise_spectrum" not in names:
        raise MeasureError(f"{name}: no input-referred noise in the listing")
    density = data[:, names.index("inoise_spectrum")]
    if not np.all(density > 0):
        raise MeasureError(f"{name}: the input-referred noise is not positive")
    return density


def step_body(body, code, cells):
    """The deck with the cells a step above `code` on one source, VRAISE, at 0 V."""
    if not 1 <= cells <= 31 - code:
        raise MeasureError(f"{cells} cells above code {code} leave the DAC")
    for cell in range(code + 1, code + cells + 1):
        line = f"VC{cell} c{cell} 0 {{vddl*0}}"
        if line not in body:
            raise MeasureError(f"the tail noise deck holds no low line of cell {cell}")
        body = body.replace(line, f"VC{cell} c{cell} craise 0")
    return body + "VRAISE craise 0 0\n"


def step_control(vp_step):
    """Control lines that print the stage-0 drop at the step points after the noise.

    One DC sweep runs vp half a step either side of its base and the raised
    cells off and on. Each point starts from the last, so it costs one
    operating point's search where separate ops would cost four. Points:
    vp low, base and high with the cells off, then the same with them on.
    """
    if not 0 < vp_step < 1:
        raise MeasureError(f"a vp step of {vp_step} V is not plausible")
    lines = ["dc vp $vplow $vphigh $vphalf vraise 0 $vlogic $vlogic",
             "let drops = v(vdda) - v(cm)",
             "let sweep_points = length(drops)",
             "print sweep_points"]
    for name, index in (("drop_vp_low", 0), ("drop", 1), ("drop_vp_high", 2),
                        ("drop_code", 4)):
        lines += [f"let {name} = drops[{index}]", f"print {name}"]
    return "\n".join(lines)


def step_levels(vp_step):
    """Control lines that keep the sweep's levels as variables.

    The levels come from the sources themselves, so no operating point is
    needed before the noise, and variables outlive the noise's plots.
    """
    levels = {"vplow": f"@vp[dc] - {vp_step / 2:.6e}", "vphigh": f"@vp[dc] + {vp_step / 2:.6e}",
              "vphalf": f"{vp_step / 2:.6e}", "vlogic": "@vddl[dc]"}
    lines = []
    for name, expression in levels.items():
        lines += [f"let {name} = {expression}", f'set {name} = "$&{name}"']
    return "\n".join(lines)


def current_steps(drop, low, high, up):
    """Relative change of the pair current for the code step and the vp step.

    Each drop is the stage-0 load drop, I·R, at the base point, at vp half a
    step down and up, and with the code raised. Both changes must be positive.
    """
    values = (drop, low, high, up)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError("a stage-0 drop of the step points is not positive and finite")
    steps = {"nd": (up - drop) / drop, "gm": (high - low) / drop}
    for line, change in steps.items():
        if not change > 0:
            raise MeasureError(f"the pair current does not rise with the "
                               f"{'code' if line == 'nd' else 'vp'} step "
                               f"({100 * change:.3f}%)")
    return steps


def tail_noise(folder, header, netlist, code, grid, cells, vp_step):
    # the band changes the collectors' capacitance only, so band 0 serves
    body = step_body(ring_alone(0, code, "{vdd/2}", ac_supply=True), code, cells)
    body += ("RCMP p0 cm 1meg noisy=0\nRCMN n0 cm 1meg noisy=0\n")
    out, cpu, grid, frequency, total, devices = noise_run(
        folder, "tail_noise", header, netlist, body, "v(cm)", "vdda", grid,
        step_levels(vp_step), step_control(vp_step))
    if figure(out, "sweep_points") != 6:
        raise MeasureError("the step sweep of the tail noise deck does not hold six points")
    drop = figure(out, "drop")
    if not 0.05 < drop < 2.0:
        raise MeasureError(f"stage 0 drops {drop:.3f} V across its loads, not a running stage")
    steps = current_steps(drop, figure(out, "drop_vp_low"), figure(out, "drop_vp_high"),
                          figure(out, "drop_code"))
    power = groups_of(devices, TAIL_GROUPS)
    check_sum(total, list(power.values()))
    lines = {}
    for line in TAIL_LINES:
        if not np.all(power[line] > 0):
            raise MeasureError(f"no device of the {line} line is in the tail noise listing")
        lines[line] = list(on_grid(frequency, np.sqrt(power[line]) / drop, grid) ** 2)
    return {"lines": list(TAIL_LINES), "rel_hz": [lines[line] for line in TAIL_LINES],
            "current_step": [steps[line] for line in TAIL_LINES],
            "cells": cells, "vp_step_v": vp_step, "drop_v": drop, "cpu": cpu}


def vp_deck(icp_code):
    if not 0 <= icp_code <= 31:
        raise MeasureError(f"pump code {icp_code} lies outside 0 to 31")
    unused = ["ibdiv0", "ibdiv1", "ibc2c"] + [f"ibaux{k}" for k in range(4)] + \
             [f"ibspine{k}" for k in range(4)] + [f"ibdum{k}" for k in range(1, 4)] + \
             ["ibring"]
    bits = "\n".join(f"Vt{k} t{k} 0 {{vddl*{bit}}}"
                     for k, bit in enumerate(spice.bits(icp_code, 5)))
    return f"""
VDDA vdda 0 dc {{vdd}} ac 1
VDDL vddl 0 {{vddl}}
{spice.BIAS}
{spice.bias_diodes(unused)}
Vref ref 0 0
Vdiv div 0 0
Vfu fu 0 0
Vfd fd 0 0
{bits}
Xpfd ref div fu fd up dn vddl 0 pfd
Xlvl up dn upp upn dnp dnn vddl vdda 0 lvl_up
Xcp upp upn dnp dnn t0 t1 t2 t3 t4 vp ibcp vdda 0 cp
{spice.gm_load()}
"""


def vp_noise(folder, header, netlist, icp_code, grid):
    _, cpu, grid, frequency, total, devices = noise_run(
        folder, "vp_noise", header, netlist, vp_deck(icp_code), "v(vp, xgm.vref)", "vdda",
        grid)
    power = groups_of(devices, VP_GROUPS)
    check_sum(total, list(power.values()))
    sources = [name for name, _ in VP_GROUPS]
    densities = [list(on_grid(frequency, np.sqrt(power[name]), grid) ** 2)
                 if np.all(power[name] > 0) else [0.0] * grid.size for name in sources]
    return {"sources": sources, "v2_hz": densities,
            "total_v2_hz": list(on_grid(frequency, total, grid) ** 2), "cpu": cpu}


# ------------------------------------------------------------------------------
# Reference path
# ------------------------------------------------------------------------------

def ref_deck():
    return f"""
VDDL vddl 0 {{vddl}}
VIN refsrc 0 dc 0 ac 1
RSRC refsrc refin {SOURCE_OHM}
Xrefbuf refin ref vddl 0 refbuf
Xpfd ref div 0 0 up dn vddl 0 pfd
Vdiv div 0 0
Xbbpd ref div 0 0 0 0 early vddl 0 bbpd
Xlogck logck ref vddl 0 sg13g2_buf_1
VEDGE edgesrc 0 pulse(0 {{vddl}} 0.2n {REF_EDGE:.3e} {REF_EDGE:.3e} 1n 4n)
REDGE edgesrc edgein {SOURCE_OHM}
Xedgebuf edgein edgeout vddl 0 refbuf
Xedgepfd edgeout div 0 0 eup edn vddl 0 pfd
Xedgebbpd edgeout div 0 0 0 0 eearly vddl 0 bbpd
Xedgeck edgeck edgeout vddl 0 sg13g2_buf_1
"""


def ref_control(grid):
    # The threshold is found by a DC sweep of the input, the chain being
    # non-inverting, and both inner nodes are then read at that point.
    return f"""tran 1p 1.2n 0 1p
let vmid = v(xedgebuf.mid)
let vout = v(edgeout)
wrdata ref_edge.dat vmid vout
dc vin 0.3 0.9 2m
let half = v(vddl)[0] / 2
meas dc vth when v(ref)=half rise=1
print vth
alter vin dc = $&vth
op
print v(xrefbuf.mid) v(ref)
noise v(xrefbuf.mid) vin {sweep(grid)}
setplot previous
set filetype=ascii
write ref_mid.raw all
noise v(ref) vin {sweep(grid)}
setplot previous
write ref_out.raw all
rusage"""


def slew_at_half(time, value, level):
    """Largest slope of `value` in the band of SLEW_BAND of `level` on its first edge."""
    low, high = SLEW_BAND[0] * level, SLEW_BAND[1] * level
    inside = (value >= low) & (value <= high)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few points on the edge to read its slew")
    slope = np.gradient(value, time)[inside]
    return float(np.max(np.abs(slope)))


def folded_jitter(frequency, density, slew, grid, reference_hz=REF_HZ):
    """Edge-time density s²/Hz: the density below fref/2 as it is, the power
    above folded evenly into 0 to fref/2."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if slew <= 0:
        raise MeasureError("the edge slew must be positive")
    nyquist = reference_hz / 2
    above = frequency >= nyquist
    if np.count_nonzero(above) < 2:
        raise MeasureError("the noise sweep does not reach past half the reference")
    folded = np.trapezoid(power[above], frequency[above]) / nyquist
    return on_grid(frequency, np.sqrt(power + folded), grid) ** 2 / slew ** 2


def ref_jitter(folder, header, netlist, grid):
    grid = check_grid(grid)
    wide = np.array([grid[0], max(grid[-1], 100e9)])
    output, cpu = run(folder, "ref_jitter", header, netlist, ref_deck(), ref_control(wide))
    figure(output, "vth")
    time, (mid, out) = spice.read_wrdata(Path(folder) / "ref_edge.dat", 2)
    level = float(np.max(out))
    if level <= 0.5:
        raise MeasureError("the reference buffer's output never rises")
    slews = {"mid": slew_at_half(time, mid, level), "out": slew_at_half(time, out, level)}
    jitter = np.zeros(grid.size)
    for node, stage in (("mid", r"^xrefbuf\.xin\."), ("out", r"^xrefbuf\.xdrv\.")):
        frequency, _, devices = device_totals(*read_raw(Path(folder) / f"ref_{node}.raw"))
        own = groups_of(devices, (("own", stage), ("rest", r".")))["own"]
        if not np.all(own > 0):
            raise MeasureError(f"no noise of the inverter that drives {node}")
        jitter = jitter + folded_jitter(frequency, np.sqrt(own), slews[node], grid)
    # the div input passes an equal refbuf
    return {"s2_hz": list(2 * jitter), "slew_v_per_s": slews, "cpu": cpu}
