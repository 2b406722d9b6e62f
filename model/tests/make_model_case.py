# ==============================================================================
# make_model_case.py  writes the model's example characterisation
# ==============================================================================
"""Run once from the repository root: python3 model/tests/make_model_case.py

The figures are a test input near the first cut's, not a measurement.
"""

import json
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
TARGET = ROOT / "tests" / "cases" / "model_characterisation_example.json"

BANDS = 32
TUNING_CODES = [0, 3, 9, 15, 21, 27, 31]
CELL_STEP_HZ = 10e6
VP_SOURCES = {"pump": 20e-9, "rp": 9e-9, "vcm": 10e-9, "vref": 10e-9, "gm": 8e-9}

# tail lines: relative current noise, its flicker corner, and (I/f) df/dI at N = 28 and 32
TAIL_LINES = {"nd": (3.3e-8, 1.5e5, [0.76, 0.80]), "gm": (1e-8, 7e5, [0.32, 0.30])}


def band_table():
    """Geometric bands from 2.2 to 3.95 GHz at code 15, 10 MHz a cell."""
    centres = 2.2e9 * (3.95 / 2.2) ** (np.arange(BANDS) / (BANDS - 1))
    codes = np.array(TUNING_CODES, dtype=float)
    return [[float(centre + CELL_STEP_HZ * (code - 15)) for code in codes]
            for centre in centres]


def characterisation():
    noise_hz = np.logspace(3, 8, 51)
    flicker = lambda corner: 1 + corner / noise_hz
    ripple = 1 / (1 + (noise_hz / 38.7e6) ** 2)
    return {
        "about": "test input for the model's tests, figures near the first cut, "
                 "written by model/tests/make_model_case.py; not a measurement",
        "corner": "tt",
        "temperature_c": 27.0,
        "reference_hz": 100e6,

        "vcm_v": 1.25,
        "rp_ohm": 4920.0,
        "ripple_pole_hz": 38.7e6,
        "icp_codes": [0, 3, 7, 11, 15, 19, 23, 27, 31],
        "icp_a": [(code + 1) * 12.5e-6 for code in [0, 3, 7, 11, 15, 19, 23, 27, 31]],

        "channel_divide": [28, 32],
        "channel_band": [13, 20],
        "channel_kvp_hz_per_v": [0.62e9, 0.6e9],
        "channel_cell_step_hz": [9.5e6, CELL_STEP_HZ],
        "kvp_step_s": [1e-9, 3e-9, 5e-9, 20e-9],
        "kvp_step_share": [0.48, 0.82, 0.88, 1.0],

        "tuning_codes": TUNING_CODES,
        "band_hz": band_table(),
        "rc_pole_hz": 1.5e6,
        "drift_ppm_per_k": -120.0,
        "ring_power_w": 0.052,

        "bias_settle_s": 129e-6,

        "pfd_reset_s": 0.3e-9,
        "bbpd_codes": list(range(16)),
        "bbpd_offset_s": [(-40 + 6 * code) * 1e-12 for code in range(16)],

        "noise_hz": noise_hz.tolist(),
        "ring_isf_rms": 0.45,
        "ring_isf_dc": 0.03,
        "ring_qmax_c": 4e-14,
        "ring_node_noise_a2_hz": (4e-22 * flicker(1e6)).tolist(),
        "tail_lines": list(TAIL_LINES),
        "tail_line_noise_rel_hz": [(level**2 * flicker(corner)).tolist()
                                   for level, corner, _ in TAIL_LINES.values()],
        "tail_line_sensitivity": [sensitivity for _, _, sensitivity in TAIL_LINES.values()],
        "vp_noise_sources": list(VP_SOURCES),
        "vp_noise_v2_hz": [(level**2 * flicker(1e5) * ripple).tolist()
                           for level in VP_SOURCES.values()],
        "ref_jitter_s2_hz": (6e-32 * flicker(1e5)).tolist(),
    }


if __name__ == "__main__":
    lines = [f' "{key}": {json.dumps(value)}' for key, value in characterisation().items()]
    TARGET.write_text("{\n" + ",\n".join(lines) + "\n}\n")
