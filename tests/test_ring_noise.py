# ==============================================================================
# test_ring_noise.py       ISF and noise readers of the ring noise bench
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ring_noise  # noqa: E402
from measure import MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
# Noise listings
# ------------------------------------------------------------------------------

FREQUENCY = np.array([1e3, 1e4, 1e5, 1e6])


def write_raw(path, columns):
    names = list(columns)
    rows = len(FREQUENCY)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {rows}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for row in range(rows):
        values = [columns[name][row] for name in names]
        lines.append(f" {row}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def listing(tmp_path):
    """Rp 3 nV, a pump source 4 nV (its flicker listed apart), an HBT of 1 nV in
    its own element and 2 nV in its substrate resistor, and a bench resistor 6 nV."""
    rp = np.full(4, 3e-9)
    source = np.full(4, 4e-9)
    hbt_q, hbt_r = np.full(4, 1e-9), np.full(4, 2e-9)
    bench = np.full(4, 6e-9)
    total = np.sqrt(rp ** 2 + source ** 2 + hbt_q ** 2 + hbt_r ** 2 + bench ** 2)
    columns = {
        "frequency": FREQUENCY,
        "inoise_spectrum": total * 10,
        "onoise_spectrum": total,
        "onoise_n.xcp.xrp.nr1": rp,
        "onoise_n.xcp.xrp.nr1_body": rp * 0.9,
        "onoise_n.xcp.xmpv.nsg13_hv_pmos": source,
        "onoise_n.xcp.xmpv.nsg13_hv_pmos_flicker": source * 0.8,
        "onoise_q.xgm.xq1.qnpn13g2": hbt_q,
        "onoise_q.xgm.xq1.qnpn13g2_ic": hbt_q * 0.7,
        "onoise_r.xgm.xq1.rsub": hbt_r,
        "onoise_rsense": bench,
    }
    path = tmp_path / "noise.raw"
    write_raw(path, columns)
    return path


def test_device_totals_add_elements_and_skip_single_sources(tmp_path):
    frequency, total, devices = ring_noise.device_totals(*ring_noise.read_raw(listing(tmp_path)))
    assert list(frequency) == list(FREQUENCY)
    assert set(devices) == {"xcp.xrp", "xcp.xmpv", "xgm.xq1", "rsense"}
    assert devices["xcp.xrp"][0] == pytest.approx(3e-9)
    assert devices["xgm.xq1"][0] == pytest.approx(math.sqrt(5) * 1e-9)
    assert devices["rsense"][0] == pytest.approx(6e-9)
    ring_noise.check_sum(total, [d ** 2 for d in devices.values()])


def test_groups_take_the_first_match(tmp_path):
    _, total, devices = ring_noise.device_totals(*ring_noise.read_raw(listing(tmp_path)))
    power = ring_noise.groups_of(devices, (("rp", r"^xcp\.xrp$"), ("pump", r"^xcp\."),
                                           ("gm", r"^xgm\."), ("other", r".")))
    assert math.sqrt(power["rp"][0]) == pytest.approx(3e-9)
    assert math.sqrt(power["pump"][0]) == pytest.approx(4e-9)
    assert math.sqrt(power["gm"][0]) == pytest.approx(math.sqrt(5) * 1e-9)
    assert math.sqrt(power["other"][0]) == pytest.approx(6e-9)
    with pytest.raises(MeasureError, match="no noise group"):
        ring_noise.groups_of(devices, (("rp", r"xrp"),))


def test_parts_that_miss_the_total_fail():
    total = np.full(3, 5e-9)
    with pytest.raises(MeasureError, match="add to the total"):
        ring_noise.check_sum(total, [np.full(3, 9e-18), np.full(3, 14e-18)])


def test_missing_and_garbled_listings_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        ring_noise.read_raw(tmp_path / "absent.raw")
    path = listing(tmp_path)
    path.write_text(path.read_text().replace("3.000000000000000e-09", "3.0e-0x", 1))
    with pytest.raises(MeasureError, match="garbled"):
        ring_noise.read_raw(path)
    short = tmp_path / "short.raw"
    short.write_text(listing(tmp_path).read_text().rsplit("\n", 4)[0])
    with pytest.raises(MeasureError):
        ring_noise.read_raw(short)
    bare = tmp_path / "bare.raw"
    write_raw(bare, {"frequency": FREQUENCY, "onoise_spectrum": np.ones(4)})
    with pytest.raises(MeasureError, match="no device"):
        ring_noise.device_totals(*ring_noise.read_raw(bare))


# ------------------------------------------------------------------------------
# Tail lines and their current steps
# ------------------------------------------------------------------------------

TAIL_DEVICES = {
    "xtune.xmref": 5.0, "xtune.xmbase": 3.0, "xtune.xmnd": 2.0, "xtune.xrf": 1.0,
    "xtune.xmps": 1.0, "xbias.xrro": 2.0, "xring.xmc7": 0.5, "xring.xrs1": 0.1,
    "xmd_ibcp": 0.1,
    "xtune.xmngt": 3.0, "xtune.xmpgb": 2.0, "xtune.xmgs1": 1.0, "xtune.xrdeg": 0.5,
    "xtune.xmpga": 0.5,
    "xtune.xrv1": 1.0, "xtune.xcvp": 0.1,
    "xring.xmt0": 4.0, "xring.xmg2": 2.0, "xring.xmh3": 1.0, "xring.xrl0p": 2.0,
    "xring.xq0a1": 0.5, "xring.xmsp04": 0.1, "xring.xib0": 0.1,
}


def test_tail_groups_put_each_device_on_its_line():
    devices = {path: np.full(2, value * 1e-9) for path, value in TAIL_DEVICES.items()}
    power = ring_noise.groups_of(devices, ring_noise.TAIL_GROUPS)
    nd = 5**2 + 3**2 + 2**2 + 1 + 1 + 2**2 + 0.5**2 + 0.1**2 + 0.1**2
    gm = 3**2 + 2**2 + 1 + 0.5**2 + 0.5**2
    assert power["nd"][0] == pytest.approx(nd * 1e-18)
    assert power["gm"][0] == pytest.approx(gm * 1e-18)
    assert power["vref"][0] == pytest.approx((1 + 0.1**2) * 1e-18)
    assert power["ring"][0] == pytest.approx((16 + 4 + 1 + 4 + 0.25 + 0.01 + 0.01) * 1e-18)
    total = np.sqrt(sum(value ** 2 for value in devices.values()))
    ring_noise.check_sum(total, list(power.values()))
    assert ring_noise.TAIL_LINES == ("nd", "gm")


def test_a_tail_device_on_no_line_fails():
    devices = {"xtune.xmref": np.ones(2), "xtune.xnew": np.ones(2)}
    with pytest.raises(MeasureError, match="xtune.xnew falls in no noise group"):
        ring_noise.groups_of(devices, ring_noise.TAIL_GROUPS)


def test_current_steps_from_known_drops():
    # I·R of 0.5 V, 0.49 and 0.52 V at vp -/+ half a step, 0.505 V four cells up
    steps = ring_noise.current_steps(0.5, 0.49, 0.52, 0.505)
    assert steps["nd"] == pytest.approx(0.01)
    assert steps["gm"] == pytest.approx(0.06)
    # low and high swapped: the current falls with vp
    with pytest.raises(MeasureError, match="vp step"):
        ring_noise.current_steps(0.5, 0.52, 0.49, 0.505)
    with pytest.raises(MeasureError, match="code step"):
        ring_noise.current_steps(0.5, 0.49, 0.52, 0.495)
    for garbled in ((0.0, 0.49, 0.52, 0.505), (0.5, float("nan"), 0.52, 0.505)):
        with pytest.raises(MeasureError, match="positive and finite"):
            ring_noise.current_steps(*garbled)


def test_step_body_puts_the_cells_above_the_code_on_one_source():
    body = ring_noise.ring_alone(0, 15, "{vdd/2}")
    raised = ring_noise.step_body(body, 15, 4)
    for cell in range(16, 20):
        assert f"VC{cell} c{cell} craise 0" in raised
        assert f"VC{cell} c{cell} 0 {{vddl*0}}" not in raised
    assert "VC15 c15 0 {vddl*1}" in raised and "VC20 c20 0 {vddl*0}" in raised
    assert raised.rstrip().endswith("VRAISE craise 0 0")
    with pytest.raises(MeasureError, match="leave the DAC"):
        ring_noise.step_body(body, 28, 4)
    with pytest.raises(MeasureError, match="no low line of cell 15"):
        ring_noise.step_body(body, 14, 4)


def test_step_sweep_reads_the_points_in_order():
    levels = ring_noise.step_levels(0.1).splitlines()
    assert "let vplow = @vp[dc] - 5.000000e-02" in levels
    assert "let vphigh = @vp[dc] + 5.000000e-02" in levels
    lines = ring_noise.step_control(0.1).splitlines()
    assert lines[0] == "dc vp $vplow $vphigh $vphalf vraise 0 $vlogic $vlogic"
    # vp runs inside: low, base, high with the cells off, then again with them on
    picks = {line.split()[1]: line.split("[")[1].rstrip("]") for line in lines
             if line.startswith("let drop") and "[" in line}
    assert picks == {"drop_vp_low": "0", "drop": "1", "drop_vp_high": "2", "drop_code": "4"}
    with pytest.raises(MeasureError, match="not plausible"):
        ring_noise.step_control(0.0)


def test_grid_interpolation_and_range():
    frequency = np.logspace(3, 8, 51)
    density = 1e-8 * (1e6 / frequency) ** 0.5
    grid = ring_noise.check_grid([1e3, 1e5, 1e8])
    values = ring_noise.on_grid(frequency, density, grid)
    assert values == pytest.approx([1e-8 * 31.6227766, 1e-8 * 3.16227766, 1e-9], rel=1e-6)
    with pytest.raises(MeasureError, match="past the simulated sweep"):
        ring_noise.on_grid(frequency, density, np.array([1e2, 1e4]))
    with pytest.raises(MeasureError, match="rising"):
        ring_noise.check_grid([1e6, 1e3])


def test_printed_figures():
    assert ring_noise.figure("cnode = 1.5e-13\n", "cnode") == 1.5e-13
    with pytest.raises(MeasureError, match="not found"):
        ring_noise.figure("other = 1\n", "cnode")
    with pytest.raises(MeasureError, match="not a number"):
        ring_noise.figure("cnode = abc\n", "cnode")
    with pytest.raises(MeasureError, match="not finite"):
        ring_noise.figure("cnode = nan\n", "cnode")


# ------------------------------------------------------------------------------
# Edge trains and the ISF
# ------------------------------------------------------------------------------

PERIOD = 312.5e-12
QMAX = 100e-15


def test_fine_crossings_on_uneven_steps():
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(2e-12, 6e-12, 600))
    value = np.sin(2 * np.pi * (time - 7e-12) / PERIOD)
    edges = ring_noise.fine_crossings(time, value)
    expected = 7e-12 + PERIOD * np.arange(edges.size)
    assert np.max(np.abs(edges - expected)) < 5e-15


