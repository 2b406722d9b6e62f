#!/usr/bin/env python3
# ==============================================================================
# loop.py                  closed loop in the split form
# ==============================================================================
"""Loop bench at one corner, split form.

The ring, the pump and the detectors are characterised on transistors first.
The settling run then closes the loop at each channel with ring_core and the
dividers stood in by a model fitted to that characterisation
(benches/ring_div_fit.spice), every other block on transistors and the
integral path in Icarus through d_cosim. The ten-cycle run starts every block
on transistors in lock at N = 32, with the characterised band, the word that
puts the transistor ring on N fref at the pump's lock vp, and the tail filter
at the word's mean, and steps the reference phase by 50 ps. It runs beside
the settling runs.
"""

import json
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from arnica import cases, cycle_loop, efm  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
import characterise  # noqa: E402
import pump  # noqa: E402
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

REF_PERIOD = 10e-9
REF_HZ = 1 / REF_PERIOD
CHANNELS = (28, 32)
TEN_CHANNEL = 32
WORD_PER_CODE = 2048
PHASE_ERROR = 100e-12
TREF0 = 2e-9
ALIGN_STOP = 3.5e-9
SETTLE_STOP = 1200e-9
# the fitted ring has no fast node, so the settling run's step is left to the
# detectors' edges; 50 ps moved no phase error by more than 2.1 ps from 5 ps
SETTLE_MAX_STEP = "50p"
WINDOW_CYCLES = 20
SETTLE_TOLERANCE = 5e-12
LOCK_LIMIT = 25e-12
DECISION_LEAD = 0.2e-9
ICARUS_TIMEOUT_S = 120
REF_SHARPNESS = 40
KI = cases.KI_RESET
SPLIT = efm.Split(1, 2, 8)
DITHER_MODE = efm.DITHER_ZEROTH

# the pump's lock run, read over whole periods that hold their pulses
LOCK_READ_CYCLES = 4
LOCK_READ_LEAD = 1e-9

# ten cycles on transistors: in lock from the first divider edge, the step
# after STEP_EDGE reference edges, then TEN_CYCLES more. After the third edge
# the phase still moved 8 ps a cycle from the ring's start at tt.
START_STOP = 22e-9
STEP_EDGE = 5
TEN_CYCLES = 10
REFERENCE_STEP = 50e-12
# The divider gives one or two edges before the ring has settled from its
# kick (start-up 6.3 to 8.0 ns on the osc bench) and the first pump event has
# passed. Each meets a lone reference pulse, so that the PFD does not hold DN
# until the clock starts, and the loop takes its first edge after
# START_SETTLED. With the first full edge at 4.0 ns at ss the ring still ran
# 0.4% fast through that period and the next edge came 30 ps early.
START_SETTLED = 10e-9
LONE_PULSE = 0.5e-9
START_MATCH = 5e-12
# a reference or a reset that never comes within a run
NEVER = 1e-6

# The ring run reads the transistor ring at the ten cycles' time step after its
# kick has settled, over the first three of the pre-step edges' periods.
RING_START = 15e-9
RING_STOP = 45e-9
RING_PERIODS = 50

# time constants tried by the fit of the Kvp step response
LAG_TAUS = np.geomspace(0.1e-9, 50e-9, 46)


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def decisions(time, clock, early, threshold, cycles):
    """BBPD decisions of the last `cycles` reference cycles, read just before
    each clock edge that the accumulator takes them on."""
    levels = decision_levels(time, clock, early, threshold)
    if len(levels) < cycles:
        raise MeasureError(f"{len(levels)} reference edges, need {cycles}")
    early_count = int(np.sum(levels[-cycles:] > threshold))
    return early_count, cycles - early_count


def decision_levels(time, clock, early, threshold):
    edges = measure.rising_edges(time, clock, threshold)
    edges = edges[edges - DECISION_LEAD > time[0]]
    return np.interp(edges - DECISION_LEAD, time, early)


def lock_cycle(errors, early, window, limit):
    """Cycle count at the end of the first window of `window` cycles that
    holds both decisions, from which on every window's mean error is within
    `limit`; None when the run never gets there."""
    errors = np.asarray(errors, dtype=float)
    early = np.asarray(early, dtype=bool)
    if errors.size != early.size or errors.size < window:
        raise MeasureError(f"{errors.size} errors and {early.size} decisions, "
                           f"need {window} of each")
    kernel = np.ones(window) / window
    mean = np.convolve(errors, kernel, mode="valid")
    share = np.convolve(early.astype(float), kernel, mode="valid")
    outside = np.flatnonzero(np.abs(mean) > limit)
    first = 0 if outside.size == 0 else outside[-1] + 1
    both = np.flatnonzero((share[first:] > 0) & (share[first:] < 1))
    if both.size == 0:
        return None
    return int(first + both[0] + window)


def worse(values, pick):
    """The channel whose value `pick` ranks first, and that value."""
    if not values:
        raise MeasureError("no channel to compare")
    channel = pick(values, key=values.get)
    return channel, values[channel]


def first_phase_error(time, ref, div, threshold):
    ref_edges = measure.rising_edges(time, ref, threshold)
    div_edges = measure.rising_edges(time, div, threshold)
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise MeasureError("no reference or divider edge to align")
    return float(div_edges[np.argmin(np.abs(div_edges - ref_edges[0]))] - ref_edges[0])


def start_phase(f_start, first_edge, n_div):
    """Model phase at time zero that puts its first divider edge at `first_edge`."""
    phase = 1.0 - first_edge * f_start / n_div
    if not 0.0 < phase < 1.0:
        raise MeasureError(f"no start phase puts the first edge at {first_edge * 1e9:.2f} ns")
    return phase


