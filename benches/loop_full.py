#!/usr/bin/env python3
# ==============================================================================
# loop_full.py             whole closed loop on transistors
# ==============================================================================
"""Closed loop from presets with a reference phase error, at one corner.

Runs benches/loop.sp three times in ngspice: a start-up run to find the first
divider edge, a short run to place the reference 100 ps ahead of it, and the
closed-loop run. Kept for `make loop-full`; the loop bench itself runs the
split form (benches/loop.py).
"""

import os
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from loop import fail  # noqa: E402
import spice_run  # noqa: E402
from spice_run import environment  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Band, pump code and BBPD trim at each corner. Band 22 is one below the osc
# bench's band nearest 3.2 GHz at code 15 (band 23), because the loop's own
# loads run the ring about one band faster; the pump code is the pump bench's
# (Icp*Rp*Kvp = 2 pi 3.3 MHz N from its measured Kvp, code 27 at tt), and the
# trim code is the pfdbbpd bench's.
PRESETS = {"tt": {"band": 22, "icp_code": 27, "bbpd_code": 10}}

REF_PERIOD = 10e-9
PHASE_ERROR = 100e-12
STOP = float(os.environ.get("ARNICA_LOOP_STOP", "850e-9"))
WINDOW_CYCLES = 20
SETTLE_TOLERANCE = 5e-12




# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

# A 1 Tohm shunt on every node lets the operating point of the whole loop
# converge. Without it the first ring pair stops the initial time point.
def deck_body(tref0, trst, presets):
    # ngspice lowercases sim_args, so the logic image is copied next to the deck
    body = (ROOT / "benches" / "loop.sp").read_text()
    body = body.replace("$ROOT/build/logic/loop_cosim.vvp", "loop_cosim.vvp")
    body = body.replace("$ROOT", str(ROOT))
    _, _, body = body.partition("\n")
    return (f".param tref0={tref0:.6e} trst={trst:.6e}\n"
            + "".join(f".param {name}={value}\n" for name, value in presets.items())
            + f"{body}\n.option klu rshunt=1e12\n")


def ngspice(folder, name, header, netlist, body, control):
    return spice_run.run(folder, name, header, netlist, body, control, title="loop_full")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def main():
    corner, folder, header, netlist = spice_run.bench_inputs(fail)
    if corner not in PRESETS:
        fail(f"no presets for corner {corner}: the closed loop is set up at "
             f"{', '.join(PRESETS)} only")
    presets = PRESETS[corner]
    vddl = float(environment("SIGNOFF_VDDL"))
    threshold = vddl / 2
    spice_run.spiceinit(folder)
    shutil.copy(ROOT / "build" / "logic" / "loop_cosim.vvp", folder / "loop_cosim.vvp")

    # first divider edge with the reference held off; the reference must precede
    # it, or the detector pumps down from start-up until the reference arrives
    off = 1e-6
    output, _ = ngspice(folder, "start", header, netlist, deck_body(off, off, presets), (
        f"tran 5p 20n 0 5p\n"
        f"meas tran tdiv when v(div)={threshold} rise=1 td=1n\n"
        ""))
    tdiv = spice_run.value(output, "tdiv")

    # reference edge placed against it, buffer delay measured and taken out
    tref = tdiv - PHASE_ERROR - 70e-12
    output, _ = ngspice(folder, "align", header, netlist, deck_body(tref, off, presets), (
        f"tran 5p {tdiv + 2e-9:.6e} 0 5p\n"
        f"meas tran tclk when v(clk_logic)={threshold} rise=1\n"
        ""))
    tref -= PHASE_ERROR - (tdiv - spice_run.value(output, "tclk"))

    # closed loop, logic out of reset just after the first edges
    trst = tdiv + 1e-9
    output, cpu = ngspice(folder, "loop", header, netlist, deck_body(tref, trst, presets), (
        f"tran 5p {STOP:.6e} 0 5p\n"
        f"wrdata loop_wave.dat v(clk_logic) v(div) v(vp)"))

    try:
        time_axis, (ref, div, vp) = measure.read_wrdata(folder / "loop_wave.dat", 3)
        figures = measure.lock_figures(time_axis, ref, div, threshold, REF_PERIOD,
                                       WINDOW_CYCLES, SETTLE_TOLERANCE, tref)
    except measure.MeasureError as error:
        fail(str(error))

    edges_ref = measure.rising_edges(time_axis, ref, threshold)
    edges_div = measure.rising_edges(time_axis, div, threshold)
    first = edges_div[np.argmin(np.abs(edges_div - edges_ref[0]))] - edges_ref[0]
    print(f"initial_phase_error_ps = {first * 1e12:.2f}")
    # the row bounds the size of the error, and signoff refuses a negative
    # figure under a lone maximum, so the sign goes out as its own figure
    print(f"freq_error_ppm = {abs(figures['freq_error_ppm']):.3f}")
    print(f"freq_offset_ppm = {figures['freq_error_ppm']:.3f}")
    print(f"settling_ns = {figures['settling_ns']:.1f}")
    print(f"final_phase_error_ps = {figures['final_phase_error_ps']:.2f}")
    print(f"phase_error_spread_ps = {figures['phase_error_spread_ps']:.2f}")
    print(f"vp_final_v = {float(np.mean(vp[time_axis > time_axis[-1] - 200e-9])):.4f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
