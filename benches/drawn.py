#!/usr/bin/env python3
# ==============================================================================
# drawn.py                 drawn ring's low band and N = 28 trim
# ==============================================================================
"""Bench of the drawn ring core on its extracted netlist."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
import spice_run  # noqa: E402
from spice_run import fail  # noqa: E402

from arnica import linear_loop  # noqa: E402
from arnica import trim as trim_model  # noqa: E402

REF_HZ = characterise.REF_HZ
N_DIV = 28
BANDS = characterise.BANDS
BASE_CODE = characterise.BASE_CODE
LOW_BAND = 0
LOW_CODE = 3

# The divided clock runs at the reference in lock, so the logic's target
# count is the window's length in reference cycles.
TARGET_COUNT = trim_model.WINDOW_CYCLES

# The trapezoidal rule rings on the bank's switch nodes of the extracted
# netlist and stops with time step too small at 125 C, so every ring run uses
# gear. Gear reads a heavy band 0.8% slow at a 5 ps cap, so the cap is 2 ps.
STEP = "2p"
GEAR = "\n.option method=gear\n"

# settled read from the kick; band 0 runs near 1.9 GHz with slow devices,
# where an 18 ns run leaves the start-up in the earlier read
SETTLED_STOP = 24e-9
PERIODS = 12
SETTLED = 1e-3

# Scan for the search's prediction. An opened bit's switch node settles
# through 15 to 30 kohm, so each band is read 5 ns after its change. With fast
# devices the channel falls in the lower half of the bank, where three bands
# rank it.
SCAN_BANDS = (16, 4, 10)
SCAN_SETTLE = 5e-9
SCAN_WINDOW = characterise.SCAN_WINDOW
PREROLL = characterise.PREROLL
GUARD = characterise.GUARD
WIDEN = 2

# trim run: each vp level is read 12 ns after its step
LEVEL_READ = characterise.KVP_READS[-1]
LEVEL_WINDOW = characterise.WINDOW
KVP_STEP_V = characterise.KVP_STEP_V

# With ki = 0 the integral path's gain is zero, so the cell step and the tail
# pole multiply nothing; the loop needs them finite and positive only.
UNUSED_CELL_STEP_HZ = 6e6
UNUSED_RC_POLE_HZ = 1.46e6


class Unread(MeasureError):
    """The search needs a band whose count was not read."""

    def __init__(self, band):
        super().__init__(f"the band search needs band {band}, which was not read")
        self.band = band


# ------------------------------------------------------------------------------
# Frequency reads
# ------------------------------------------------------------------------------

def settled_frequency(edges, periods=PERIODS, tolerance=SETTLED):
    """Frequency of the last `periods` periods, which must agree with the ones before."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 * periods + 1:
        raise MeasureError(f"{edges.size} ring edges, need {2 * periods + 1} for two "
                           f"reads of {periods} periods")
    last = edges[-periods - 1:]
    before = edges[-2 * periods - 1:-periods]
    frequency = periods / (last[-1] - last[0])
    earlier = periods / (before[-1] - before[0])
    if not abs(earlier / frequency - 1) <= tolerance:
        raise MeasureError(f"the ring has not settled: {earlier / 1e9:.4f} GHz, then "
                           f"{frequency / 1e9:.4f} GHz over the last {periods} periods")
    return frequency


def ring_edges(folder, name):
    """Rising zero crossings of v(p0, n0) from a ring run's wrdata file."""
    time, (ring, _, _) = measure.read_wrdata(Path(folder) / f"{name}.dat", 3)
    return time, ring, measure.rising_edges(time, ring, 0.0)


def ring_run(folder, header, netlist, name, band_steps, code, vp_steps, stop):
    body = characterise.ring_body(band_steps, [(0.0, code)], vp_steps) + GEAR
    _, _, _, _, cpu = characterise.ring_run(folder, header, netlist, name, body, stop,
                                            step=STEP)
    return cpu