def time_mean(time, value, start, stop):
    """Mean of a waveform over [start, stop], weighted by time, not by sample."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the mean from {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies "
                           "outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def filter_start(low, high, word):
    """Tail filter voltage at the word's mean code, between its whole code
    (`low`) and the next (`high`)."""
    if low == high:
        raise MeasureError("one DAC cell did not move the tail filter")
    return low + (word / WORD_PER_CODE - word // WORD_PER_CODE) * (high - low)


def corrected_word(code, ring_hz, target_hz, cell_hz):
    """Accumulator word that moves the ring from `ring_hz`, read at whole
    code `code`, onto `target_hz` by the cell step `cell_hz`."""
    if not all(np.isfinite([ring_hz, target_hz, cell_hz])):
        raise MeasureError("the word correction needs finite frequencies")
    if ring_hz <= 0 or target_hz <= 0:
        raise MeasureError("the word correction needs positive frequencies")
    if cell_hz == 0:
        raise MeasureError("a cell step of zero cannot correct the word")
    return int(round((code + (target_hz - ring_hz) / cell_hz) * WORD_PER_CODE))


def ring_reading(time, ring, clock, threshold, start, stop, first_reference):
    """Ring frequency over [start, stop] and the buffered reference's delay
    behind `first_reference`."""
    ring_hz = measure.mean_frequency(measure.rising_edges(time, ring, 0.0), start, stop,
                                     RING_PERIODS)
    edges = measure.rising_edges(time, clock, threshold)
    edges = edges[edges > first_reference]
    if len(edges) == 0:
        raise MeasureError("no buffered reference edge in the ring run")
    return ring_hz, float(edges[0] - first_reference)


def drift_per_cycle(errors):
    """Slope of a line through phase errors one reference cycle apart."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 3:
        raise MeasureError(f"{errors.size} phase errors, need 3 for a drift")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error for the drift is not finite")
    return float(np.polyfit(np.arange(errors.size), errors, 1)[0])


def step_response(ref_edges, div_edges, step_edge, cycles):
    """Phase error after the reference step, less its mean over the two
    edges before it, one value for the step edge and each of `cycles` after."""
    if len(ref_edges) < step_edge + cycles + 1 or step_edge < 2:
        raise MeasureError(f"{len(ref_edges)} reference edges, need {step_edge + cycles + 1}")
    errors = measure.phase_errors(ref_edges[:step_edge + cycles + 1], div_edges,
                                  REF_PERIOD)
    before = float(np.mean(errors[step_edge - 2:step_edge]))
    return errors[step_edge:] - before, before


def model_response(model, step_edge, cycles):
    """The model's phase error from the step edge on, less its mean over the
    two edges before it, as step_response reads the transistors."""
    if len(model) < step_edge + cycles + 1 or step_edge < 2:
        raise MeasureError(f"{len(model)} model edges, need {step_edge + cycles + 1}")
    return model[step_edge:] - float(np.mean(model[step_edge - 2:step_edge]))


def miscounts(ring_edges, div_edges, first, count, n_div):
    """Divider periods, from div edge `first` on, whose ring cycles differ from N."""
    if len(div_edges) < first + count + 1:
        raise MeasureError(f"{len(div_edges)} divider edges, need {first + count + 1}")
    spans = zip(div_edges[first:first + count], div_edges[first + 1:first + count + 1])
    cycles = [int(np.sum((ring_edges >= start) & (ring_edges < stop))) for start, stop in spans]
    return sum(cycle != n_div for cycle in cycles), cycles


# ------------------------------------------------------------------------------
# Kvp step response
# ------------------------------------------------------------------------------

def fit_step(times, shares):
    """Direct share and two first-order lags (share, tau) through a Kvp step
    response given as shares of its last point; the three shares sum to one.

    Each pair of time constants from LAG_TAUS is tried, the shares solved by
    least squares, and the closest kept.
    """
    times = np.asarray(times, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if times.size == 0 or times.size != shares.size:
        raise MeasureError("the Kvp step response needs as many shares as times")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(shares))):
        raise MeasureError("the Kvp step response holds a value that is not finite")
    if times[0] <= 0 or np.any(np.diff(times) <= 0):
        raise MeasureError("the Kvp step response's times must be positive and rising")
    if abs(shares[-1] - 1) > 1e-9:
        raise MeasureError("the Kvp step response must end at a share of 1")
    if times.size == 1:
        return 1.0, (0.0, float(LAG_TAUS[0])), (0.0, float(LAG_TAUS[-1]))
    best = None
    for k, fast in enumerate(LAG_TAUS):
        for slow in LAG_TAUS[k + 1:]:
            # share(t) = 1 - a1 exp(-t/tau1) - a2 exp(-t/tau2), the direct share 1 - a1 - a2
            basis = np.column_stack([np.exp(-times / fast), np.exp(-times / slow)])
            lags, *_ = np.linalg.lstsq(basis, 1 - shares, rcond=None)
            residual = float(np.sum((1 - basis @ lags - shares) ** 2))
            if best is None or residual < best[0]:
                best = (residual, lags, fast, slow)
    _, (first, second), fast, slow = best
    return 1 - first - second, (float(first), float(fast)), (float(second), float(slow))