def shape(phase):
    return 0.1 + 0.5 * np.sin(phase)


def placed_times(period=PERIOD, growth=0.0):
    """Kick times as kick_control() places them on a ring whose period grows
    by `growth` (a share) over 50 ns: from the two rising edges after each
    search start, one period after the second at the kick's phase."""
    plan = ring_noise.kick_plan()
    count = int(80e-9 / period)
    steps = period * (1 + growth * np.arange(count) * period / 50e-9)
    edges = np.cumsum(steps)
    ready, times = ring_noise.STARTUP, []
    for _, phase in plan:
        first = np.searchsorted(edges, ready)
        last = edges[first + 1]
        times.append(last + (1 + phase) * (last - edges[first]))
        ready = times[-1] + ring_noise.SEARCH_AFTER
    return times, [charge for charge, _ in plan], edges


def kicked_train(times, charges, gamma=shape):
    """Edges every PERIOD with a slow drift, each kick moving later edges by
    -Γ(φ)·T·Δq/(2π·qmax)."""
    count = int((times[-1] + 3e-9) / PERIOD)
    edges = PERIOD * np.arange(count) + 2e-6 * (PERIOD * np.arange(count)) ** 2 / 1e-9
    truth = []
    for kick, charge in zip(times, charges):
        before = edges[edges < kick][-1]
        phase = 2 * np.pi * (kick - before) / PERIOD
        shift = -gamma(phase) * PERIOD * charge / (2 * np.pi * QMAX)
        edges = np.where(edges > kick, edges + shift, edges)
        truth.append((phase, gamma(phase)))
    return edges, truth


