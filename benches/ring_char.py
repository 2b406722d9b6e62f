# ==============================================================================
# ring_char.py             ring_core characterisation at the loop's band
# ==============================================================================
"""Band, gain, step per cell and tail pole of ring_core at one corner.

The ring runs with its four aux buffers, an aux_load on each (the first stands
for the divider's first stage, and the first two share one bias output) and
the full spine, so its loads differ from pll_top's in the divider. Three short
transients give what the loop benches fit: a band scan, and two runs at the
chosen band that step vp alike and differ in the tail code.
"""

import math

import numpy as np

import measure
from measure import MeasureError
import pump

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

BASE_CODE = 15
STEP_CODE = 19
KVP_STEP_V = 0.1
SCAN_BANDS = (16, 4, 28)
EDGE = 60e-12
STEP = "5p"

# Every window opens at least 5 ns after the last change of band or code. A vp
# step has reached only about 75% of its frequency change 5 ns after it, so
# the gain windows open 12.5 ns after theirs.
PREROLL = 14e-9
SCAN_WINDOW = 3e-9
SCAN_SETTLE = 5e-9
GAIN_INTERVAL = 15e-9
GAIN_READ = 12.5e-9
POLE_READS = (5e-9, 10e-9, 15e-9, 20e-9)
POLE_WINDOW = 2.5e-9
MIN_PERIODS = 5

# the needed code must leave the EFM3 room on both sides
CODE_MARGIN = 8


def ring_body(band_steps, code_steps, vp_steps):
    """Ring with its IP loads; each steps list holds (time, value) changes."""
    def schedule(steps, level):
        points = [(0.0, level(steps[0][1]))]
        for time, value in steps[1:]:
            points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, level(value))]
        return pump.pwl(points)

    lines = []
    for bit in range(5):
        lines.append(f"VB{bit} b{bit} 0 " +
                     schedule(band_steps, lambda band: f"{{vddl*{(band >> bit) & 1}}}"))
    for cell in range(1, 32):
        lines.append(f"VC{cell} c{cell} 0 " +
                     schedule(code_steps, lambda code: f"{{vddl*{int(cell <= code)}}}"))
    lines.append("VP vp 0 " + schedule(vp_steps, lambda volts: f"{volts:.6f}"))
    cells = " ".join(f"c{k}" for k in range(1, 32))
    return f"""
.include {pump.ROOT / "circuits" / "spine_line.spice"}
.option klu
VDDA vdda 0 {{vdd}}
VDDL vddl 0 {{vddl}}
{pump.BIAS}
* outputs whose blocks are not in this run end in a copy of their diode
XMDCP ibcp ibcp 0 0 sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u
XMDD1 ibdiv1 ibdiv1 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMDC2 ibc2c ibc2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u
XMDD0 ibdiv0 ibdiv0 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
{chr(10).join(lines)}
XRING p0 n0 p1 n1 p2 n2 p3 n3 b0 b1 b2 b3 b4
+ {cells}
+ ibring sum nd ngt gb vdda vddl 0 ring_core
XTUNE vp ibgm ibring sum nd ngt gb vdda 0 ring_tune
XAUX0 p0 n0 a0p a0n ibaux0 vdda 0 aux_buf
XAUX1 p1 n1 a1p a1n ibaux1 vdda 0 aux_buf
XAUX2 p2 n2 a2p a2n ibaux2 vdda 0 aux_buf
XAUX3 p3 n3 a3p a3n ibaux3 vdda 0 aux_buf
* the divider's first stage is stood for by a dummy of equal input
XLOAD0 a0p a0n ibdum1 vdda 0 aux_load
XLOAD1 a1p a1n ibdum1 vdda 0 aux_load
XLOAD2 a2p a2n ibdum2 vdda 0 aux_load
XLOAD3 a3p a3n ibdum3 vdda 0 aux_load
XSP0 p0 n0 s0p s0n ibspine0 vdda 0 spine_drv
XSP1 p1 n1 s1p s1n ibspine1 vdda 0 spine_drv
XSP2 p2 n2 s2p s2n ibspine2 vdda 0 spine_drv
XSP3 p3 n3 s3p s3n ibspine3 vdda 0 spine_drv
XLN0 s0p s0n t00p t00n t01p t01n t02p t02n t03p t03n spine_line
XLN1 s1p s1n t10p t10n t11p t11n t12p t12n t13p t13n spine_line
XLN2 s2p s2n t20p t20n t21p t21n t22p t22n t23p t23n spine_line
XLN3 s3p s3n t30p t30n t31p t31n t32p t32n t33p t33n spine_line
IKICK p0 0 PWL(0 0 0.1n 0 0.12n 1m 0.22n 1m 0.24n 0)
"""


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def band_fit(bands, freqs):
    """Quadratic in 1/f through the scanned bands, as f of every band 0 to 31.

    The bank adds capacitance in proportion to the band code, so the period is
    nearly linear in it; the quadratic term takes the switches' share.
    """
    if len(bands) != 3 or len(set(bands)) != 3 or min(freqs) <= 0:
        raise MeasureError("the band fit needs three distinct bands with a frequency")
    coeffs = np.polyfit(np.array(bands, float), 1 / np.array(freqs), 2)
    every = 1 / np.polyval(coeffs, np.arange(32))
    if not np.all(np.diff(every) > 0):
        raise MeasureError("the fitted frequency does not rise with the band")
    return every


def nearest_band(every, target):
    return int(np.argmin(np.abs(every - target)))


def gain_from_windows(freqs, step_v):
    """Kvp and the frequency at the middle of the vp step, from low-high-low-high."""
    kvp = pump.kvp_from_windows(freqs, step_v)
    return kvp, float(np.mean(freqs))