def model_step(channel, chars, step, cycles, start_error=0.0, edges_before=0):
    """Phase error of the cycle model from `start_error` off lock, with the
    reference stepped late by `step` after `edges_before` edges, one value an edge."""
    times, shares = chars["kvp_step"]
    parameters = cycle_loop.LoopParameters(
        reference_hz=REF_HZ, divide=channel["divide"],
        proportional_hz=channel["icp_a"] * chars["rp_ohm"] * channel["kvp_hz_per_v"],
        cell_step_hz=channel["df_cell_hz"],
        rc_pole_hz=1 / (2 * np.pi * chars["tail_pole_s"]),
        split=SPLIT, dither_mode=DITHER_MODE,
        ripple_pole_hz=chars["ripple_hz"], bbpd_offset_s=0.0,
        kvp_step_s=tuple(times), kvp_step_share=tuple(shares))
    # the model's first edge sets its own reference, so a step there is an error
    edges = edges_before + cycles + 1
    reference = np.where(np.arange(edges) >= edges_before, step, 0.0)
    start = start_error - reference[0]
    run = cycle_loop.simulate(parameters, edges, KI, initial_error_s=start,
                              quantised=False, reference_phase_s=reference - reference[0])
    return run.timing_error


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def characterisation(folder, header, netlist, vdd, vddl, corner, temperature_c, log=print):
    """Both channels' ring, pump and detector figures at this corner, from the
    one characterisation module, with the names the runs below read."""
    chars = characterise.characterise(folder, header, netlist, vdd, vddl, corner,
                                      temperature_c, log=log, noise=False)
    blocks = chars["blocks"]
    for n, channel in chars["channels"].items():
        channel["divide"] = n
    return dict(chars, rp_ohm=blocks["rp_ohm"], vcm_v=blocks["vcm_v"],
                bbpd_skew_s=chars["detectors"]["skew"])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def logic_build(folder, word, name):
    """The integral path compiled with the preset accumulator word."""
    target = folder / f"{name}.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    try:
        result = subprocess.run(
            ["iverilog", "-g2012", "-s", "loop_cosim", f"-Ploop_cosim.PRESET_WORD={word}",
             f"-Ploop_cosim.KI={KI}", "-o", str(target)] + sources,
            capture_output=True, text=True, timeout=ICARUS_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"iverilog did not run: {error}") from None
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{result.stderr}")
    return target


# A pulse source's breakpoints, met by a d_cosim event, stopped the run at a
# time step of 1e-23 s; this clock has no breakpoints.
def reference_source(first_edge, step=0.0, step_time=None, lone_edges=()):
    """Reference clock from first_edge on; from step_time its edges come
    `step` later. Gate and step both fall in the clock's low half. Each of
    `lone_edges` adds one pulse of half a nanosecond ahead of the clock."""
    delay = f"{first_edge:.6e}"
    if step_time is not None:
        delay += f" + {step:.6e} * (time > {step_time:.6e})"
    gate = first_edge - REF_PERIOD / 4
    pulses = "".join(
        f" + 0.25 * (1 + tanh({REF_SHARPNESS / 1e-9:.6e} * (time - {edge:.6e})))"
        f" * (1 - tanh({REF_SHARPNESS / 1e-9:.6e} * (time - {edge + LONE_PULSE:.6e})))"
        for edge in lone_edges)
    return (f"Bref refsrc 0 V = {{vddl}} * ((time > {gate:.6e}) * 0.5 * (1 + tanh("
            f"{REF_SHARPNESS} * sin(2 * pi * {REF_HZ:.6e} * (time - ({delay})))))"
            f"{pulses})")


def diode(name, node, width="10u", length="1u"):
    return (f"XMD{name} {node} {node} 0 0 sg13_hv_nmos w={width} l={length} ng=2 "
            "ad=1.9p as=3.4p pd=10.76u ps=21.36u")


def logic_section(word, trst, vvp):
    """Integral path in Icarus, its input cells and its DAC line drivers.

    ngspice lowercases the deck, sim_args included, so the image is named
    relative to the run folder, where ngspice runs.
    """
    preset_code = word // WORD_PER_CODE
    lines = " ".join(f"l{k}" for k in range(31, 0, -1))
    gates = " ".join(f"g{k}" for k in range(31, 0, -1))
    # lines below the preset code leave the logic inverted
    outputs = "\n".join(
        f"XO{k} c{k} g{k} vddl 0 {'sg13g2_inv_1' if k <= preset_code else 'sg13g2_buf_1'}"
        for k in range(1, 32))
    return f"""* integral path in Icarus
XLck clk_in clk_logic vddl 0 sg13g2_buf_1
XLearly early_in early vddl 0 sg13g2_buf_1
Vrst rst_src 0 pwl(0 0 {trst:.6e} 0 {trst + 0.1e-9:.6e} {{vddl}})
.model logic_in adc_bridge in_low=0.5 in_high=0.7
.model logic_out dac_bridge out_low=0 out_high=1.2 t_rise=40p t_fall=40p
.model logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"]
Ain [rst_src early_in clk_in] [rst_d early_d clk_d] logic_in
Alogic [rst_d early_d clk_d] [{lines}] logic
Aout [{lines}] [{gates}] logic_out
{outputs}"""


def spine_lines():
    """spine_line as its reduced input model; the taps are left to rshunt."""
    return f""".include {ROOT / "circuits" / "spine_line_reduced.spice"}
.subckt spine_line inp inn t0p t0n t1p t1n t2p t2n t3p t3n
Xinput inp inn spine_line_reduced
.ends spine_line"""