def test_gamma_samples_recover_sign_and_size():
    times, charges, _ = placed_times()
    edges, truth = kicked_train(times, charges)
    samples, residual = ring_noise.gamma_samples(edges, times, charges, QMAX)
    assert residual < 1e-15
    for (phase, gamma, *_), (true_phase, true_gamma) in zip(samples, truth):
        assert phase == pytest.approx(true_phase, abs=0.02)
        assert gamma == pytest.approx(true_gamma, abs=0.01)


def test_half_kicks_sit_at_their_partners_phase():
    times, charges, _ = placed_times()
    edges, _ = kicked_train(times, charges)
    samples, _ = ring_noise.gamma_samples(edges, times, charges, QMAX)
    miss, drift = ring_noise.linearity(samples)
    assert miss < 0.05
    assert drift < ring_noise.PAIR_PHASE
    half = [k for k, sample in enumerate(samples) if sample[2] != ring_noise.KICK_CHARGE]
    assert len(half) == len(ring_noise.HALF_BEFORE)


def test_linearity_sees_half_kicks_out_of_line():
    def with_halves(scale, where=(12, 7, 2)):
        samples = [(p, shape(p), ring_noise.KICK_CHARGE, PERIOD)
                   for p in np.linspace(0, 2 * np.pi, 20, endpoint=False)]
        for index in where:
            phase, gamma, *_ = samples[index]
            samples.insert(index, (phase, scale * gamma, ring_noise.KICK_CHARGE / 2, PERIOD))
        return samples

    miss, drift = ring_noise.linearity(with_halves(1.0))
    assert miss == pytest.approx(0, abs=1e-9)
    assert drift == 0
    assert ring_noise.linearity(with_halves(1.5))[0] == pytest.approx(0.5)
    assert ring_noise.linearity(with_halves(0.5))[0] == pytest.approx(0.5)
    with pytest.raises(MeasureError, match="too few"):
        ring_noise.linearity(with_halves(1.0, where=(11,)))


