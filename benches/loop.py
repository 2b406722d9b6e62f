#!/usr/bin/env python3
# ==============================================================================
# loop.py                  closed loop in the split form
# ==============================================================================
"""Loop bench at one corner, split form.

The ring, the pump and the detectors are characterised on transistors first.
The settling run then closes the loop with ring_core and the dividers stood in
by a model fitted to that characterisation (benches/ring_div_fit.spice), every
other block on transistors and the integral path in Icarus through d_cosim.
The ten-cycle run starts every block on transistors in lock, with the settling
run's band and word, and steps the reference phase by 50 ps.
"""

import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from arnica import cycle_loop  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
import pump  # noqa: E402
import ring_char  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

REF_PERIOD = 10e-9
N_DIV = 32
TARGET_HZ = N_DIV / REF_PERIOD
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
DECISION_LEAD = 0.2e-9
ICARUS_TIMEOUT_S = 120
REF_SHARPNESS = 40
KI = 2

# ten cycles on transistors: in lock from the first divider edge, the step
# after STEP_EDGE reference edges, then TEN_CYCLES more
START_STOP = 16e-9
STEP_EDGE = 5
TEN_CYCLES = 10
REFERENCE_STEP = 50e-12


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    return pump.environment(name, fail)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def decisions(time, clock, early, threshold, cycles):
    """BBPD decisions of the last `cycles` reference cycles, read just before
    each clock edge that the accumulator takes them on."""
    edges = measure.rising_edges(time, clock, threshold)
    edges = edges[edges - DECISION_LEAD > time[0]]
    if len(edges) < cycles:
        raise MeasureError(f"{len(edges)} reference edges, need {cycles}")
    levels = np.interp(edges[-cycles:] - DECISION_LEAD, time, early)
    early_count = int(np.sum(levels > threshold))
    return early_count, cycles - early_count


def first_phase_error(time, ref, div, threshold):
    ref_edges = measure.rising_edges(time, ref, threshold)
    div_edges = measure.rising_edges(time, div, threshold)
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise MeasureError("no reference or divider edge to align")
    return float(div_edges[np.argmin(np.abs(div_edges - ref_edges[0]))] - ref_edges[0])


def start_phase(f_start, first_edge):
    """Model phase at time zero that puts its first divider edge at `first_edge`."""
    phase = 1.0 - first_edge * f_start / N_DIV
    if not 0.0 < phase < 1.0:
        raise MeasureError(f"no start phase puts the first edge at {first_edge * 1e9:.2f} ns")
    return phase


def step_response(ref_edges, div_edges, step_edge, cycles):
    """Phase error after the reference step, less its mean over the two
    edges before it, one value for the step edge and each of `cycles` after."""
    if len(ref_edges) < step_edge + cycles + 1 or step_edge < 2:
        raise MeasureError(f"{len(ref_edges)} reference edges, need {step_edge + cycles + 1}")
    errors = measure.phase_errors(ref_edges[:step_edge + cycles + 1], div_edges,
                                  REF_PERIOD)
    before = float(np.mean(errors[step_edge - 2:step_edge]))
    return errors[step_edge:] - before, before


def miscounts(ring_edges, div_edges, first, count, n_div):
    """Divider periods, from div edge `first` on, whose ring cycles differ from N."""
    if len(div_edges) < first + count + 1:
        raise MeasureError(f"{len(div_edges)} divider edges, need {first + count + 1}")
    spans = zip(div_edges[first:first + count], div_edges[first + 1:first + count + 1])
    cycles = [int(np.sum((ring_edges >= start) & (ring_edges < stop))) for start, stop in spans]
    return sum(cycle != n_div for cycle in cycles), cycles


def model_step(icp, rp, fit, ripple_hz, step, cycles):
    """Phase error of the cycle model after a reference step of `step`."""
    parameters = cycle_loop.LoopParameters(
        reference_hz=1 / REF_PERIOD, divide=N_DIV,
        proportional_hz=icp * rp * fit["kvp_hz_per_v"],
        cell_step_hz=fit["df_cell_hz"], rc_pole_hz=fit["tail_pole_mhz"] * 1e6,
        ripple_pole_hz=ripple_hz)
    run = cycle_loop.simulate(parameters, cycles + 1, KI, initial_error_s=-step,
                              quantised=False)
    return run.timing_error


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def logic_build(folder, word):
    """The integral path compiled with the preset accumulator word."""
    target = folder / "loop_cosim.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    try:
        result = subprocess.run(
            ["iverilog", "-g2012", "-s", "loop_cosim", f"-Ploop_cosim.PRESET_WORD={word}",
             "-o", str(target)] + sources,
            capture_output=True, text=True, timeout=ICARUS_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"iverilog did not run: {error}")
    if result.returncode != 0:
        fail(f"iverilog failed:\n{result.stderr}")
    return target