def transistor_deck(band, presets, tref, trst, vvp, step_time, filter_v, lone_edges=(),
                    held_vp=None):
    """Every block on transistors, four spine drivers on reduced lines, the
    reference stepped at step_time; with `held_vp`, vp held by a source."""
    cells = " ".join(f"c{k}" for k in range(1, 32))
    filter_ic = "" if filter_v is None else f" v(xtop.xtune.sumf)={filter_v:.9f}"
    # The ring run reads the ring at the lock's vp, as the characterisation
    # does, so the pump there works into a source. The ten cycles hold nothing.
    hold = "" if held_vp is None else f"Vhold vp 0 {held_vp:.6f}"
    return f"""
.include {ROOT / "circuits" / "pll_top.spice"}
{spine_lines()}
VDDA vdda 0 {{vdd}}
VDDL vddl 0 {{vddl}}

* reference, 100 MHz from 50 ohm, stepped late by {REFERENCE_STEP * 1e12:.0f} ps
{reference_source(tref, REFERENCE_STEP, step_time, lone_edges)}
Rref refsrc ref_in 50

Xtop ref_in clk_logic early
+ {cells}
+ b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 d0 d1 d2 d3 n_sel
+ div vp tap_p tap_n p0 vdda vddl 0 pll_top

* register outputs, N = 32
{spice_run.register_bits("band", band, 5, "b")}
{spice_run.register_bits("icp", presets["icp_code"], 5, "t")}
{spice_run.register_bits("trim", presets["trim"], 4, "d")}
Vsel sel_src 0 {{vddl}}
XRsel n_sel sel_src vddl 0 sg13g2_buf_1

{logic_section(presets["word"], trst, vvp)}

* The detector starts reset, and the tail filter at the word's mean code as
* if the modulator had run. The ring gets a 0.1 ns kick out of one node,
* because an .ic on its nodes stops the operating point.
.ic v(xtop.xpfd.resetb)=0{filter_ic}
{hold}
Ikick p0 0 pwl(0 0 0.1n 0 0.12n 1m 0.22n 1m 0.24n 0)
.option klu rshunt=1e12
.save v(clk_logic) v(div) v(p0) v(xtop.n0) v(vp) i(vdda) i(vddl) v(xtop.sum)
+ v(xtop.xtune.sumf)
"""


def tail_deck(band, code, vp):
    """ring_core and ring_tune on the bias at a fixed band and code, for the
    tail filter's voltage at that code and the next."""
    cells = " ".join(f"c{k}" for k in range(1, 32))
    lines = "\n".join(f"VC{k} c{k} 0 dc {{vddl*{int(k <= code)}}}" for k in range(1, 32))
    bands = "\n".join(f"VB{k} b{k} 0 dc {{vddl*{bit}}}"
                      for k, bit in enumerate(spice_run.bits(band, 5)))
    unused = ["ibcp", "ibdiv0", "ibdiv1", "ibc2c"] + [f"ibaux{k}" for k in range(4)] + \
             [f"ibspine{k}" for k in range(4)] + [f"ibdum{k}" for k in range(1, 4)]
    return f"""
VDDA vdda 0 {{vdd}}
VDDL vddl 0 {{vddl}}
{spice_run.BIAS}
{chr(10).join(diode(node, node) for node in unused)}
{lines}
{bands}
Vvp vp 0 dc {vp:.6f}
XRING p0 n0 p1 n1 p2 n2 p3 n3 b0 b1 b2 b3 b4
+ {cells}
+ ibring sum nd ngt gb vdda vddl 0 ring_core
XTUNE vp ibgm ibring sum nd ngt gb vdda 0 ring_tune
"""


def tail_control(code, vddl):
    return f"""set numdgt=12
op
let tail_low = v(xtune.sumf)
let sum_low = v(sum)
print tail_low sum_low
alter vc{code + 1} dc = {vddl}
op
let tail_high = v(xtune.sumf)
print tail_high"""


def pump_deck(code, vdd):
    """Pump held idle, up and down at Vcm, and a fourth copy for its impedance."""
    states = {"idle": "0 high 0 high", "up": "high 0 0 high",
              "down": "0 high high 0", "ac": "0 high 0 high"}
    outputs = ["ibcp", "ibgm", "ibring", "ibaux0", "ibaux1", "ibaux2", "ibaux3",
               "ibdiv0", "ibdiv1", "ibc2c", "ibspine0", "ibspine1", "ibspine2",
               "ibspine3", "ibdum1", "ibdum2", "ibdum3"]
    bits = " ".join("high" if bit else "0" for bit in spice_run.bits(code, 5))
    blocks = []
    for state, controls in states.items():
        nodes = " ".join(f"{node}_{state}" for node in outputs)
        blocks.append(f"XBIAS_{state} {nodes} vdda 0 bias")
        blocks += [diode(f"{node}_{state}", f"{node}_{state}") for node in outputs[1:]]
        blocks.append(f"Xcp_{state} {controls} {bits} vp_{state} ibcp_{state} vdda 0 cp")
        if state == "ac":
            blocks.append("Iac 0 vp_ac dc 0 ac 1")
        else:
            blocks.append(f"Vvp_{state} vp_{state} 0 {vdd / 2:.6f}")
    return "VDDA vdda 0 {vdd}\nVHIGH high 0 {vddl}\n" + "\n".join(blocks) + "\n"


PUMP_CONTROL = """op
let idle = i(vvp_idle)
let up = i(vvp_up)
let down = i(vvp_down)
let rest = v(vp_ac)
print idle up down rest
ac dec 50 1meg 2g
let zmag = mag(v(vp_ac))
let zcut = zmag[0] / sqrt(2)
meas ac ripple when zmag = zcut fall = 1
print ripple"""


