# ==============================================================================
# test_drawn_bench.py      drawn ring bench, search, trim and bandwidth
# ==============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import drawn  # noqa: E402
from measure import MeasureError  # noqa: E402

from arnica import linear_loop  # noqa: E402

TARGET = drawn.TARGET_COUNT
GHZ = 1e9


def table(start, step=40):
    return {band: start + step * band for band in range(32)}


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def test_target_is_the_window_length():
    # 2.8 GHz divided by 28 runs at the reference, one count a reference cycle
    assert TARGET == 2000
    assert drawn.trim_counts(2.8e9 + 1e3, 2.8e9 - 1e3)[:2] == (2000, 1999)


@pytest.mark.parametrize("start, kept, pair", [
    (1990 - 40 * 9, 9, (9, 10)),      # band 9 at 1990, band 10 at 2030: lower nearer
    (1960 - 40 * 9, 10, (9, 10)),     # band 9 at 1960, band 10 at 2000: upper nearer
    (1995 - 40 * 12, 12, (12, 13)),   # last trial is the lower band
    (1965 - 40 * 12, 13, (12, 13)),
])
def test_search_keeps_the_nearer_band_of_the_straddle(start, kept, pair):
    assert drawn.band_search(table(start)) == (kept, pair)


def test_target_below_band_0_keeps_band_0():
    assert drawn.band_search(table(2010)) == (0, (0, 1))


def test_target_above_band_31_keeps_band_31_without_a_pair():
    assert drawn.band_search(table(1000, step=20)) == (31, ())


@pytest.mark.parametrize("lower", [4, 5])
def test_a_tie_keeps_the_last_trial(lower):
    # the binary search's last trial is always the odd band of the pair
    counts = {band: 2000 - 10 - 40 * (lower - band) if band <= lower
              else 2000 + 10 + 40 * (band - lower - 1) for band in range(32)}
    kept, pair = drawn.band_search(counts)
    assert pair == (lower, lower + 1)
    assert kept == (lower if lower % 2 else lower + 1)


@pytest.mark.parametrize("fault", ["drop", "flat"])
def test_counts_that_do_not_rise_fail(fault):
    counts = table(1700)
    counts[20] = counts[19] - 5 if fault == "drop" else counts[19]
    with pytest.raises(MeasureError, match="do not rise"):
        drawn.band_search(counts)


def test_a_swapped_table_fails():
    counts = table(1700)
    swapped = {band: counts[31 - band] for band in counts}
    with pytest.raises(MeasureError, match="do not rise"):
        drawn.band_search(swapped)


@pytest.mark.parametrize("start", [1990 - 40 * 9, 1965 - 40 * 12, 2010, 1000, 1999 - 40 * 30])
@pytest.mark.parametrize("step", [20, 40])
def test_the_straddle_alone_searches_as_the_whole_table(start, step):
    full = table(start, step)
    kept, pair = drawn.band_search(full)
    read = pair or (30, 31)
    assert drawn.band_search({band: full[band] for band in read}) == (kept, pair)


def test_a_read_pair_that_misses_the_target_names_the_side():
    # bands 9 and 10 straddle the target
    full = table(1990 - 40 * 9)
    for pair, wider in (((7, 8), [9, 10]), ((11, 12), [9, 10])):
        counts = {band: full[band] for band in pair}
        with pytest.raises(drawn.Unread):
            drawn.band_search(counts)
        assert drawn.widened(counts) == wider
        counts.update({band: full[band] for band in wider})
        assert drawn.band_search(counts) == (9, (9, 10))


def test_a_pair_two_bands_off_still_misses_after_widening():
    full = table(1990 - 40 * 9)
    counts = {band: full[band] for band in (5, 6)}
    counts.update({band: full[band] for band in drawn.widened(counts)})
    with pytest.raises(drawn.Unread):
        drawn.band_search(counts)


def test_widening_stops_at_the_bank_ends():
    assert drawn.widened({30: 1900, 31: 1950}) == []
    assert drawn.widened({0: 2100, 1: 2150}) == []


def test_predicted_pair_from_fitted_frequencies():
    # 2.8 GHz lies between bands 2 and 3
    every = 2.70e9 + 0.04e9 * np.arange(32)
    assert drawn.predicted_pair(every) == (2, 3)
    assert drawn.predicted_pair(2.0e9 + 0.01e9 * np.arange(32)) == (30, 31)
    assert drawn.predicted_pair(2.9e9 + 0.01e9 * np.arange(32)) == (0, 1)