# A pulse source's breakpoints, met by a d_cosim event, stopped the run at a
# time step of 1e-23 s; this clock has no breakpoints.
def reference_source(first_edge, step=0.0, step_time=None):
    """Reference clock from first_edge on; from step_time its edges come
    `step` later. Gate and step both fall in the clock's low half."""
    delay = f"{first_edge:.6e}"
    if step_time is not None:
        delay += f" + {step:.6e} * (time > {step_time:.6e})"
    gate = first_edge - REF_PERIOD / 4
    return (f"Bref refsrc 0 V = (time > {gate:.6e}) * {{vddl}} * 0.5 * (1 + tanh("
            f"{REF_SHARPNESS} * sin(2 * pi * {1 / REF_PERIOD:.6e} * (time - ({delay})))))")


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


def transistor_deck(band, presets, tref, trst, vvp, step_time):
    """Every block on transistors, full spine, the reference stepped at step_time."""
    cells = " ".join(f"c{k}" for k in range(1, 32))
    return f"""
.include {ROOT / "circuits" / "pll_top.spice"}
.include {ROOT / "circuits" / "spine_line.spice"}
VDDA vdda 0 {{vdd}}
VDDL vddl 0 {{vddl}}

* reference, 100 MHz from 50 ohm, stepped late by {REFERENCE_STEP * 1e12:.0f} ps
{reference_source(tref, REFERENCE_STEP, step_time)}
Rref refsrc ref_in 50

Xtop ref_in clk_logic early
+ {cells}
+ b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 d0 d1 d2 d3 n_sel
+ div vp tap_p tap_n p0 vdda vddl 0 pll_top

* register outputs, N = 32
{pump.register_bits("band", band, 5, "b")}
{pump.register_bits("icp", presets["icp_code"], 5, "t")}
{pump.register_bits("trim", presets["trim"], 4, "d")}
Vsel sel_src 0 {{vddl}}
XRsel n_sel sel_src vddl 0 sg13g2_buf_1

{logic_section(presets["word"], trst, vvp)}

* The detector starts reset. The ring gets a 0.1 ns kick out of one node,
* because an .ic on its nodes stops the operating point.
.ic v(xtop.xpfd.resetb)=0
Ikick p0 0 pwl(0 0 0.1n 0 0.12n 1m 0.22n 1m 0.24n 0)
.option klu rshunt=1e12
"""


def pump_deck(code, vdd):
    """Pump held idle, up and down at Vcm, and a fourth copy for its impedance."""
    states = {"idle": "0 high 0 high", "up": "high 0 0 high",
              "down": "0 high high 0", "ac": "0 high 0 high"}
    outputs = ["ibcp", "ibgm", "ibring", "ibaux0", "ibaux1", "ibaux2", "ibaux3",
               "ibdiv0", "ibdiv1", "ibc2c", "ibspine0", "ibspine1", "ibspine2",
               "ibspine3", "ibdum1", "ibdum2", "ibdum3"]
    bits = " ".join("high" if bit else "0" for bit in pump.bits(code, 5))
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