def settled_band(folder, header, netlist, vcm, band, code, cpu, key):
    """Settled frequency of one band and code from the kick, vp at vcm."""
    name = f"ring_band{band}_code{code}"
    cpu[key] = ring_run(folder, header, netlist, name, [(0.0, band)], code, [(0.0, vcm)],
                        SETTLED_STOP)
    _, _, edges = ring_edges(folder, name)
    return settled_frequency(edges)


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def band_search(counts, target=TARGET_COUNT):
    """Kept band and the pair it was chosen from, as the logic's search runs.

    `counts` maps a band to its count and may hold only the bands around the
    target: a trial band that was not read is ranked from a read band beyond
    it, because counts rise with the band. The pair is empty when band 31
    wins outright, as the logic then compares nothing.
    """
    known = sorted(counts)
    if not known or any(band not in range(BANDS) for band in known):
        raise MeasureError(f"the band counts must name bands 0 to {BANDS - 1}")
    values = [counts[band] for band in known]
    for band, earlier, later in zip(known[1:], values, values[1:]):
        if not later > earlier:
            raise MeasureError(f"the counts do not rise with the band ({earlier} below "
                               f"band {band}, {later} at it)")

    def below(band):
        if band in counts:
            return counts[band] < target
        if any(other > band and counts[other] < target for other in known):
            return True
        if any(other < band and counts[other] >= target for other in known):
            return False
        raise Unread(band)

    def count(band):
        if band not in counts:
            raise Unread(band)
        return counts[band]

    # trials from the top bit down
    result, band = 0, 1 << 4
    for bit in range(4, -1, -1):
        last_band = band
        last_below = below(band)
        if last_below:
            result = band
        if bit:
            band = (band if last_below else result) | (1 << (bit - 1))

    if last_band == BANDS - 1 and result == BANDS - 1:
        return BANDS - 1, ()

    # the nearer of the last pair, the last trial on a tie
    other = result + 1 if last_band == result else result
    if abs(count(last_band) - target) <= abs(count(other) - target):
        kept = last_band
    else:
        kept = other
    return kept, tuple(sorted((last_band, other)))


def predicted_pair(every, n_div=N_DIV):
    """Bands to read precisely, from the search on the fitted frequencies."""
    counts = {band: trim_model.divider_count(f, n_div, REF_HZ)
              for band, f in enumerate(every)}
    _, pair = band_search(counts)
    return pair or (BANDS - 2, BANDS - 1)


def widened(counts, target=TARGET_COUNT, extra=WIDEN):
    """Bands beyond the read ones on the side where the target lies."""
    known = sorted(counts)
    if all(counts[band] < target for band in known):
        wider = range(known[-1] + 1, known[-1] + 1 + extra)
    elif all(counts[band] >= target for band in known):
        wider = range(known[0] - extra, known[0])
    else:
        wider = ()
    return [band for band in wider if 0 <= band < BANDS]


def scan_plan(bands=SCAN_BANDS):
    """Band changes and read windows of the scan."""
    steps = [(0.0, bands[0])]
    windows = [(PREROLL - GUARD - SCAN_WINDOW, PREROLL - GUARD)]
    for band in bands[1:]:
        change = windows[-1][1] + GUARD
        steps.append((change, band))
        windows.append((change + SCAN_SETTLE, change + SCAN_SETTLE + SCAN_WINDOW))
    return steps, windows, windows[-1][1] + GUARD


def scan(folder, header, netlist, vcm, cpu):
    """Frequency of the scan's bands at code 15, vp at vcm, in one run."""
    steps, windows, stop = scan_plan()
    cpu["ring_scan"] = ring_run(folder, header, netlist, "ring_scan", steps, BASE_CODE,
                                [(0.0, vcm)], stop)
    _, _, edges = ring_edges(folder, "ring_scan")
    return [characterise.window_frequency(edges, *window) for window in windows]


def search(folder, header, netlist, vcm, every, cpu, log=print):
    """The logic's band search at N = 28 on precise reads of the bands near the target."""
    frequencies = {}

    def read(bands):
        results = spice_run.side_by_side(*[
            (lambda band=band: settled_band(folder, header, netlist, vcm, band, BASE_CODE,
                                            cpu, f"ring_band{band}"))
            for band in bands])
        frequencies.update(zip(bands, results))

    def counts():
        return {band: trim_model.divider_count(f, N_DIV, REF_HZ)
                for band, f in frequencies.items()}

    pair = predicted_pair(every)
    read(list(pair))
    try:
        kept, _ = band_search(counts())
    except Unread as error:
        wider = widened(counts())
        log(f"drawn: the reads of bands {pair[0]} and {pair[1]} do not straddle the "
            f"target ({error}), so bands {wider} are read")
        if not wider:
            raise
        read(wider)
        try:
            kept, _ = band_search(counts())
        except Unread as again:
            raise MeasureError(f"the fit predicted bands {pair[0]} and {pair[1]}, and the "
                               f"reads of bands {sorted(frequencies)} still miss the target "
                               f"({again})") from None
    return kept, frequencies, counts(), pair


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def forced_levels(vcm, rp_ohm, icp_up, icp_down):
    """vp with the pump forced up and down.

    ring_tune's Gm gate draws no DC current, so the forced current flows in
    Rp alone.
    """
    if not rp_ohm > 0:
        raise MeasureError(f"Rp reads {rp_ohm:.1f} ohm, not positive")
    if not (icp_up > 0 and icp_down > 0):
        raise MeasureError(f"the forced currents read {icp_up * 1e6:.2f} uA up and "
                           f"{icp_down * 1e6:.2f} uA down; both must be positive")
    return vcm + icp_up * rp_ohm, vcm - icp_down * rp_ohm