# ------------------------------------------------------------------------------
# Counts, code and levels
# ------------------------------------------------------------------------------

def test_counts_and_code_of_a_known_pair():
    # 2925.3 and 2674.7 MHz over 28 and 2000 cycles of 100 MHz: 2089.5 and 1910.5
    up, down, difference, code = drawn.trim_counts(2.9253e9, 2.6747e9)
    assert (up, down, difference) == (2089, 1910, 179)
    # (27988 * 2 + 16 * 179) // (32 * 179) - 1
    assert code == 9


def test_swapped_up_and_down_give_no_code():
    up, down, difference, code = drawn.trim_counts(2.6747e9, 2.9253e9)
    assert difference == -179
    assert code == -1


def test_equal_counts_give_no_code():
    assert drawn.trim_counts(2.8e9, 2.8e9 + 1e3)[2:] == (0, -1)


def test_forced_levels():
    vp_up, vp_down = drawn.forced_levels(1.3125, 4410.0, 50.4e-6, 50.0e-6)
    assert vp_up == pytest.approx(1.3125 + 0.222264)
    assert vp_down == pytest.approx(1.3125 - 0.2205)


@pytest.mark.parametrize("icp_up, icp_down", [(-50e-6, 50e-6), (50e-6, -50e-6),
                                              (-50e-6, -50e-6), (0.0, 50e-6)])
def test_a_swapped_sign_of_icp_fails(icp_up, icp_down):
    with pytest.raises(MeasureError, match="positive"):
        drawn.forced_levels(1.25, 5000.0, icp_up, icp_down)


def test_rp_must_be_positive():
    with pytest.raises(MeasureError, match="Rp"):
        drawn.forced_levels(1.25, -5000.0, 50e-6, 50e-6)


# ------------------------------------------------------------------------------
# Bandwidth
# ------------------------------------------------------------------------------

SHARES = (list(characterise.KVP_READS), [0.26, 0.47, 0.7, 0.86, 0.96, 0.99, 1.0])


def direct(gain, ripple_hz, cell_step_hz, rc_pole_hz):
    loop = linear_loop.Loop(100e6, 28, gain, ripple_hz, tuple(SHARES[0]), tuple(SHARES[1]),
                            cell_step_hz, rc_pole_hz, ki=0)
    return linear_loop.bandwidth(loop)


def test_bandwidth_agrees_with_the_linear_loop():
    icp, rp, kvp, ripple = 200e-6, 4410.0, 0.55e9, 44e6
    found = drawn.bandwidth_hz(icp, rp, kvp, ripple, SHARES)
    assert found == pytest.approx(direct(icp * rp * kvp, ripple, 5e6, 1.5e6), rel=1e-9)
    # the loop's -3 dB point lies about 1.1 times above Icp Rp Kvp / (2 pi N)
    assert found / (icp * rp * kvp / (2 * math.pi * 28)) == pytest.approx(1.1, abs=0.15)


def test_bandwidth_is_not_moved_by_the_unused_integral_figures():
    gain = 200e-6 * 4410.0 * 0.55e9
    assert direct(gain, 44e6, 1e3, 1e3) == pytest.approx(direct(gain, 44e6, 1e9, 1e8),
                                                         rel=1e-12)


def test_bandwidth_doubles_near_twice_the_gain():
    low = drawn.bandwidth_hz(100e-6, 4410.0, 0.55e9, 44e6, SHARES)
    high = drawn.bandwidth_hz(200e-6, 4410.0, 0.55e9, 44e6, SHARES)
    assert 1.6 < high / low < 2.4


@pytest.mark.parametrize("kvp", [0.0, -0.3e9])
def test_no_bandwidth_without_a_positive_gain(kvp):
    with pytest.raises(MeasureError, match="not positive"):
        drawn.bandwidth_hz(200e-6, 4410.0, kvp, 44e6, SHARES)


# ------------------------------------------------------------------------------
# Reads and plans
# ------------------------------------------------------------------------------

def test_settled_frequency_of_a_known_ring():
    edges = np.arange(40) / 2.74e9 + 3e-9
    assert drawn.settled_frequency(edges) == pytest.approx(2.74e9, rel=1e-9)


@pytest.mark.parametrize("change", [1.003, 1 / 1.003])
def test_a_ring_still_moving_fails(change):
    periods = np.r_[np.full(20, 1 / 2.74e9), np.full(13, 1 / (2.74e9 * change))]
    edges = np.cumsum(periods)
    with pytest.raises(MeasureError, match="not settled"):
        drawn.settled_frequency(edges)