def settling_deck(fit, presets, phase0, trst, vvp):
    icp = pump.bits(presets["icp_code"], 5)
    trims = pump.bits(presets["trim"], 4)
    cells = " ".join(f"c{k}" for k in range(1, 32))
    unused = ["ibdiv0", "ibdiv1", "ibc2c"] + [f"ibaux{k}" for k in range(4)] + \
             [f"ibspine{k}" for k in range(4)] + [f"ibdum{k}" for k in range(1, 4)]
    return f"""
.include {ROOT / "benches" / "ring_div_fit.spice"}
VDDA vdda 0 {{vdd}}
VDDL vddl 0 {{vddl}}
{pump.BIAS}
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

{pump.gm_load()}

* ring_core and dividers, fitted
Xring vp {cells} div vddl 0 ring_div_fit
+ fmid={fit["f_mid_hz"]:.9e} kvp={fit["kvp_hz_per_v"]:.6e} vcm={fit["vcm"]:.6f}
+ dfcell={fit["df_cell_hz"]:.6e} code0={ring_char.BASE_CODE} tau={fit["tail_pole_s"]:.6e}
+ ndiv={N_DIV} phase0={phase0:.9f} code_start={presets["word"] / WORD_PER_CODE:.6f}

{logic_section(presets['word'], trst, vvp)}

* the detector starts reset
.ic v(xpfd.resetb)=0
"""


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    _, folder, header, netlist = pump.bench_inputs(fail)
    vdd = float(environment("SIGNOFF_VDD"))
    vddl = float(environment("SIGNOFF_VDDL"))
    threshold = vddl / 2
    pump.spiceinit(folder)
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    cpu = {}

    try:
        # ring, pump and detectors at this corner
        fit = ring_char.characterise(folder, header, netlist, vdd / 2, TARGET_HZ)
        cpu.update(fit.pop("cpu"))
        rp, table, cpu["icp"] = pump.pump_table(folder, header, netlist, vdd / 2, vddl,
                                                title="loop")
        icp_code, icp_raw, _ = pump.pump_code(table, rp, fit["kvp_hz_per_v"], N_DIV)
        output, cpu["pump"] = pump.run(folder, "pump", header, netlist,
                                       pump_deck(icp_code, vdd), PUMP_CONTROL, title="loop")
        idle, up, down = (pump.value(output, state) for state in ("idle", "up", "down"))
        icp_up, icp_down = up - idle, idle - down
        if icp_up <= 0 or icp_down <= 0:
            raise MeasureError(f"pump currents have the wrong sign (up {icp_up:.3e}, "
                               f"down {icp_down:.3e} A)")
        icp = (icp_up + icp_down) / 2
        ripple_hz = pump.value(output, "ripple")
        trim = pump.bbpd_trim(folder, header, netlist, threshold, cpu)["trim"]

        # preset word for the ring at the pump's resting vp
        rest = pump.value(output, "rest")
        needed = fit["needed_code"] - fit["kvp_hz_per_v"] * (rest - fit["vcm"]) / fit["df_cell_hz"]
        word = int(round(needed * WORD_PER_CODE))
        presets = {"icp_code": icp_code, "trim": trim, "word": word}
        vvp = logic_build(folder, word)

        # first divider edge placed PHASE_ERROR after the buffered reference
        f_start = fit["f_mid_hz"] + fit["df_cell_hz"] * (word / WORD_PER_CODE - ring_char.BASE_CODE)
        trst = TREF0 + 1e-9
        aim = TREF0 + PHASE_ERROR
        phase0 = start_phase(f_start, aim)
        _, cpu["align"] = pump.run(folder, "align", header, netlist,
                                   settling_deck(fit, presets, phase0, trst, vvp),
                                   f"set numdgt=12\ntran 5p {ALIGN_STOP:.6e} 0 5p\n"
                                   f"wrdata align.dat v(clk_logic) v(div)", title="loop")
        time, (ref, div) = measure.read_wrdata(folder / "align.dat", 2)
        reference_delay = measure.rising_edges(time, ref, threshold)[0] - TREF0
        aim -= first_phase_error(time, ref, div, threshold) - PHASE_ERROR
        phase0 = start_phase(f_start, aim)

        # settling run
        _, cpu["settle"] = pump.run(
            folder, "settle", header, netlist,
            settling_deck(fit, presets, phase0, trst, vvp),
            f"set numdgt=12\ntran 5p {SETTLE_STOP:.6e} 0 {SETTLE_MAX_STEP}\n"
            f"wrdata settle.dat v(clk_logic) v(div) v(vp) v(early) v(xring.code)",
            title="loop")
        time, (ref, div, vp, early, code) = measure.read_wrdata(folder / "settle.dat", 5)
        figures = measure.lock_figures(time, ref, div, threshold, REF_PERIOD,
                                       WINDOW_CYCLES, SETTLE_TOLERANCE, TREF0)
        initial = first_phase_error(time, ref, div, threshold)
        early_count, late_count = decisions(time, ref, early, threshold, WINDOW_CYCLES)
        tail = time > time[-1] - WINDOW_CYCLES * REF_PERIOD
        final_word = int(round(float(np.mean(code[tail])) * WORD_PER_CODE))
        final_vp = float(np.mean(vp[tail]))
        final_phase = figures["final_phase_error_ps"] * 1e-12

        # ten cycles on transistors: first divider edge with the reference off
        locked = dict(presets, word=final_word)
        vvp = logic_build(folder, final_word)
        never = 1e-6
        _, cpu["start"] = pump.run(folder, "start", header, netlist,
                                   transistor_deck(fit["band"], locked, never, never, vvp, None),
                                   f"set numdgt=12\ntran 5p {START_STOP:.6e} 0 5p\nwrdata start.dat v(div)",
                                   title="loop")
        time, (div,) = measure.read_wrdata(folder / "start.dat", 1)
        first_div = measure.rising_edges(time, div, threshold)
        first_div = first_div[first_div > 1e-9]
        if len(first_div) == 0:
            raise MeasureError(f"no divider edge within {START_STOP * 1e9:.0f} ns")
        tref = first_div[0] - final_phase - reference_delay
        step_time = tref + (STEP_EDGE - 0.25) * REF_PERIOD
        stop = tref + (STEP_EDGE + TEN_CYCLES) * REF_PERIOD + 1e-9
        _, cpu["ten_cycles"] = pump.run(
            folder, "ten_cycles", header, netlist,
            transistor_deck(fit["band"], locked, tref, tref + 1e-9, vvp, step_time),
            f"set numdgt=12\ntran 5p {stop:.6e} 0 5p\n"
            f"wrdata ten_cycles.dat v(clk_logic) v(div) v(p0,xtop.n0) i(vdda) i(vddl) v(vp)",
            title="loop")
        time, (ref, div, ring, i_vdda, i_vddl, vp_ten) = measure.read_wrdata(
            folder / "ten_cycles.dat", 6)
        ref_edges = measure.rising_edges(time, ref, threshold)
        div_edges = measure.rising_edges(time, div, threshold)
        response, before = step_response(ref_edges, div_edges, STEP_EDGE, TEN_CYCLES)
        model = model_step(icp, rp, fit, ripple_hz, REFERENCE_STEP, TEN_CYCLES)
        residual = 100 * response[-1] / -REFERENCE_STEP
        disagreement = 100 * float(np.max(np.abs(response - model))) / REFERENCE_STEP
        first = int(np.argmin(np.abs(div_edges - ref_edges[STEP_EDGE])))
        missed, counts = miscounts(measure.rising_edges(time, ring, 0.0), div_edges,
                                   first, TEN_CYCLES, N_DIV)
        window = (time >= ref_edges[STEP_EDGE]) & (time <= ref_edges[STEP_EDGE + TEN_CYCLES])
        power = -float(np.mean(vdd * i_vdda[window] + vddl * i_vddl[window]))
    except MeasureError as error:
        fail(str(error))

    total = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    print(f"band = {fit['band']}")
    print(f"ring_mid_ghz = {fit['f_mid_hz'] / 1e9:.5f}")
    print(f"kvp_ghz_per_v = {fit['kvp_hz_per_v'] / 1e9:.4f}")
    print(f"df_cell_mhz = {fit['df_cell_hz'] / 1e6:.3f}")
    print(f"tail_pole_mhz = {fit['tail_pole_mhz']:.3f}")
    print(f"rp_kohm = {rp / 1e3:.4f}")
    print(f"icp_code = {icp_code}")
    print(f"icp_code_unclamped = {icp_raw}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"icp_mismatch_pct = {100 * (icp_up - icp_down) / icp:.2f}")
    print(f"ripple_pole_mhz = {ripple_hz / 1e6:.2f}")
    print(f"vp_rest_v = {rest:.4f}")
    print(f"trim_code = {trim}")
    print(f"preset_word = {word}")
    print(f"preset_code = {word / WORD_PER_CODE:.4f}")
    print(f"initial_phase_error_ps = {initial * 1e12:.2f}")
    # a lone maximum refuses a negative figure, so each sign goes out on its own
    print(f"freq_error_ppm = {abs(figures['freq_error_ppm']):.3f}")
    print(f"freq_offset_ppm = {figures['freq_error_ppm']:.3f}")
    print(f"phase_error_ps = {abs(figures['final_phase_error_ps']):.2f}")
    print(f"phase_offset_ps = {figures['final_phase_error_ps']:.2f}")
    print(f"phase_error_spread_ps = {figures['phase_error_spread_ps']:.2f}")
    print(f"early_share = {early_count / WINDOW_CYCLES:.3f}")
    print(f"minority_decisions = {min(early_count, late_count)}")
    print(f"settling_ns = {figures['settling_ns']:.1f}")
    print(f"vp_final_v = {final_vp:.4f}")
    print(f"final_word = {final_word}")
    print(f"ten_vp_start_v = {float(vp_ten[np.searchsorted(time, ref_edges[0])]):.4f}")
    print(f"ten_phase_before_ps = {before * 1e12:.2f}")
    print(f"step_response_ps = {' '.join(f'{value * 1e12:.1f}' for value in response)}")
    print(f"model_response_ps = {' '.join(f'{value * 1e12:.1f}' for value in model)}")
    print(f"ring_cycles = {' '.join(str(count) for count in counts)}")
    print(f"miscounts = {missed}")
    # an overshoot leaves an error too, so the row reads the size
    print(f"step_residual_pct = {abs(residual):.1f}")
    print(f"step_residual_signed_pct = {residual:.1f}")
    print(f"step_error_pct = {disagreement:.1f}")
    print(f"power_mw = {power * 1e3:.1f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {total:.0f}")


if __name__ == "__main__":
    main()