def settling_deck(channel, chars, presets, phase0, trst, vvp, fit_step_response):
    icp = spice_run.bits(presets["icp_code"], 5)
    trims = spice_run.bits(presets["trim"], 4)
    cells = " ".join(f"c{k}" for k in range(1, 32))
    unused = ["ibdiv0", "ibdiv1", "ibc2c"] + [f"ibaux{k}" for k in range(4)] + \
             [f"ibspine{k}" for k in range(4)] + [f"ibdum{k}" for k in range(1, 4)]
    direct, (share1, tau1), (share2, tau2) = fit_step_response
    return f"""
.include {ROOT / "benches" / "ring_div_fit.spice"}
VDDA vdda 0 {{vdd}}
VDDL vddl 0 {{vddl}}
{spice_run.BIAS}
* outputs whose blocks are stood in by the model end in a diode
{chr(10).join(diode(node, node) for node in unused)}

* reference, 100 MHz from 50 ohm with edges near 80 ps
{reference_source(TREF0)}
Rref refsrc ref_in 50

* detectors and pump on transistors
Xrefbuf ref_in clk_logic vddl 0 refbuf
Xpfd clk_logic div 0 0 up dn vddl 0 pfd
Xlvl up dn upp upn dnp dnn vddl vdda 0 lvl_up
Xcp upp upn dnp dnn t0 t1 t2 t3 t4 vp ibcp vdda 0 cp
Xbbpd clk_logic div d0 d1 d2 d3 early vddl 0 bbpd
{chr(10).join(f"Vt{k} t{k} 0 {{vddl*{icp[k]}}}" for k in range(5))}
{chr(10).join(f"Vd{k} d{k} 0 {{vddl*{trims[k]}}}" for k in range(4))}

{spice_run.gm_load()}

* ring_core and dividers, fitted
Xring vp {cells} div vddl 0 ring_div_fit
+ fmid={channel["f_mid_hz"]:.9e} kvp={channel["kvp_hz_per_v"]:.6e} vcm={chars["vcm_v"]:.6f}
+ dfcell={channel["df_cell_hz"]:.6e} code0={characterise.BASE_CODE} tau={chars["tail_pole_s"]:.6e}
+ ndiv={channel["divide"]} phase0={phase0:.9f} code_start={presets["word"] / WORD_PER_CODE:.6f}
+ direct={direct:.6f} share1={share1:.6f} tau1={tau1:.6e} share2={share2:.6f} tau2={tau2:.6e}

{logic_section(presets['word'], trst, vvp)}

* the detector starts reset
.ic v(xpfd.resetb)=0
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def lock_vp(folder, header, netlist, chars, channel, cpu):
    """Mean vp of the pump held at the BBPD's zero, where the loop settles."""
    n = channel["divide"]
    refs, body = pump.lock_deck(chars["bbpd_skew_s"], channel["icp_code"], chars["bbpd_trim"])
    _, cpu[f"lock_{n}"] = spice_run.run(folder, f"lock_{n}", header, netlist, body,
                                        f"tran 2p {refs[-1]:.6e} 0 20p\nwrdata lock_{n}.dat v(vp)",
                                        title="loop")
    time, (vp,) = measure.read_wrdata(folder / f"lock_{n}.dat", 1)
    stop = refs[-1] - LOCK_READ_LEAD
    return time_mean(time, vp, stop - LOCK_READ_CYCLES * REF_PERIOD, stop)


def fitted_word(channel, chars, vp):
    """Word that puts the fitted ring on N fref at vp."""
    needed = channel["needed_code"] - \
        channel["kvp_hz_per_v"] * (vp - chars["vcm_v"]) / channel["df_cell_hz"]
    return int(round(needed * WORD_PER_CODE))


def settle(folder, header, netlist, chars, channel, vp, threshold, step_fit, cpu):
    """Pull-in from a 100 ps phase error at one channel, and its figures."""
    n = channel["divide"]
    word = fitted_word(channel, chars, vp)
    presets = {"icp_code": channel["icp_code"], "trim": chars["bbpd_trim"], "word": word}
    vvp = logic_build(folder, word, f"loop_cosim_{n}")

    # first divider edge placed PHASE_ERROR after the buffered reference
    f_start = channel["f_mid_hz"] + \
        channel["df_cell_hz"] * (word / WORD_PER_CODE - characterise.BASE_CODE)
    trst = TREF0 + 1e-9
    aim = TREF0 + PHASE_ERROR
    phase0 = start_phase(f_start, aim, n)
    deck = settling_deck(channel, chars, presets, phase0, trst, vvp, step_fit)
    _, cpu[f"align_{n}"] = spice_run.run(
        folder, f"align_{n}", header, netlist, deck,
        f"set numdgt=12\ntran 5p {ALIGN_STOP:.6e} 0 5p\nwrdata align_{n}.dat v(clk_logic) v(div)",
        title="loop")
    time, (ref, div) = measure.read_wrdata(folder / f"align_{n}.dat", 2)
    reference_delay = measure.rising_edges(time, ref, threshold)[0] - TREF0
    aim -= first_phase_error(time, ref, div, threshold) - PHASE_ERROR
    phase0 = start_phase(f_start, aim, n)

    deck = settling_deck(channel, chars, presets, phase0, trst, vvp, step_fit)
    _, cpu[f"settle_{n}"] = spice_run.run(
        folder, f"settle_{n}", header, netlist, deck,
        f"set numdgt=12\ntran 5p {SETTLE_STOP:.6e} 0 {SETTLE_MAX_STEP}\n"
        f"wrdata settle_{n}.dat v(clk_logic) v(div) v(vp) v(early) v(xring.code)",
        title="loop")
    time, (ref, div, vp_wave, early, code) = measure.read_wrdata(folder / f"settle_{n}.dat", 5)
    figures = measure.lock_figures(time, ref, div, threshold, REF_PERIOD,
                                   WINDOW_CYCLES, SETTLE_TOLERANCE, TREF0)
    early_count, late_count = decisions(time, ref, early, threshold, WINDOW_CYCLES)

    # phase lock from the first window that meets both rows
    ref_edges = measure.rising_edges(time, ref, threshold)
    div_edges = measure.rising_edges(time, div, threshold)
    ref_edges = ref_edges[ref_edges > TREF0 - REF_PERIOD]
    errors = measure.phase_errors(ref_edges, div_edges[div_edges > TREF0], REF_PERIOD)
    levels = decision_levels(time, ref, early, threshold)
    # the BBPD's decision on an edge is read before the next one
    count = min(len(errors) - 1, len(levels) - 1)
    locked_at = lock_cycle(errors[:count], levels[1:count + 1] > threshold,
                           WINDOW_CYCLES, LOCK_LIMIT)

    tail = time > time[-1] - WINDOW_CYCLES * REF_PERIOD
    return {
        "vp_lock_v": vp,
        "preset_word": word,
        "reference_delay_s": reference_delay,
        "initial_phase_error_s": first_phase_error(time, ref, div, threshold),
        "freq_error_ppm": figures["freq_error_ppm"],
        "phase_error_ps": figures["final_phase_error_ps"],
        "phase_error_spread_ps": figures["phase_error_spread_ps"],
        "settling_ns": figures["settling_ns"],
        "early": early_count,
        "minority_decisions": min(early_count, late_count),
        "phase_lock_ns": None if locked_at is None else locked_at * REF_PERIOD * 1e9,
        "vp_final_v": time_mean(time, vp_wave, time[tail][0], time[-1]),
        "final_word": int(round(time_mean(time, code, time[tail][0], time[-1]) * WORD_PER_CODE)),
    }