def test_a_ring_within_the_tolerance_passes():
    periods = np.r_[np.full(20, 1 / 2.74e9), np.full(13, 1 / (2.74e9 * 1.0005))]
    assert drawn.settled_frequency(np.cumsum(periods)) == pytest.approx(2.74e9 * 1.0005)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError, match="edges"):
        drawn.settled_frequency(np.arange(20) / 2.74e9)


def test_trim_plan_reads_each_level_12_ns_after_its_step():
    steps, windows, stop = drawn.trim_plan(1.0, 1.5, 1.25)
    assert [level for _, level in steps] == [1.0, 1.5, 1.2, 1.3]
    for (start, _), (open_, close) in zip(steps, windows):
        assert open_ - start == pytest.approx(12e-9)
    for (close, _), (change, _) in zip([(w[1], 0) for w in windows], steps[1:]):
        assert change - close == pytest.approx(characterise.GUARD)
    assert stop > windows[-1][1]


def test_scan_plan_settles_5_ns_after_each_change():
    steps, windows, stop = drawn.scan_plan((16, 4, 10))
    assert [band for _, band in steps] == [16, 4, 10]
    for (change, _), (open_, _) in zip(steps[1:], windows[1:]):
        assert open_ - change == pytest.approx(5e-9)
    assert all(later[0] > earlier[1] for earlier, later in zip(windows, windows[1:]))


def test_step_shares_of_a_first_order_response():
    tau, step = 2e-9, 20e-9
    dt = 1e-12
    time = np.arange(0, step + 14e-9, dt)
    rise = np.where(time > step, 1 - np.exp(-(time - step) / tau), 0.0)
    phase = 2 * np.pi * np.cumsum(2.8e9 + 50e6 * rise) * dt
    dates, freqs = characterise.period_frequencies(time, np.sin(phase))
    times, shares = drawn.step_shares(dates, freqs, step)
    expected = (1 - np.exp(-np.array(times) / tau)) / (1 - np.exp(-12e-9 / tau))
    assert shares[-1] == 1
    assert shares == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("text", [None, "0 1 2\n1 2 3\n", "0 x 0 1 0 2\n1 y 1 1 1 2\n"])
def test_a_missing_or_garbled_wave_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "ring.dat").write_text(text)
    with pytest.raises(MeasureError):
        drawn.ring_edges(tmp_path, "ring")


# ------------------------------------------------------------------------------
# Trim on a synthetic ring
# ------------------------------------------------------------------------------

VCM = 1.3125
RP = 5000.0
ICP = 50e-6
TAU = 1e-9


def fake_ring(kvp):
    """Ring at 2.71 GHz + 50 MHz a band, following vp through a 1 ns lag."""
    def run(folder, header, netlist, name, band_steps, code, vp_steps, stop):
        dt = 2e-12
        time = np.arange(0, stop, dt)
        band = np.zeros_like(time)
        for start, value in band_steps:
            band[time >= start] = value
        vp = np.full_like(time, vp_steps[0][1])
        for (start, value), (_, before) in zip(vp_steps[1:], vp_steps):
            after = time >= start
            vp[after] += (value - before) * (1 - np.exp(-(time[after] - start) / TAU))
        freq = 2.71e9 + 50e6 * band + kvp * (vp - VCM)
        ring = np.sin(2 * np.pi * np.cumsum(freq) * dt + 0.3)
        np.savetxt(Path(folder) / f"{name}.dat",
                   np.column_stack([time, ring, time, 0 * time, time, 0 * time]), fmt="%.9e")
        return 1.0
    return run


def trim_on(monkeypatch, tmp_path, kvp):
    monkeypatch.setattr(drawn, "ring_run", fake_ring(kvp))
    monkeypatch.setattr(characterise, "pump_table",
                        lambda *args, **kwargs: (RP, {1: (ICP, ICP)}, 1.0))
    monkeypatch.setattr(characterise, "check_table",
                        lambda folder, header, netlist, vcm, vddl, codes, title="":
                        ({code: (ICP * (code + 1) / 2,) * 2 for code in codes}, 1.0))

    def rest(folder, header, netlist, codes, vdd, cpu):
        cpu["pump_rest"] = 1.0
        return [VCM], 40e6
    monkeypatch.setattr(characterise, "rest_and_ripple", rest)
    lines, cpu = [], {}
    drawn.trim_figures(tmp_path, "header", "netlist", VCM, 2 * VCM, 1.26, cpu, lines.append)
    printed = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return printed, lines, cpu


