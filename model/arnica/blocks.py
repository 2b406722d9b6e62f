# ==============================================================================
# blocks.py          block figures measured at one corner
# ==============================================================================
"""Figures that the block characterisation measures on transistors.

Every field is SI. The characterisation writes them as JSON with these names,
and the model reads nothing else about the blocks.
"""

import json
import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from .sampling import SamplingError, step_response

BANDS           = 32
CHANNELS        = (28, 32)
SOURCE          = re.compile(r"[a-z][a-z0-9_]*")
SENSITIVITY_MAX = 2.0          # past this a tail line's sensitivity is a failed reading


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

    # channels
    channel_divide: tuple           # divide ratio of each channel
    channel_band: tuple             # band chosen for each channel
    channel_kvp_hz_per_v: tuple     # settled Kvp at each channel's band
    channel_cell_step_hz: tuple     # one DAC cell at each channel's band
    kvp_step_s: tuple               # times of the Kvp step response
    kvp_step_share: tuple           # share of the settled change at those times

    # ring and integral path
    tuning_codes: tuple             # tail codes of the tuning curves
    band_hz: tuple                  # [band][code] at vp = vcm, settled
    rc_pole_hz: float               # DAC filter pole
    drift_ppm_per_k: float          # at a fixed band and code
    ring_power_w: float             # ring_core's own supply power

    # bias
    bias_settle_s: float            # filtered ring reference to 0.1% from power-up

    # detectors
    pfd_reset_s: float
    bbpd_codes: tuple               # BBPD delay trim codes measured
    bbpd_offset_s: tuple            # BBPD zero minus PFD zero at those codes

    # noise: frequency grid and one-sided densities
    noise_hz: tuple
    ring_isf_rms: float             # rms of the ISF, per unit charge swing
    ring_isf_dc: float              # mean of the ISF, either sign, for flicker upconversion
    ring_qmax_c: float              # charge swing of one ring node
    ring_node_noise_a2_hz: tuple    # device current noise into one ring node
    tail_lines: tuple               # lines by which the shared tail noise reaches the ring
    tail_line_noise_rel_hz: tuple   # [line][f] relative pair-current noise, (i_n / I)^2 per Hz
    tail_line_sensitivity: tuple    # [line][channel] (I/f) df/dI of the ring by that line
    vp_noise_sources: tuple         # source groups of the noise at vp
    vp_noise_v2_hz: tuple           # [source][f] noise of v(vp, vref), full duty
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
    if not isinstance(raw, dict):
        raise FiguresError(f"garbled characterisation {path}: not a JSON object")
    names = [field.name for field in fields(BlockFigures)]
    missing = [name for name in names if name not in raw]
    if missing:
        raise FiguresError(f"{path} lacks {', '.join(missing)}")
    values = {}
    for name in names:
        values[name] = _checked(name, raw[name])
    block = BlockFigures(**values)
    _check_shapes(block, path)
    return block