def test_gamma_of_a_wrong_way_kick_is_negative():
    times, charges, _ = placed_times()
    edges, truth = kicked_train(times, charges, gamma=lambda phase: -0.4 + 0 * phase)
    samples, _ = ring_noise.gamma_samples(edges, times, charges, QMAX)
    assert all(gamma == pytest.approx(-0.4, abs=0.01) for _, gamma, *_ in samples)


def test_swapped_edges_fail():
    times, charges, _ = placed_times()
    edges, _ = kicked_train(times, charges)
    edges[40], edges[41] = edges[41], edges[40]
    with pytest.raises(MeasureError, match="do not rise"):
        ring_noise.gamma_samples(edges, times, charges, QMAX)


def test_a_train_that_stops_fails():
    times, charges, _ = placed_times()
    edges, _ = kicked_train(times, charges)
    with pytest.raises(MeasureError, match="cover the kicks"):
        ring_noise.gamma_samples(edges[edges < times[-3]], times, charges, QMAX)


@pytest.mark.parametrize("growth", [0.0, 0.003, -0.003])
def test_full_kicks_cover_the_period_while_it_moves(growth):
    for period in (250e-12, 317e-12, 455e-12):
        times, charges, edges = placed_times(period, growth)
        full = [t for t, q in zip(times, charges) if q == ring_noise.KICK_CHARGE]
        assert len(full) == ring_noise.KICK_COUNT
        phases = []
        for kick in full:
            before = edges[edges < kick][-1]
            after = edges[edges > kick][0]
            phases.append(2 * np.pi * (kick - before) / (after - before))
        assert ring_noise.widest_gap(phases) == pytest.approx(1 / ring_noise.KICK_COUNT,
                                                              abs=0.002)


def test_half_kicks_are_planned_at_their_partners_phase():
    plan = ring_noise.kick_plan()
    halves = [k for k, (charge, _) in enumerate(plan) if charge != ring_noise.KICK_CHARGE]
    assert len(halves) == len(ring_noise.HALF_BEFORE)
    for k in halves:
        assert plan[k][0] == ring_noise.KICK_CHARGE / 2
        assert plan[k + 1] == (ring_noise.KICK_CHARGE, plan[k][1])


def test_kick_control_places_every_kick_from_the_run():
    plan = ring_noise.kick_plan()
    control = ring_noise.kick_control(plan).splitlines()
    alters = [line for line in control if line.startswith("alter @iq[pwl]")]
    assert len(alters) == len(plan)
    for k, line in enumerate(alters):
        assert line.count("$&kick") == k + 1
    half_peak = f"{ring_noise.KICK_CHARGE / ring_noise.KICK_WIDTH:.6e}"
    assert alters[-1].count(f" {half_peak} ") == len(ring_noise.HALF_BEFORE)
    # two crossings, each a falling then a rising stop, before every kick
    assert control.count("stop when v(p0) > v(n0)") == 2 * len(plan)
    assert control.count("stop when v(p0) < v(n0)") == 2 * len(plan)
    assert control.count("resume") == 5 * len(plan) + 1
    output = "".join(f"kick{k} = {1e-8 + k * 2e-9:.5e}\n" for k in range(len(plan)))
    times, charges = ring_noise.kick_times(output, plan)
    assert times[1] - times[0] == pytest.approx(2e-9)
    with pytest.raises(MeasureError, match="kick3"):
        ring_noise.kick_times(output.replace("kick3 =", "kick3:"), plan)
    swapped = output.replace("kick1 = ", "kick1 = 9").replace("kick2 = ", "kick2 = 1")
    with pytest.raises(MeasureError):
        ring_noise.kick_times(swapped, plan)