def test_trim_on_a_known_ring(monkeypatch, tmp_path):
    printed, lines, cpu = trim_on(monkeypatch, tmp_path, 0.5e9)
    # band 1 at 2.76 GHz counts 1971 and band 2 at 2.81 GHz 2007
    assert printed["band1_count"] == 1971 and printed["band2_count"] == 2007
    assert printed["kept_band_28"] == 2
    assert printed["vp_up_v"] == pytest.approx(VCM + 0.25)
    assert printed["vp_down_v"] == pytest.approx(VCM - 0.25)
    # 2.935 and 2.685 GHz: 2096.4 and 1917.9 counts
    assert printed["trim_count_up_28"] == 2096
    assert printed["trim_count_down_28"] == 1917
    assert printed["trim_difference_28"] == 179
    assert printed["trim_code_28"] == 9
    assert printed["kvp_local_ghz_per_v"] == pytest.approx(0.5, rel=1e-3)
    assert printed["kvp_trim_ghz_per_v"] == pytest.approx(0.5, rel=1e-3)
    icp = ICP * 10 / 2
    reads = np.array(characterise.KVP_READS)
    shares = (1 - np.exp(-reads / TAU)) / (1 - np.exp(-reads[-1] / TAU))
    loop = linear_loop.Loop(100e6, 28, icp * RP * 0.5e9, 40e6, tuple(reads), tuple(shares),
                            6e6, 1.46e6, ki=0)
    expected = linear_loop.bandwidth(loop) / 1e6
    assert printed["bw_28_mhz"] == pytest.approx(expected, rel=0.01)
    assert {"ring_scan", "ring_band1", "ring_band2", "ring_trim", "icp", "icp_check",
            "pump_rest"} <= set(cpu)


def test_an_unsettled_read_fails_and_keeps_its_cpu(monkeypatch, tmp_path):
    def drifting(folder, header, netlist, name, band_steps, code, vp_steps, stop):
        dt = 2e-12
        time = np.arange(0, stop, dt)
        freq = 1.9e9 * (1 + 0.02 * time / stop)
        ring = np.sin(2 * np.pi * np.cumsum(freq) * dt)
        np.savetxt(Path(folder) / f"{name}.dat",
                   np.column_stack([time, ring, time, 0 * time, time, 0 * time]), fmt="%.9e")
        return 7.0
    monkeypatch.setattr(drawn, "ring_run", drifting)
    cpu = {}
    with pytest.raises(MeasureError, match="not settled"):
        drawn.settled_band(tmp_path, "header", "netlist", VCM, 0, 3, cpu, "ring_low")
    assert cpu == {"ring_low": 7.0}


def test_trim_on_a_ring_that_slows_with_vp(monkeypatch, tmp_path):
    printed, lines, _ = trim_on(monkeypatch, tmp_path, -0.2e9)
    assert printed["trim_difference_28"] < 0
    assert printed["trim_code_28"] == -1
    assert printed["kvp_local_ghz_per_v"] == pytest.approx(-0.2, rel=1e-3)
    assert "bw_28_mhz" not in printed
    assert any("bw_28_mhz not measured" in line for line in lines)


# ------------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------------

def run_bench(cwd, environment):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "drawn.py")], cwd=cwd,
                          env=environment, capture_output=True, text=True)


def inputs(tmp_path, netlist):
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    return dict(os.environ, SIGNOFF_CORNER="ff", SIGNOFF_PROCESS="ff",
                SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="2.625", SIGNOFF_VDDL="1.26")


def test_bench_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = run_bench(tmp_path, environment)
    assert result.returncode != 0
    assert "SIGNOFF_CORNER" in result.stderr


def test_bench_fails_on_a_missing_netlist(tmp_path):
    result = run_bench(tmp_path, inputs(tmp_path, tmp_path / "none.sp"))
    assert result.returncode != 0
    assert "missing input file" in result.stderr


def test_bench_fails_on_a_garbled_netlist(tmp_path):
    netlist = tmp_path / "garbled.sp"
    netlist.write_text(".subckt ring_cor p0 n0\n\x00\x13 garbled\n")
    result = run_bench(tmp_path, inputs(tmp_path, netlist))
    assert result.returncode != 0
    assert "holds no ring_core subcircuit" in result.stderr