def trim_counts(f_up, f_down, n_div=N_DIV):
    """Counts up and down, their difference and the code the logic sets (-1: none)."""
    up = trim_model.divider_count(f_up, n_div, REF_HZ)
    down = trim_model.divider_count(f_down, n_div, REF_HZ)
    try:
        code = trim_model.pump_code(up - down)
    except trim_model.TrimError:
        code = -1
    return up, down, up - down, code


def trim_plan(vp_down, vp_up, vcm):
    """vp steps of the trim run and the read window of each level."""
    levels = [vp_down, vp_up, vcm - KVP_STEP_V / 2, vcm + KVP_STEP_V / 2]
    hold = LEVEL_READ + LEVEL_WINDOW + GUARD
    steps = [(k * hold, level) for k, level in enumerate(levels)]
    windows = [(start + LEVEL_READ, start + LEVEL_READ + LEVEL_WINDOW) for start, _ in steps]
    return steps, windows, windows[-1][1] + GUARD


def step_shares(dates, freqs, step, reads=characterise.KVP_READS):
    """Read times and the share of the last read's frequency change at each."""
    changes = [characterise.step_change(dates, freqs, step, read)[0] for read in reads]
    return characterise.kvp_shares(changes, reads)


def trim_run(folder, header, netlist, band, vp_down, vp_up, vcm, cpu):
    """Frequencies at vp_down, vp_up, vcm - 0.05 V and vcm + 0.05 V, and the shares."""
    steps, windows, stop = trim_plan(vp_down, vp_up, vcm)
    cpu["ring_trim"] = ring_run(folder, header, netlist, "ring_trim", [(0.0, band)],
                                BASE_CODE, steps, stop)
    time, ring, edges = ring_edges(folder, "ring_trim")
    levels = [characterise.window_frequency(edges, *window) for window in windows]
    try:
        dates, freqs = characterise.period_frequencies(time, ring)
        shares, note = step_shares(dates, freqs, steps[-1][0]), None
    except MeasureError as error:
        shares = ([LEVEL_READ], [1.0])
        note = f"the step response was not read ({error}), so a settled share of 1 at 12 ns stands in"
    return levels, shares, note


def bandwidth_hz(icp_a, rp_ohm, kvp_hz_per_v, ripple_hz, shares, n_div=N_DIV):
    """-3 dB bandwidth of the proportional path alone (ki = 0)."""
    gain = icp_a * rp_ohm * kvp_hz_per_v
    if not gain > 0:
        raise MeasureError(f"the proportional gain Icp Rp Kvp reads {gain / 1e6:.3f} MHz, "
                           "not positive")
    times, values = shares
    loop = linear_loop.Loop(REF_HZ, n_div, gain, ripple_hz, tuple(times), tuple(values),
                            UNUSED_CELL_STEP_HZ, UNUSED_RC_POLE_HZ, ki=0)
    try:
        return linear_loop.bandwidth(loop)
    except ValueError as error:
        raise MeasureError(f"the loop's bandwidth was not found: {error}") from None