def kick_current(times, charges, width=ring_noise.KICK_WIDTH, seed=11):
    """Triangles of `width` at `times`, on uneven steps that miss their corners."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(1e-12, 5e-12, 4000))
    current = np.zeros(time.size)
    for kick, charge in zip(times, charges):
        current += np.clip(1 - np.abs(time - kick) / (width / 2), 0, None) * 2 * charge / width
    return time, current


@pytest.mark.parametrize("charges", [(10e-15, 20e-15), (20e-15, 10e-15)])
def test_kick_charges_read_each_kick_in_order(charges):
    times = (3.0e-9, 5.2e-9)
    time, current = kick_current(times, charges)
    fed, centroids = ring_noise.kick_charges(time, current, times)
    # the trapezoid rule on steps that miss the corners, a few percent at most
    assert fed == pytest.approx(np.array(charges), rel=0.1)
    assert fed[0] / fed[1] == pytest.approx(charges[0] / charges[1], rel=0.15)
    assert centroids == pytest.approx(np.array(times), abs=1e-12)
    ring_noise.check_charges(fed, charges)
    with pytest.raises(MeasureError, match="kick 1 fed"):
        ring_noise.check_charges(fed, (charges[0], 2 * charges[1]))


def test_kick_charges_of_a_missing_or_stray_kick_fail():
    times = (3.0e-9, 5.2e-9)
    time, current = kick_current(times[:1], (20e-15,))
    with pytest.raises(MeasureError, match="kick 1 .* no charge"):
        ring_noise.kick_charges(time, current, times)
    time, current = kick_current((3.0e-9, 4.0e-9, 5.2e-9), (20e-15,) * 3)
    with pytest.raises(MeasureError, match="away from every placed kick"):
        ring_noise.kick_charges(time, current, times)
    time, current = kick_current(times, (20e-15,) * 2)
    current[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        ring_noise.kick_charges(time, current, times)


def test_widest_gap_of_known_phases():
    # eighths of a cycle with the one at 3/8 left out
    phases = 2 * np.pi * np.array([0, 1, 2, 4, 5, 6, 7]) / 8 + 0.2
    assert ring_noise.widest_gap(phases) == pytest.approx(0.25)
    assert ring_noise.widest_gap(phases[::-1]) == pytest.approx(0.25)
    wide = np.array([0.5, 1.0, 1.5, 2.0])
    assert ring_noise.widest_gap(wide) == pytest.approx((2 * np.pi - 1.5) / (2 * np.pi))
    with pytest.raises(MeasureError):
        ring_noise.widest_gap([np.nan, 1.0])


def test_gamma_figures_of_a_known_curve():
    jitter = np.random.default_rng(5).uniform(-0.1, 0.1, 20)
    phases = np.linspace(0, 2 * np.pi, 20, endpoint=False) + jitter
    mean, rms = ring_noise.gamma_figures(phases, shape(phases))
    assert mean == pytest.approx(0.1, abs=0.02)
    assert rms == pytest.approx(math.sqrt(0.1 ** 2 + 0.5 ** 2 / 2), rel=0.05)
    with pytest.raises(MeasureError, match="gap"):
        clustered = np.linspace(0, 4.0, 12)
        ring_noise.gamma_figures(clustered, shape(clustered))


# ------------------------------------------------------------------------------
# Reference jitter
# ------------------------------------------------------------------------------

def test_folded_jitter_of_white_noise():
    frequency = np.logspace(3, 10, 141)
    density = np.full(frequency.size, 2e-8)
    slew = 1e10
    grid = np.array([1e3, 1e6, 1e7])
    result = ring_noise.folded_jitter(frequency, density, slew, grid)
    nyquist = ring_noise.REF_HZ / 2
    expected = (2e-8) ** 2 * (1 + (1e10 - nyquist) / nyquist) / slew ** 2
    assert result == pytest.approx(np.full(3, expected), rel=0.01)
    with pytest.raises(MeasureError, match="slew"):
        ring_noise.folded_jitter(frequency, density, -slew, grid)


def test_slew_of_a_ramp():
    time = np.linspace(0, 100e-12, 101)
    value = np.clip((time - 20e-12) * 2e10, 0, 1.2)
    assert ring_noise.slew_at_half(time, value, 1.2) == pytest.approx(2e10, rel=1e-6)
    with pytest.raises(MeasureError, match="too few"):
        ring_noise.slew_at_half(time, np.zeros(101), 1.2)
