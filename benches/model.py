#!/usr/bin/env python3
# ==============================================================================
# model.py                 block characterisation, then the loop model
# ==============================================================================
"""Model bench at one corner."""

import json
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import characterise  # noqa: E402
from measure import MeasureError  # noqa: E402
import spice_run  # noqa: E402
from spice_run import fail  # noqa: E402

FIGURES = "blocks.json"
PLOT = "phase_noise_by_source.png"


def characterisation_lines(result):
    """The characterisation's own figures as `name = value` lines."""
    blocks, channels = result["blocks"], result["channels"]
    lines = [
        f"rp_kohm = {blocks['rp_ohm'] / 1e3:.4f}",
        f"ripple_pole_mhz = {blocks['ripple_pole_hz'] / 1e6:.2f}",
        f"tail_pole_mhz = {blocks['rc_pole_hz'] / 1e6:.3f}",
        f"drift_ppm_per_k = {blocks['drift_ppm_per_k']:.2f}",
        f"ring_power_mw = {blocks['ring_power_w'] * 1e3:.2f}",
        f"bias_settle_us = {blocks['bias_settle_s'] * 1e6:.2f}",
        f"pfd_reset_ps = {blocks['pfd_reset_s'] * 1e12:.1f}",
        f"bbpd_trim = {result['bbpd_trim']}",
        f"bbpd_offset_ps = {result['detectors']['offset'] * 1e12:.2f}",
    ]
    for code, icp in zip(blocks["icp_codes"], blocks["icp_a"]):
        lines.append(f"icp_code{int(code)}_ua = {icp * 1e6:.2f}")
    for code, offset in zip(blocks["bbpd_codes"], blocks["bbpd_offset_s"]):
        lines.append(f"bbpd_offset_code{int(code)}_ps = {offset * 1e12:.2f}")
    bands, freqs = result["scan"]
    for band, freq in zip(bands, freqs):
        lines.append(f"scan_band{band}_ghz = {freq / 1e9:.4f}")
    for n, channel in channels.items():
        lines += [
            f"band_{n} = {channel['band']}",
            f"ring_{n}_ghz = {channel['f_mid_hz'] / 1e9:.4f}",
            f"kvp_{n}_ghz_per_v = {channel['kvp_hz_per_v'] / 1e9:.4f}",
            f"df_cell_{n}_mhz = {channel['df_cell_hz'] / 1e6:.3f}",
            f"needed_code_{n} = {channel['needed_code']:.2f}",
            f"icp_code_{n} = {channel['icp_code']}",
            f"icp_code_{n}_unclamped = {channel['icp_code_unclamped']}",
            f"icp_{n}_ua = {channel['icp_a'] * 1e6:.2f}",
            f"vp_rest_{n}_v = {channel['vp_rest_v']:.4f}",
        ]
        up, down = result["kvp_first"][n]
        lines += [f"kvp_first_up_{n}_ghz_per_v = {up / 1e9:.4f}",
                  f"kvp_first_down_{n}_ghz_per_v = {down / 1e9:.4f}"]
    for time, share in zip(*result["kvp_step"]):
        # named by the read time in tenths of a ns
        lines.append(f"kvp_share_{round(time * 1e10):03d} = {share:.4f}")
    if "ring_isf_rms" in blocks:
        lines += [f"ring_isf_rms = {blocks['ring_isf_rms']:.4f}",
                  f"ring_isf_dc = {blocks['ring_isf_dc']:.4f}",
                  f"ring_qmax_fc = {blocks['ring_qmax_c'] * 1e15:.2f}"]
    checks = result.get("isf_checks", {})
    if checks:
        lines += [f"isf_widest_gap = {checks['widest_gap']:.4f}",
                  f"isf_linearity_pct = {100 * checks['linearity']:.2f}",
                  f"isf_residual_ps = {checks['residual_s'] * 1e12:.4f}"]
    # pair current's relative change for the code and vp steps, and (I/f) df/dI
    for line, step in result.get("tail_current_steps", {}).items():
        lines.append(f"tail_current_step_{line}_pct = {100 * step:.4f}")
    for line, row in zip(blocks.get("tail_lines", ()), blocks.get("tail_line_sensitivity", ())):
        lines += [f"tail_sensitivity_{line}_{n} = {value:.4f}"
                  for n, value in zip(blocks["channel_divide"], row)]
    return lines


def share_evaluation(report, plots):
    """Hand the report's loop evaluation to the plot.

    The plot evaluates the same block again, about half of the model's CPU
    time, so both modules' look-ups are pointed at one cached evaluation.
    """
    evaluate = report.evaluate
    done = {}

    def once(block):
        if id(block) not in done:
            done[id(block)] = (block, evaluate(block))
        return done[id(block)][1]

    report.evaluate = plots.evaluate = once


def main():
    corner, folder, header, netlist = spice_run.bench_inputs()
    vdd = float(spice_run.environment("SIGNOFF_VDD"))
    vddl = float(spice_run.environment("SIGNOFF_VDDL"))
    temperature = float(spice_run.environment("SIGNOFF_TEMP"))
    spice_run.spiceinit(folder)

    try:
        result = characterise.characterise(folder, header, netlist, vdd, vddl, corner,
                                           temperature, noise=True)
    except MeasureError as error:
        fail(str(error))
    path = folder / FIGURES
    path.write_text(json.dumps(result["blocks"], indent=1) + "\n")

    from arnica import blocks, plots, report
    share_evaluation(report, plots)
    start = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    try:
        block = blocks.load(path)
        figures = report.model_figures(block)
        plots.draw(block, folder / PLOT, f"model bench, {corner}, {FIGURES}")
    except (blocks.FiguresError, ValueError) as error:
        fail(f"the model refuses the characterisation: {error}")
    cpu = dict(result["cpu"], model=resource.getrusage(resource.RUSAGE_SELF).ru_utime - start)

    for name, number in figures or ():
        print(f"{name} = {number:.6g}")
    for line in characterisation_lines(result):
        print(line)
    spice_run.print_cpu(cpu)


if __name__ == "__main__":
    main()