def trim_figures(folder, header, netlist, vcm, vdd, vddl, cpu, log=print):
    """Search, forced levels, counts, code and bandwidth at N = 28; printed as found."""
    def pump():
        rp, table, seconds = characterise.pump_table(folder, header, netlist, vcm, vddl,
                                                     title="drawn")
        cpu["icp"] = seconds
        return rp, table

    scanned, (rp, table) = spice_run.side_by_side(
        lambda: scan(folder, header, netlist, vcm, cpu), pump)
    for band, frequency in zip(SCAN_BANDS, scanned):
        log(f"scan_band{band}_ghz = {frequency / 1e9:.4f}")
    every = characterise.band_fit(list(SCAN_BANDS), scanned)

    kept, frequencies, counts, pair = search(folder, header, netlist, vcm, every, cpu, log)
    log(f"drawn: predicted pair {pair[0]} and {pair[1]}, band {kept} kept")
    for band in sorted(frequencies):
        log(f"band{band}_ghz = {frequencies[band] / 1e9:.4f}")
        log(f"band{band}_count = {counts[band]}")
    log(f"kept_band_28 = {kept}")

    icp_up, icp_down = table[trim_model.K_TRIM]
    vp_up, vp_down = forced_levels(vcm, rp, icp_up, icp_down)
    log(f"rp_kohm = {rp / 1e3:.4f}")
    log(f"icp_trim_up_ua = {icp_up * 1e6:.3f}")
    log(f"icp_trim_down_ua = {icp_down * 1e6:.3f}")
    log(f"vp_up_v = {vp_up:.4f}")
    log(f"vp_down_v = {vp_down:.4f}")

    (f_down, f_up, f_low, f_high), shares, note = trim_run(
        folder, header, netlist, kept, vp_down, vp_up, vcm, cpu)
    up, down, difference, code = trim_counts(f_up, f_down)
    kvp_local = (f_high - f_low) / KVP_STEP_V
    kvp_trim = (f_up - f_down) / (vp_up - vp_down)
    log(f"f_up_ghz = {f_up / 1e9:.4f}")
    log(f"f_down_ghz = {f_down / 1e9:.4f}")
    log(f"f_vcm_low_ghz = {f_low / 1e9:.4f}")
    log(f"f_vcm_high_ghz = {f_high / 1e9:.4f}")
    log(f"trim_count_up_28 = {up}")
    log(f"trim_count_down_28 = {down}")
    log(f"trim_difference_28 = {difference}")
    log(f"trim_code_28 = {code}")
    log(f"kvp_local_ghz_per_v = {kvp_local / 1e9:.4f}")
    log(f"kvp_trim_ghz_per_v = {kvp_trim / 1e9:.4f}")
    if code < 0:
        log(f"drawn: bw_28_mhz not measured: a count difference of {difference} sets no code")
        return
    if note:
        log(f"drawn: {note}")
    else:
        log("drawn: Kvp shares at " + ", ".join(
            f"{t * 1e9:g} ns {s:.3f}" for t, s in zip(*shares)))

    # Icp at the trim's code and the pump's ripple pole there
    (checked, cpu["icp_check"]), (_, ripple_hz) = spice_run.side_by_side(
        lambda: characterise.check_table(folder, header, netlist, vcm, vddl, [code],
                                         title="drawn"),
        lambda: characterise.rest_and_ripple(folder, header, netlist, [code], vdd, cpu))
    icp = sum(checked[code]) / 2
    log(f"icp_code_ua = {icp * 1e6:.3f}")
    log(f"ripple_mhz = {ripple_hz / 1e6:.3f}")
    try:
        bandwidth = bandwidth_hz(icp, rp, kvp_local, ripple_hz, shares)
    except MeasureError as error:
        log(f"drawn: bw_28_mhz not measured: {error}")
        return
    log(f"bw_28_mhz = {bandwidth / 1e6:.4f}")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def check_netlist(netlist):
    text = Path(netlist).read_text(errors="replace")
    if ".subckt ring_core " not in text.lower():
        fail(f"{netlist} holds no ring_core subcircuit")


def main():
    corner, folder, header, netlist = spice_run.bench_inputs()
    process = spice_run.environment("SIGNOFF_PROCESS")
    vdd = float(spice_run.environment("SIGNOFF_VDD"))
    vddl = float(spice_run.environment("SIGNOFF_VDDL"))
    check_netlist(netlist)
    spice_run.spiceinit(folder)
    vcm = vdd / 2
    cpu = {}
    errors = []

    def low():
        try:
            frequency = settled_band(folder, header, netlist, vcm, LOW_BAND, LOW_CODE,
                                     cpu, "ring_low")
            print(f"low_ghz = {frequency / 1e9:.4f}")
        except MeasureError as error:
            errors.append(f"band {LOW_BAND} at code {LOW_CODE}: {error}")

    def trim():
        try:
            trim_figures(folder, header, netlist, vcm, vdd, vddl, cpu)
        except MeasureError as error:
            errors.append(f"trim at N = {N_DIV}: {error}")

    tasks = [low] + ([trim] if process == "ff" else [])
    spice_run.side_by_side(*tasks)

    spice_run.print_cpu(cpu)
    if errors:
        fail("; ".join(errors))
    print(f"drawn {corner}: done")


if __name__ == "__main__":
    main()