def _check_shapes(block, path):
    def fail(reason):
        raise FiguresError(f"{path}: {reason}")

    if not isinstance(block.corner, str) or not block.corner:
        fail("corner must be a name")
    for field in fields(BlockFigures):
        value = getattr(block, field.name)
        if field.type in (float, "float") and not isinstance(value, float):
            fail(f"{field.name} must be one number")
        if field.type in (tuple, "tuple") and not isinstance(value, tuple):
            fail(f"{field.name} must be a list")
    positive = ("reference_hz", "rp_ohm", "ripple_pole_hz", "rc_pole_hz",
                "ring_power_w", "pfd_reset_s", "ring_isf_rms", "ring_qmax_c",
                "bias_settle_s")
    for name in positive:
        if not getattr(block, name) > 0:
            fail(f"{name} must be positive")

    def vector(name):
        value = getattr(block, name)
        if not isinstance(value, tuple) or not value or any(
                not isinstance(item, float) for item in value):
            fail(f"{name} must be a list of numbers")
        return value

    codes = vector("icp_codes")
    if len(vector("icp_a")) != len(codes) or len(codes) < 2:
        fail("icp_codes and icp_a must pair up, two codes at least")
    if list(codes) != sorted(set(codes)) or min(block.icp_a) <= 0:
        fail("icp_codes must rise and every Icp must be positive")
    tuning = vector("tuning_codes")
    if list(tuning) != sorted(set(tuning)) or len(tuning) < 2:
        fail("tuning_codes must rise, two codes at least")
    bands = block.band_hz
    if not isinstance(bands, tuple) or len(bands) != BANDS:
        fail(f"band_hz must hold {BANDS} bands")
    for row in bands:
        if (not isinstance(row, tuple) or len(row) != len(tuning)
                or any(not isinstance(v, float) or v <= 0 for v in row)):
            fail("every band of band_hz needs one positive frequency per tuning code")
    bbpd = vector("bbpd_codes")
    if len(vector("bbpd_offset_s")) != len(bbpd):
        fail("bbpd_codes and bbpd_offset_s must pair up")
    grid = vector("noise_hz")
    if list(grid) != sorted(set(grid)) or grid[0] <= 0 or len(grid) < 2:
        fail("noise_hz must rise from a positive frequency")
    for name in ("ring_node_noise_a2_hz", "ref_jitter_s2_hz"):
        density = vector(name)
        if len(density) != len(grid) or min(density) <= 0:
            fail(f"{name} needs one positive density per noise_hz point")

    # channels and the Kvp step response
    divides = vector("channel_divide")
    if any(value != round(value) or value <= 0 for value in divides) or len(
            set(divides)) != len(divides):
        fail("channel_divide must hold distinct positive whole numbers")
    missing = [divide for divide in CHANNELS if divide not in divides]
    if missing:
        fail(f"channel_divide lacks the channel of N = {missing[0]}")
    for name in ("channel_band", "channel_kvp_hz_per_v", "channel_cell_step_hz"):
        if len(vector(name)) != len(divides):
            fail(f"{name} needs one value per channel_divide entry")
    if any(band != round(band) or not 0 <= band < BANDS for band in block.channel_band):
        fail(f"channel_band must hold band numbers 0 to {BANDS - 1}")
    for name in ("channel_kvp_hz_per_v", "channel_cell_step_hz"):
        if min(getattr(block, name)) <= 0:
            fail(f"every value of {name} must be positive")
    if len(vector("kvp_step_share")) != len(vector("kvp_step_s")):
        fail("kvp_step_s and kvp_step_share must pair up")
    try:
        step_response(block.kvp_step_s, block.kvp_step_share)
    except SamplingError as error:
        fail(str(error))

    def named_rows(names_field, rows_field, width, plausible, what):
        names = getattr(block, names_field)
        if not names or any(not isinstance(name, str) or not SOURCE.fullmatch(name)
                            for name in names) or len(set(names)) != len(names):
            fail(f"{names_field} must hold distinct lower-case names")
        rows = getattr(block, rows_field)
        if not isinstance(rows, tuple) or len(rows) != len(names):
            fail(f"{rows_field} needs one row per {names_field} name")
        for name, row in zip(names, rows):
            if (not isinstance(row, tuple) or len(row) != width
                    or any(not isinstance(v, float) or not plausible(v) for v in row)):
                fail(f"{rows_field} of {name} needs {what}")

    # tail noise and the ring's sensitivity, line by line
    named_rows("tail_lines", "tail_line_noise_rel_hz", len(grid), lambda v: v > 0,
               "one positive density per noise_hz point")
    named_rows("tail_lines", "tail_line_sensitivity", len(divides),
               lambda v: 0 < v <= SENSITIVITY_MAX,
               f"one value above 0 and at most {SENSITIVITY_MAX:g} per channel_divide entry")

    # noise at vp, source by source
    named_rows("vp_noise_sources", "vp_noise_v2_hz", len(grid), lambda v: v > 0,
               "one positive density per noise_hz point")


# ------------------------------------------------------------------------------
# Look-ups
# ------------------------------------------------------------------------------
def icp_at(block, code):
    """Icp at a pump code, linear between measured codes."""
    codes = block.icp_codes
    if not codes[0] <= code <= codes[-1]:
        raise FiguresError(f"pump code {code} lies outside the measured "
                           f"{codes[0]:g} to {codes[-1]:g}")
    return float(np.interp(code, codes, block.icp_a))


def _channel(block, divide):
    if divide not in block.channel_divide:
        raise FiguresError(f"no channel of N = {divide} in the characterisation")
    return block.channel_divide.index(divide)


def kvp(block, divide):
    """Settled Kvp (Hz/V) at the channel's band."""
    return block.channel_kvp_hz_per_v[_channel(block, divide)]


def cell_step(block, divide):
    """Frequency step (Hz) of one DAC cell at the channel's band."""
    return block.channel_cell_step_hz[_channel(block, divide)]


def tail_sensitivity(block, line, divide):
    """(I/f) df/dI of the ring by a tail line at the channel's band."""
    if line not in block.tail_lines:
        raise FiguresError(f"no tail line {line} in the characterisation")
    return block.tail_line_sensitivity[block.tail_lines.index(line)][_channel(block, divide)]


def channel_band(block, divide):
    return int(block.channel_band[_channel(block, divide)])


def band_frequency(block, band, code):
    """Ring frequency at a band and tail code, linear between measured codes."""
    codes = block.tuning_codes
    if not 0 <= band < BANDS or not codes[0] <= code <= codes[-1]:
        raise FiguresError(f"band {band}, code {code} lies outside the measured table")
    return float(np.interp(code, codes, block.band_hz[band]))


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
