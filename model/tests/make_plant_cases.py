# ==============================================================================
# make_plant_cases.py  writes the logic bench's plant figures under tests/cases
# ==============================================================================
"""Run once from the repository root: python3 model/tests/make_plant_cases.py

The tuning table is f(band, code) = F (1 + s (code - 15)) / (1 + a (31 - band)),
fitted to the top band at code 27, the cell step there and the bottom band at
code 3. These figures stand in until the model bench characterises every
block at its corner.
"""

import json
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TUNING_CODES = [3, 15, 27]

OSC_TT = "osc bench at tt, schematic (README, Section 3)"
CP_TT = "cp bench at tt, schematic (README, Section 3)"
LOOP_TT = "loop design from the osc and cp benches at tt (README, Section 4)"
DETECTOR_TT = "pfdbbpd bench at tt, schematic (README, Section 3): 15.9 ps at code 8, 1.5 ps at code 10"
RING_RC = "ring_core design value of the DAC filter pole (README, introduction); not measured"

CORNERS = {
    "tt": {
        "top_hz": 3.73e9, "bottom_hz": 2.30e9, "cell_hz": 10.2e6,
        "kvp": 0.406e9, "rp": 4.92e3, "scale": 1.0,
        "sources": {
            "top_hz": OSC_TT + ": highest frequency, band 31 at code 27, 3.73 GHz",
            "bottom_hz": OSC_TT + ": lowest frequency, band 0 at code 3, 2.30 GHz",
            "cell_hz": OSC_TT + ": largest step of one DAC cell, 10.2 MHz",
            "kvp": LOOP_TT + ": Kvp at vp = 1.25 V, 0.406 GHz/V",
            "rp": CP_TT + ": Rp 4.92 kOhm",
        },
    },
    "ss": {
        "top_hz": 3.17e9, "bottom_hz": 1.97e9, "cell_hz": 10.2e6 * 3.17 / 3.73,
        "kvp": 0.406e9 * 3.17 / 3.73, "rp": 5.51e3, "scale": 3.17 / 3.73,
        "sources": {
            "top_hz": "osc bench at ss, schematic (signoff/pending, range_high): 3.17 GHz",
            "bottom_hz": "osc bench at ss, schematic (signoff/pending, range_low): 1.97 GHz",
            "cell_hz": "tt cell step scaled by the ss-to-tt ratio of the top band (0.850); no ss run",
            "kvp": "tt Kvp scaled by the ss-to-tt ratio of the top band (0.850); no ss run",
            "rp": "cp bench at ss, lead's re-run (design review, case 17): 5.51 kOhm",
        },
    },
    "ff": {
        "top_hz": 4.388e9, "bottom_hz": 2.86e9, "cell_hz": 10.2e6 * 1.198,
        "kvp": 0.406e9 * 1.198, "rp": 4.39e3, "scale": 1.198,
        "sources": {
            "top_hz": "600 ns ring run at ff, settled (design review, case 14): 4.388 GHz",
            "bottom_hz": "ff bottom band estimated in design review, case 14: about 2.86 GHz",
            "cell_hz": "tt cell step scaled by the ff-to-tt ratio of case 14 (1.198); no ff run",
            "kvp": "tt Kvp scaled by the ff-to-tt ratio of case 14 (1.198); no ff run",
            "rp": "cp bench at ff, lead's re-run (design review, case 17): 4.39 kOhm",
        },
    },
}


def band_table(top, bottom, cell):
    centre = top - 12 * cell
    slope = cell / centre
    spread = (centre * (1 - 12 * slope) / bottom - 1) / 31
    return [[centre * (1 + slope * (code - 15)) / (1 + spread * (31 - band))
             for code in TUNING_CODES] for band in range(32)]


def bbpd_table():
    step = (1.5e-12 - 15.9e-12) / 2
    return list(range(16)), [15.9e-12 + step * (code - 8) for code in range(16)]


def main():
    for corner, c in CORNERS.items():
        codes, offsets = bbpd_table()
        s = c["sources"]
        figures = {
            "generated_by": "model/tests/make_plant_cases.py",
            "corner": corner,
            "reference_hz": 100e6,
            "vcm_v": 1.253,
            "rp_ohm": c["rp"],
            "icp_codes": [0, 15, 31],
            "icp_a": [11.9e-6, 184e-6, 354e-6],
            "kvp_hz_per_v": c["kvp"],
            "tuning_codes": TUNING_CODES,
            "band_hz": band_table(c["top_hz"], c["bottom_hz"], c["cell_hz"]),
            "rc_pole_hz": 1.5e6,
            "bbpd_codes": codes,
            "bbpd_offset_s": offsets,
            "sources": {
                "reference_hz": "specification",
                "vcm_v": CP_TT + ": Vcm 1.253 V",
                "rp_ohm": s["rp"],
                "icp_codes": CP_TT + ": Icp at codes 0, 15 and 31",
                "icp_a": CP_TT + ": 11.9, 184 and 354 uA"
                         + ("" if corner == "tt" else
                            "; case 17 of the design review gives 353 uA at code 31 at ss and ff"),
                "kvp_hz_per_v": s["kvp"],
                "tuning_codes": "codes of the fitted tuning table",
                "band_hz": "fitted to " + "; ".join(s[k] for k in ("top_hz", "bottom_hz", "cell_hz")),
                "rc_pole_hz": RING_RC,
                "bbpd_codes": DETECTOR_TT,
                "bbpd_offset_s": DETECTOR_TT + ("" if corner == "tt" else "; no run at " + corner),
            },
        }
        path = ROOT / "tests" / "cases" / f"logic_plant_{corner}.json"
        path.write_text(json.dumps(figures, indent=1) + "\n")


if __name__ == "__main__":
    main()