def tail_filter(folder, header, netlist, band, word, vp, vddl, cpu):
    """Tail filter voltage for the word's mean code, and the diode node at its whole code."""
    code = word // WORD_PER_CODE
    output, cpu["tail"] = spice_run.run(folder, "tail", header, netlist,
                                        tail_deck(band, code, vp), tail_control(code, vddl),
                                        title="loop")
    low, high = spice_run.value(output, "tail_low"), spice_run.value(output, "tail_high")
    return filter_start(low, high, word), spice_run.value(output, "sum_low"), high - low


def ring_run(folder, header, netlist, band, presets, vp, vvp, threshold, cpu):
    """Transistor ring at the preset's whole code with vp held, in the ten
    cycles' deck at their time step, and the reference buffer's delay."""
    _, cpu["ring"] = spice_run.run(
        folder, "ring", header, netlist,
        transistor_deck(band, presets, TREF0, NEVER, vvp, None, None, held_vp=vp),
        f"set numdgt=12\ntran 5p {RING_STOP:.6e} 0 5p\nwrdata ring.dat v(p0,xtop.n0) v(clk_logic)",
        title="loop")
    time, (ring, clock) = measure.read_wrdata(folder / "ring.dat", 2)
    return ring_reading(time, ring, clock, threshold, RING_START, RING_STOP, TREF0)