def tail_pole(times, gaps, gap_before):
    """Time constant of the tail's step response.

    After the code step the stepped run closes its frequency gap to the run
    held at the new code; ln(gap / gap_before) falls with slope -1/tau.
    """
    if gap_before == 0:
        raise MeasureError("the code step moved no frequency")
    remaining = np.asarray(gaps) / gap_before
    if np.any(remaining <= 0) or np.any(remaining >= 1):
        raise MeasureError("the code step response is not a first-order approach "
                           f"(remaining shares {np.round(remaining, 4).tolist()})")
    slope, _ = np.polyfit(np.asarray(times), np.log(remaining), 1)
    if slope >= 0:
        raise MeasureError("the code step response does not decay")
    return -1 / slope


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _edges(folder, name):
    time, (diff,) = measure.read_wrdata(folder / f"{name}.dat", 1)
    return measure.rising_edges(time, diff, 0.0)


def _window(edges, start, length):
    return measure.mean_frequency(edges, start, start + length, MIN_PERIODS)


def scan(folder, header, netlist, vcm):
    """Frequency at code 15 of three bands, one pre-roll and two band windows."""
    first, *others = SCAN_BANDS
    bands = [(0.0, first)]
    starts = [PREROLL - SCAN_WINDOW]
    for k, band in enumerate(others):
        change = PREROLL + k * (SCAN_SETTLE + SCAN_WINDOW)
        bands.append((change, band))
        starts.append(change + SCAN_SETTLE)
    stop = starts[-1] + SCAN_WINDOW
    body = ring_body(bands, [(0.0, BASE_CODE)], [(0.0, vcm)])
    _, cpu = pump.run(folder, "ring_scan", header, netlist, body,
                      f"set numdgt=12\ntran {STEP} {stop:.6e} 0 {STEP}\nwrdata ring_scan.dat v(p0,n0)",
                      title="ring_char")
    edges = _edges(folder, "ring_scan")
    freqs = [_window(edges, start, SCAN_WINDOW) for start in starts]
    return list(SCAN_BANDS), freqs, cpu


def operating(folder, header, netlist, band, vcm, code_from, name):
    """Kvp about vcm, then vp back to vcm and the code to STEP_CODE.

    The run held at STEP_CODE from its start sees the same vp steps and the
    same start-up drift, so the difference of the two runs is free of it.
    """
    low, high = vcm - KVP_STEP_V / 2, vcm + KVP_STEP_V / 2
    changes = [PREROLL + k * GAIN_INTERVAL for k in range(4)]
    vp = [(0.0, low), (changes[0], high), (changes[1], low), (changes[2], high),
          (changes[3], vcm)]
    code = [(0.0, code_from), (changes[3], STEP_CODE)]
    gain_starts = [changes[0] - GAIN_INTERVAL + GAIN_READ] + \
                  [change + GAIN_READ for change in changes[:3]]
    gain_length = GAIN_INTERVAL - GAIN_READ
    pole_starts = [changes[3] + read for read in POLE_READS]
    stop = pole_starts[-1] + POLE_WINDOW
    body = ring_body([(0.0, band)], code, vp)
    _, cpu = pump.run(folder, name, header, netlist, body,
                      f"set numdgt=12\ntran {STEP} {stop:.6e} 0 {STEP}\nwrdata {name}.dat v(p0,n0)",
                      title="ring_char")
    edges = _edges(folder, name)
    gain = [_window(edges, start, gain_length) for start in gain_starts]
    pole = [_window(edges, start, POLE_WINDOW) for start in pole_starts]
    times = [start + POLE_WINDOW / 2 - changes[3] for start in pole_starts]
    return np.array(gain), times, np.array(pole), cpu


def characterise(folder, header, netlist, vcm, target_hz, log=print):
    """Band nearest the target at code 15, and the ring's figures there."""
    cpu = {}
    bands, freqs, cpu["ring_scan"] = scan(folder, header, netlist, vcm)
    every = band_fit(bands, freqs)
    band = nearest_band(every, target_hz)
    for _ in range(3):
        gain, times, pole, cpu[f"ring_gain_{band}"] = operating(
            folder, header, netlist, band, vcm, BASE_CODE, f"ring_gain_{band}")
        held, _, held_pole, cpu[f"ring_code_{band}"] = operating(
            folder, header, netlist, band, vcm, STEP_CODE, f"ring_code_{band}")
        kvp, f_mid = gain_from_windows(list(gain), KVP_STEP_V)
        gap = float(np.mean(held - gain))
        per_cell = gap / (STEP_CODE - BASE_CODE)
        if per_cell <= 0:
            raise MeasureError("the ring does not speed up with the tail code")
        needed = BASE_CODE + (target_hz - f_mid) / per_cell
        log(f"ring_char: band {band}: {f_mid / 1e9:.4f} GHz at code {BASE_CODE}, "
            f"{per_cell / 1e6:.3f} MHz a cell, needs code {needed:.2f}")
        if CODE_MARGIN <= needed <= 31 - CODE_MARGIN:
            break
        band += 1 if needed > BASE_CODE else -1
        if not 0 <= band <= 31:
            raise MeasureError("no band brings the target within the tail's codes")
    else:
        raise MeasureError("no band brings the target within the tail's codes")
    tau = tail_pole(times, held_pole - pole, gap)
    return {
        "band": band,
        "scan_bands": bands,
        "scan_ghz": [f / 1e9 for f in freqs],
        "f_mid_hz": f_mid,
        "kvp_hz_per_v": kvp,
        "df_cell_hz": per_cell,
        "tail_pole_s": tau,
        "tail_pole_mhz": 1 / (2 * math.pi * tau) / 1e6,
        "needed_code": needed,
        "vcm": vcm,
        "cpu": cpu,
    }
