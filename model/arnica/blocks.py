# ==============================================================================
# blocks.py          block figures measured at one corner
# ==============================================================================
"""Figures that the block characterisation measures on transistors.

Every field is SI. The characterisation writes them as JSON with these names,
and the model reads nothing else about the blocks.
"""

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path


class FiguresError(ValueError):
    pass


@dataclass(frozen=True)
class BlockFigures:
    # corner
    corner: str
    temperature_c: float
    reference_hz: float

    # pump and proportional path
    vcm_v: float                    # pump's buffered Vcm, vp at rest
    rp_ohm: float
    ripple_pole_hz: float
    icp_codes: tuple                # pump codes measured
    icp_a: tuple                    # Icp at those codes
    kvp_hz_per_v: float             # ring frequency per volt of vp, settled

    # ring and integral path
    tuning_codes: tuple             # tail codes of the tuning curves
    band_hz: tuple                  # [band][code] at vp = vcm, settled
    cell_step_hz: float             # largest frequency step of one DAC cell
    rc_pole_hz: float               # DAC filter pole
    drift_ppm_per_k: float          # at a fixed band and code

    # detectors
    pfd_reset_s: float
    bbpd_codes: tuple               # BBPD delay trim codes measured
    bbpd_offset_s: tuple            # BBPD zero minus PFD zero at those codes

    # noise: frequency grid and one-sided densities
    noise_hz: tuple
    ring_isf_rms: float             # rms of the ISF, per unit charge swing
    ring_isf_dc: float              # mean of the ISF, for flicker upconversion
    ring_qmax_c: float              # charge swing of one ring node
    ring_node_noise_a2_hz: tuple    # device current noise into one ring node
    tail_noise_rel_hz: tuple        # relative tail current noise, (i_n / I)^2 per Hz
    cp_noise_a2_hz: tuple           # pump output current noise while on
    ref_jitter_s2_hz: tuple         # reference path edge jitter, refbuf and PFD


def load(path):
    """Read a characterisation; every field must be present and finite."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"missing characterisation {path}")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FiguresError(f"garbled characterisation {path}: {error}") from error
    names = [field.name for field in fields(BlockFigures)]
    missing = [name for name in names if name not in raw]
    if missing:
        raise FiguresError(f"{path} lacks {', '.join(missing)}")
    values = {}
    for name in names:
        values[name] = _checked(name, raw[name])
    return BlockFigures(**values)


def _checked(name, value):
    if isinstance(value, str):
        return value
    if isinstance(value, list):
        return tuple(_checked(name, item) for item in value)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FiguresError(f"{name} is not a number")
    if not math.isfinite(value):
        raise FiguresError(f"{name} is not finite")
    return float(value)