def ten_cycles(folder, header, netlist, chars, ten, vp, vdd, vddl, threshold, cpu):
    """Ten cycles on transistors from lock on the transistor ring, with the
    reference stepped late by REFERENCE_STEP after STEP_EDGE edges."""
    target = TEN_CHANNEL * REF_HZ
    fitted = fitted_word(ten, chars, vp)
    code = fitted // WORD_PER_CODE
    vvp = logic_build(folder, fitted, "loop_cosim_ring")
    ring_hz, reference_delay = ring_run(
        folder, header, netlist, ten["band"],
        {"icp_code": ten["icp_code"], "trim": chars["bbpd_trim"], "word": fitted},
        vp, vvp, threshold, cpu)
    fitted_hz = ten["f_mid_hz"] + ten["df_cell_hz"] * (code - characterise.BASE_CODE) + \
        ten["kvp_hz_per_v"] * (vp - chars["vcm_v"])
    word = corrected_word(code, ring_hz, target, ten["df_cell_hz"])

    locked = {"icp_code": ten["icp_code"], "trim": chars["bbpd_trim"], "word": word}
    filter_v, sum_low, cell_v = tail_filter(folder, header, netlist, ten["band"], word,
                                            ten["vp_rest_v"], vddl, cpu)
    vvp = logic_build(folder, word, "loop_cosim_ten")

    # First divider edges with the reference off. At ff the operating point
    # has failed with the filter node held, so the start then falls back to
    # the whole code and says so.

    def start_run(name, lone_edges):
        control = (f"set numdgt=12\ntran 5p {START_STOP:.6e} 0 5p\n"
                   f"wrdata {name}.dat v(div) v(xtop.sum)")
        _, cpu[name] = spice_run.run(
            folder, name, header, netlist,
            transistor_deck(ten["band"], locked, NEVER, NEVER, vvp, None, filter_v,
                            lone_edges),
            control, title="loop")
        time, (div, tail_sum) = measure.read_wrdata(folder / f"{name}.dat", 2)
        edges = measure.rising_edges(time, div, threshold)
        full = edges[edges > START_SETTLED]
        if len(full) == 0:
            raise MeasureError(f"{name}: no divider edge within {START_STOP * 1e9:.0f} ns")
        return edges[edges < full[0]], full[0], tail_sum

    try:
        partial, first_div, tail_sum = start_run("start", [])
    except MeasureError:
        filter_v = None
        partial, first_div, tail_sum = start_run("start", [])

    # The lone pulses reach the ring through the detectors and the pump, and
    # the ring's first full count has moved by two ring cycles with them, so
    # the full edge is taken from a start with the same pulses.
    lone = [edge - reference_delay for edge in partial]
    if lone:
        again, first_div, _ = start_run("start_lone", lone)
        if len(again) != len(partial) or np.max(np.abs(again - partial)) > START_MATCH:
            raise MeasureError("the lone pulses moved the partial divider edges")

    # the first divider edge lands at the BBPD's zero, where the loop holds
    placed = chars["bbpd_skew_s"]
    tref = first_div - placed - reference_delay
    step_time = tref + (STEP_EDGE - 0.25) * REF_PERIOD
    stop = tref + (STEP_EDGE + TEN_CYCLES) * REF_PERIOD + 1e-9
    _, cpu["ten_cycles"] = spice_run.run(
        folder, "ten_cycles", header, netlist,
        transistor_deck(ten["band"], locked, tref, tref + 1e-9, vvp, step_time, filter_v,
                        lone),
        f"set numdgt=12\ntran 5p {stop:.6e} 0 5p\n"
        "wrdata ten_cycles.dat v(clk_logic) v(div) v(p0,xtop.n0) i(vdda) i(vddl) v(vp)"
        " v(xtop.xtune.sumf)",
        title="loop")
    time, (ref, div, ring, i_vdda, i_vddl, vp_ten, sumf) = measure.read_wrdata(
        folder / "ten_cycles.dat", 7)
    div_edges = measure.rising_edges(time, div, threshold)
    start_shift = float(div_edges[np.argmin(np.abs(div_edges - first_div))] - first_div)
    if abs(start_shift) > START_MATCH:
        raise MeasureError(f"the ten cycles' first full divider edge came "
                           f"{start_shift * 1e12:.1f} ps off the start run's")
    ref_edges = measure.rising_edges(time, ref, threshold)
    ref_edges = ref_edges[ref_edges > tref - REF_PERIOD / 4]
    div_edges = div_edges[div_edges > ref_edges[0] - REF_PERIOD / 2]
    response, before = step_response(ref_edges, div_edges, STEP_EDGE, TEN_CYCLES)
    before_step = measure.phase_errors(ref_edges, div_edges, REF_PERIOD)[:STEP_EDGE]

    # The model starts at the first edge that the logic takes, from the
    # transistors' error there, because the ring's first full count after
    # its kick is not a locked one. The drift is read from the same edge on.
    drift = drift_per_cycle(before_step[1:])
    model_run = model_step(ten, chars, REFERENCE_STEP, TEN_CYCLES,
                           start_error=before_step[1] - placed, edges_before=STEP_EDGE - 1)
    model = model_response(model_run, STEP_EDGE - 1, TEN_CYCLES)
    from_lock = 100 * float(np.max(np.abs(
        response - model_step(ten, chars, REFERENCE_STEP, TEN_CYCLES)))) / REFERENCE_STEP
    filter_drift = float(np.interp(ref_edges[STEP_EDGE + TEN_CYCLES], time, sumf)
                         - np.interp(ref_edges[0], time, sumf))
    residual = 100 * response[-1] / -REFERENCE_STEP
    disagreement = 100 * float(np.max(np.abs(response - model))) / REFERENCE_STEP
    first = int(np.argmin(np.abs(div_edges - ref_edges[STEP_EDGE])))
    missed, counts = miscounts(measure.rising_edges(time, ring, 0.0), div_edges,
                               first, TEN_CYCLES, TEN_CHANNEL)
    window = (time >= ref_edges[STEP_EDGE]) & (time <= ref_edges[STEP_EDGE + TEN_CYCLES])
    power = -float(np.mean(vdd * i_vdda[window] + vddl * i_vddl[window]))
    return {
        "ring_hz": ring_hz, "fitted_hz": fitted_hz, "fitted_word": fitted, "word": word,
        "reference_delay_s": reference_delay, "placed_s": placed,
        "filter_v": filter_v, "cell_v": cell_v, "tail_sum_offset_v": tail_sum[0] - sum_low,
        "lone": lone, "vp_start_v": float(vp_ten[np.searchsorted(time, ref_edges[0])]),
        "before_step": before_step, "before": before, "drift": drift,
        "response": response, "model": model, "counts": counts, "missed": missed,
        "residual": residual, "disagreement": disagreement, "from_lock": from_lock,
        "model_start_s": before_step[1] - placed, "start_shift_s": start_shift,
        "filter_drift_v": filter_drift, "power_w": power,
    }


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner, folder, header, netlist = spice_run.bench_inputs(fail)
    temperature_c = float(spice_run.environment("SIGNOFF_TEMP", fail))
    vdd = float(spice_run.environment("SIGNOFF_VDD", fail))
    vddl = float(spice_run.environment("SIGNOFF_VDDL", fail))
    threshold = vddl / 2
    spice_run.spiceinit(folder)
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    try:
        # ring, pump and detectors at this corner
        # (the characterisation gives its own runs their priority)
        chars = characterisation(folder, header, netlist, vdd, vddl, corner, temperature_c)
        (folder / "characterisation.json").write_text(json.dumps(
            {key: chars[key] for key in ("blocks", "channels", "tail_pole_s", "ripple_hz",
                                         "rp_ohm", "vcm_v", "bbpd_trim", "bbpd_skew_s",
                                         "kvp_step")}, indent=1, default=float))
        cpu = chars["cpu"]
        channels = chars["channels"]
        step_fit = fit_step(*chars["kvp_step"])
        ten = channels[TEN_CHANNEL]

        # The pump's lock vp of each channel, then both settling runs and the
        # ten cycles side by side, for the ten cycles need no settled figure.
        # The ten cycles' chain keeps the normal priority and the settling
        # runs take the lower one, for the chain sets the bench's wall time.
        with spice_run.urgent():
            vps = dict(zip(CHANNELS, spice_run.side_by_side(*(
                lambda n=n: lock_vp(folder, header, netlist, chars, channels[n], cpu)
                for n in CHANNELS))))
            runs = spice_run.side_by_side(
                *(spice_run.in_background(
                    lambda n=n: settle(folder, header, netlist, chars, channels[n], vps[n],
                                       threshold, step_fit, cpu))
                  for n in CHANNELS),
                lambda: ten_cycles(folder, header, netlist, chars, ten, vps[TEN_CHANNEL],
                                   vdd, vddl, threshold, cpu))
        settled = dict(zip(CHANNELS, runs))
        cycles = runs[-1]

        # rows read the worse channel
        freq = {n: abs(s["freq_error_ppm"]) for n, s in settled.items()}
        phase = {n: abs(s["phase_error_ps"]) for n, s in settled.items()}
        minority = {n: s["minority_decisions"] for n, s in settled.items()}
        _, worst_freq = worse(freq, max)
        _, worst_phase = worse(phase, max)
        _, fewest = worse(minority, min)
    except MeasureError as error:
        fail(str(error))

    total = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    print(f"rp_kohm = {chars['rp_ohm'] / 1e3:.4f}")
    print(f"tail_pole_mhz = {1 / (2 * np.pi * chars['tail_pole_s']) / 1e6:.3f}")
    print(f"ripple_pole_mhz = {chars['ripple_hz'] / 1e6:.2f}")
    print(f"trim_code = {chars['bbpd_trim']}")
    print(f"kvp_step_share = {' '.join(f'{s:.3f}' for s in chars['kvp_step'][1])}")
    print(f"kvp_step_direct = {step_fit[0]:.3f}")
    print(f"kvp_step_fast = {step_fit[1][0]:.3f}")
    print(f"kvp_step_fast_ns = {step_fit[1][1] * 1e9:.3f}")
    print(f"kvp_step_slow = {step_fit[2][0]:.3f}")
    print(f"kvp_step_slow_ns = {step_fit[2][1] * 1e9:.3f}")
    for n in CHANNELS:
        channel, run = channels[n], settled[n]
        print(f"band_{n} = {channel['band']}")
        print(f"ring_mid_ghz_{n} = {channel['f_mid_hz'] / 1e9:.5f}")
        print(f"kvp_ghz_per_v_{n} = {channel['kvp_hz_per_v'] / 1e9:.4f}")
        print(f"df_cell_mhz_{n} = {channel['df_cell_hz'] / 1e6:.3f}")
        print(f"icp_code_{n} = {channel['icp_code']}")
        print(f"icp_ua_{n} = {channel['icp_a'] * 1e6:.2f}")
        print(f"vp_rest_v_{n} = {channel['vp_rest_v']:.4f}")
        print(f"vp_lock_v_{n} = {run['vp_lock_v']:.5f}")
        print(f"preset_word_{n} = {run['preset_word']}")
        print(f"initial_phase_error_ps_{n} = {run['initial_phase_error_s'] * 1e12:.2f}")
        print(f"freq_error_ppm_{n} = {abs(run['freq_error_ppm']):.3f}")
        print(f"freq_offset_ppm_{n} = {run['freq_error_ppm']:.3f}")
        print(f"phase_error_ps_{n} = {abs(run['phase_error_ps']):.2f}")
        print(f"phase_offset_ps_{n} = {run['phase_error_ps']:.2f}")
        print(f"phase_error_spread_ps_{n} = {run['phase_error_spread_ps']:.2f}")
        print(f"early_share_{n} = {run['early'] / WINDOW_CYCLES:.3f}")
        print(f"minority_decisions_{n} = {run['minority_decisions']}")
        print(f"settling_ns_{n} = {run['settling_ns']:.1f}")
        # a run that never locks prints the length of the run
        locked_ns = run["phase_lock_ns"]
        print(f"phase_lock_ns_{n} = {SETTLE_STOP * 1e9 if locked_ns is None else locked_ns:.0f}")
        print(f"vp_final_v_{n} = {run['vp_final_v']:.5f}")
        print(f"final_word_{n} = {run['final_word']}")
    # a lone maximum refuses a negative figure, so each sign goes out on its own
    print(f"freq_error_ppm = {worst_freq:.3f}")
    print(f"phase_error_ps = {worst_phase:.2f}")
    print(f"minority_decisions = {fewest}")
    print(f"ring_run_ghz = {cycles['ring_hz'] / 1e9:.6f}")
    print(f"ring_offset_ppm = {(cycles['ring_hz'] / cycles['fitted_hz'] - 1) * 1e6:.1f}")
    print(f"ring_reference_delay_ps = {cycles['reference_delay_s'] * 1e12:.2f}")
    print(f"ten_fitted_word = {cycles['fitted_word']}")
    print(f"ten_word = {cycles['word']}")
    print(f"ten_word_settled_gap = {cycles['word'] - settled[TEN_CHANNEL]['final_word']}")
    print(f"ten_placed_ps = {cycles['placed_s'] * 1e12:.2f}")
    print(f"tail_filter_at_mean = {int(cycles['filter_v'] is not None)}")
    print(f"tail_cell_mv = {cycles['cell_v'] * 1e3:.4f}")
    print(f"tail_sum_offset_mv = {cycles['tail_sum_offset_v'] * 1e3:.4f}")
    print(f"start_lone_edges = {len(cycles['lone'])}")
    print(f"ten_vp_start_v = {cycles['vp_start_v']:.4f}")
    print("ten_phase_before_step_ps = "
          f"{' '.join(f'{value * 1e12:.1f}' for value in cycles['before_step'])}")
    print(f"ten_phase_before_ps = {cycles['before'] * 1e12:.2f}")
    print(f"ten_drift_ps_per_cycle = {cycles['drift'] * 1e12:.2f}")
    print(f"step_response_ps = {' '.join(f'{value * 1e12:.1f}' for value in cycles['response'])}")
    print(f"model_response_ps = {' '.join(f'{value * 1e12:.1f}' for value in cycles['model'])}")
    print(f"ring_cycles = {' '.join(str(count) for count in cycles['counts'])}")
    print(f"miscounts = {cycles['missed']}")
    # an overshoot leaves an error too, so the row reads the size
    print(f"step_residual_pct = {abs(cycles['residual']):.1f}")
    print(f"step_residual_signed_pct = {cycles['residual']:.1f}")
    print(f"step_error_pct = {cycles['disagreement']:.1f}")
    print(f"step_error_from_lock_pct = {cycles['from_lock']:.1f}")
    print(f"model_start_ps = {cycles['model_start_s'] * 1e12:.2f}")
    print(f"ten_start_shift_ps = {cycles['start_shift_s'] * 1e12:.2f}")
    print(f"ten_filter_drift_mv = {cycles['filter_drift_v'] * 1e3:.4f}")
    print(f"power_mw = {cycles['power_w'] * 1e3:.1f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {total:.0f}")
    spice_run.print_reused()


if __name__ == "__main__":
    main()
