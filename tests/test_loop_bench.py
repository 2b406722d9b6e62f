# ==============================================================================
# test_loop_bench.py       split-form loop bench and its ring fit
# ==============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "loop.py"
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def run(env):
    clean = {key: value for key, value in os.environ.items()
             if not key.startswith("SIGNOFF_")}
    clean.update(env)
    return subprocess.run([sys.executable, str(SCRIPT)], env=clean,
                          capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_outside_signoff_fails_with_a_reason():
    result = run({})
    assert result.returncode != 0
    assert "SIGNOFF_CORNER is not set" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run({"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path),
                  "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                  "SIGNOFF_NETLIST": str(tmp_path / "absent.spice"),
                  "SIGNOFF_VDD": "2.5", "SIGNOFF_VDDL": "1.2"})
    assert result.returncode != 0
    assert "missing input file" in result.stderr
    assert not any(tmp_path.iterdir())


# ------------------------------------------------------------------------------
# Decisions and phase
# ------------------------------------------------------------------------------

def square(time, period, delay, high=1.2):
    return np.where(((time - delay) % period) < period / 2, high, 0.0)


def test_decisions_count_both_kinds():
    time = np.arange(0, 250e-9, 10e-12)
    clock = square(time, 10e-9, 2e-9)
    # early high in cycles 0 to 6 of every ten
    early = np.where(((time - 2e-9) // 10e-9) % 10 < 7, 1.2, 0.0)
    early_count, late_count = loop.decisions(time, clock, early, 0.6, 20)
    assert (early_count, late_count) == (14, 6)
    late_count_first = loop.decisions(time, clock, 1.2 - early, 0.6, 20)
    assert late_count_first == (6, 14)


def test_decisions_refuse_a_short_run():
    time = np.arange(0, 50e-9, 10e-12)
    with pytest.raises(MeasureError):
        loop.decisions(time, square(time, 10e-9, 2e-9), 0 * time, 0.6, 20)


def test_first_phase_error_has_its_sign():
    time = np.arange(0, 30e-9, 1e-12)
    ref = square(time, 10e-9, 2e-9)
    div = square(time, 10e-9, 2.1e-9)
    assert loop.first_phase_error(time, ref, div, 0.6) == pytest.approx(100e-12, abs=2e-12)
    assert loop.first_phase_error(time, div, ref, 0.6) == pytest.approx(-100e-12, abs=2e-12)


def test_start_phase_puts_the_edge_where_asked():
    phase = loop.start_phase(3.2e9, 2.1e-9, 32)
    assert (1 - phase) * 32 / 3.2e9 == pytest.approx(2.1e-9, rel=1e-12)
    phase = loop.start_phase(2.8e9, 2.1e-9, 28)
    assert (1 - phase) * 28 / 2.8e9 == pytest.approx(2.1e-9, rel=1e-12)
    with pytest.raises(MeasureError):
        loop.start_phase(3.2e9, 20e-9, 32)


def test_lock_cycle_waits_for_both_decisions():
    errors = [100e-12 * 0.8 ** k for k in range(30)] + [2e-12 * (-1) ** k for k in range(40)]
    early = [False] * 40 + [k % 2 == 0 for k in range(30)]
    # first window within 25 ps ends at cycle 20; the first early decision comes at 40
    assert loop.lock_cycle(errors, early, 20, 25e-12) == 41


def test_lock_cycle_waits_for_the_error():
    errors = [60e-12] * 30 + [0.0] * 40
    early = [k % 2 == 0 for k in range(70)]
    # the last window with a mean beyond 25 ps (nine cycles at 60 ps) starts at cycle 21
    assert loop.lock_cycle(errors, early, 20, 25e-12) == 42
    assert loop.lock_cycle([-e for e in errors], early, 20, 25e-12) == 42


def test_lock_cycle_without_lock_and_garbled():
    assert loop.lock_cycle([0.0] * 30, [True] * 30, 20, 25e-12) is None
    with pytest.raises(MeasureError):
        loop.lock_cycle([0.0] * 30, [True] * 29, 20, 25e-12)
    with pytest.raises(MeasureError):
        loop.lock_cycle([0.0] * 10, [True] * 10, 20, 25e-12)


@pytest.mark.parametrize("values", [{28: 3.5, 32: 8.25}, {32: 8.25, 28: 3.5}])
def test_worse_picks_the_same_channel_in_either_order(values):
    assert loop.worse(values, max) == (32, 8.25)
    assert loop.worse(values, min) == (28, 3.5)


def test_worse_refuses_no_channel():
    with pytest.raises(MeasureError):
        loop.worse({}, max)


def test_time_mean_weights_by_time():
    # dense samples in a short high pulse must not pull the mean up: 1 for 1 ns,
    # a linear fall over the next, then 0 to 10 ns
    time = np.concatenate([np.linspace(0, 1e-9, 1000), [2e-9, 10e-9]])
    value = np.where(time <= 1e-9, 1.0, 0.0)
    assert loop.time_mean(time, value, 0.0, 10e-9) == pytest.approx(0.15, rel=1e-9)
    assert loop.time_mean(time, value, 1e-9, 3e-9) == pytest.approx(0.25, rel=1e-9)
    assert loop.time_mean(time, 2 * value, 0.0, 10e-9) == pytest.approx(0.3, rel=1e-9)


def test_time_mean_refuses_a_window_outside_the_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        loop.time_mean(time, time, 5e-9, 12e-9)
    with pytest.raises(MeasureError):
        loop.time_mean(time, time, 5e-9, 5e-9)


def test_filter_start_takes_the_fraction_of_a_cell():
    # the filter node falls as cells are added, and a quarter cell moves it a quarter
    assert loop.filter_start(0.845, 0.843, 13 * 2048 + 512) == pytest.approx(0.8445)
    assert loop.filter_start(0.845, 0.843, 13 * 2048) == pytest.approx(0.845)
    with pytest.raises(MeasureError):
        loop.filter_start(0.845, 0.845, 13 * 2048 + 512)


def reference_wave(time, *args, **kwargs):
    expression = loop.reference_source(*args, **kwargs).split("V = ", 1)[1]
    expression = expression.replace("{vddl}", "1.2")
    return eval(expression, {"tanh": np.tanh, "sin": np.sin, "pi": np.pi, "time": time})


def test_reference_starts_at_its_edge_and_steps_late():
    time = np.arange(0, 60e-9, 1e-12)
    wave = reference_wave(time, 11e-9, 50e-12, 38.5e-9)
    edges = measure.rising_edges(time, wave, 0.6)
    assert edges == pytest.approx([11e-9, 21e-9, 31e-9, 41.05e-9, 51.05e-9], abs=1e-12)


def test_reference_lone_pulse_comes_ahead_of_the_clock():
    time = np.arange(0, 30e-9, 1e-12)
    wave = reference_wave(time, 11e-9, lone_edges=[0.7e-9])
    edges = measure.rising_edges(time, wave, 0.6)
    assert edges == pytest.approx([0.7e-9, 11e-9, 21e-9], abs=2e-12)
    falling = measure.rising_edges(time, 1.2 - wave, 0.6)
    assert falling[0] == pytest.approx(0.7e-9 + loop.LONE_PULSE, abs=2e-12)


# ------------------------------------------------------------------------------
# Kvp step response fit
# ------------------------------------------------------------------------------

READS = np.array([0.5e-9, 1e-9, 2e-9, 3e-9, 5e-9, 10e-9, 20e-9])


def response(direct, fast, slow, times=READS):
    def law(t):
        return 1 - fast[0] * np.exp(-t / fast[1]) - slow[0] * np.exp(-t / slow[1])
    assert direct == pytest.approx(1 - fast[0] - slow[0])
    return law(times) / law(times[-1])


def fitted(fit, times):
    direct, (share1, tau1), (share2, tau2) = fit
    return direct + share1 * (1 - np.exp(-times / tau1)) + share2 * (1 - np.exp(-times / tau2))


@pytest.mark.parametrize("direct, fast, slow", [
    (0.5, (0.3, 0.6e-9), (0.2, 8e-9)),
    # a wrong-way start: the direct share is negative
    (-0.4, (1.1, 0.7e-9), (0.3, 6e-9)),
])
def test_fit_step_follows_the_response(direct, fast, slow):
    shares = response(direct, fast, slow)
    fit = loop.fit_step(READS, shares)
    dense = np.linspace(0.5e-9, 20e-9, 40)
    scale = fitted(fit, READS[-1:])[0]
    assert fitted(fit, dense) / scale == pytest.approx(
        response(direct, fast, slow, dense), abs=0.03)
    assert fit[0] + fit[1][0] + fit[2][0] == pytest.approx(1)
    assert np.sign(fitted(fit, READS[:1])[0]) == np.sign(shares[0])


def test_fit_step_of_a_settled_response_is_direct():
    assert loop.fit_step([20e-9], [1.0])[0] == 1.0


@pytest.mark.parametrize("times, shares", [
    ([], []),
    ([1e-9, 2e-9], [0.5]),
    ([2e-9, 1e-9], [0.5, 1.0]),
    ([1e-9, 2e-9], [0.5, 0.9]),
    ([1e-9, 2e-9], [float("nan"), 1.0]),
])
def test_fit_step_refuses_a_garbled_response(times, shares):
    with pytest.raises(MeasureError):
        loop.fit_step(times, shares)


# ------------------------------------------------------------------------------
# Ten cycles: step response, miscounts, model
# ------------------------------------------------------------------------------

def edges_with(errors, first=5e-9):
    ref = first + 10e-9 * np.arange(len(errors))
    return ref, ref + np.asarray(errors)


def test_step_response_takes_out_the_phase_before():
    errors = [-30e-12, -20e-12, -22e-12, -70e-12, -50e-12, -35e-12]
    ref, div = edges_with(errors)
    response, before = loop.step_response(ref, div, 3, 2)
    assert before == pytest.approx(-21e-12, abs=1e-15)
    assert response == pytest.approx([-49e-12, -29e-12, -14e-12], abs=1e-15)


def test_step_response_refuses_too_few_edges():
    ref, div = edges_with([0.0] * 5)
    with pytest.raises(MeasureError):
        loop.step_response(ref, div, 3, 4)


def test_miscounts_finds_the_short_period():
    div = 10e-9 * np.arange(6)
    ring = np.concatenate([start + (np.arange(31 if k == 2 else 32) + 0.5) * 10e-9 / 32
                           for k, start in enumerate(div[:-1])])
    missed, counts = loop.miscounts(ring, div, 0, 5, 32)
    assert missed == 1
    assert counts == [32, 32, 31, 32, 32]


def test_miscounts_refuses_missing_divider_edges():
    with pytest.raises(MeasureError):
        loop.miscounts(np.arange(100) * 1e-9, np.array([0.0, 10e-9]), 0, 5, 32)


def model_inputs(times, shares):
    channel = {"divide": 32, "kvp_hz_per_v": 0.5e9, "df_cell_hz": 8e6, "icp_a": 0.0}
    carrier = 32 * 100e6
    channel["icp_a"] = 0.2 * carrier / (0.5e9 * 5e3)
    chars = {"rp_ohm": 5e3, "tail_pole_s": 1 / (2 * np.pi * 1.2e6), "ripple_hz": 1e12,
             "kvp_step": (times, shares)}
    return channel, chars


def test_model_step_decays_by_the_proportional_gain():
    channel, chars = model_inputs([1e-9], [1.0])
    response = loop.model_step(channel, chars, 50e-12, 3)
    assert response[0] == pytest.approx(-50e-12)
    assert response[1] == pytest.approx(-40e-12, rel=0.01)
    assert response[2] == pytest.approx(-32e-12, rel=0.02)


def test_model_step_slows_with_a_lagging_kvp():
    settled = loop.model_step(*model_inputs([1e-9], [1.0]), 50e-12, 3)
    lagging = loop.model_step(*model_inputs([1e-9, 5e-9, 20e-9], [0.3, 0.6, 1.0]),
                              50e-12, 3)
    assert lagging[1] < settled[1] < 0


def test_model_step_after_edges_before_the_step_matches_a_locked_start():
    channel, chars = model_inputs([1e-9], [1.0])
    locked = loop.model_step(channel, chars, 50e-12, 3)
    later = loop.model_step(channel, chars, 50e-12, 3, edges_before=2)
    assert later[:2] == pytest.approx([0.0, 0.0], abs=1e-18)
    assert later[2:] == pytest.approx(locked, rel=1e-9)


def test_model_step_recovers_its_start_error_before_the_step():
    channel, chars = model_inputs([1e-9], [1.0])
    response = loop.model_step(channel, chars, 50e-12, 3, start_error=-10e-12, edges_before=2)
    assert response[0] == pytest.approx(-10e-12)
    assert -10e-12 < response[1] < 0
    assert response[2] == pytest.approx(response[1] * 0.8 - 50e-12, rel=0.01)


def test_model_response_takes_out_the_phase_before():
    model = np.array([-8.0, -6.0, -54.0, -40.0]) * 1e-12
    assert loop.model_response(model, 2, 1) == pytest.approx(np.array([-47.0, -33.0]) * 1e-12)
    assert loop.model_response(model[::-1], 2, 1) == pytest.approx(
        np.array([41.0, 39.0]) * 1e-12)


def test_model_response_refuses_too_few_edges():
    with pytest.raises(MeasureError, match="model edges"):
        loop.model_response(np.zeros(3), 2, 2)
    with pytest.raises(MeasureError, match="model edges"):
        loop.model_response(np.zeros(9), 1, 2)


# ------------------------------------------------------------------------------
# Ten cycles: start in lock
# ------------------------------------------------------------------------------

def test_corrected_word_pulls_a_fast_ring_down():
    # 1000 ppm fast at 3.2 GHz is 3.2 MHz, 0.32 of a 10 MHz cell
    word = loop.corrected_word(18, 3.2032e9, 3.2e9, 10e6)
    assert word == round((18 - 0.32) * 2048)


def test_corrected_word_pushes_a_slow_ring_up():
    word = loop.corrected_word(18, 3.1968e9, 3.2e9, 10e6)
    assert word == round((18 + 0.32) * 2048)


def test_corrected_word_of_a_ring_on_target_is_the_whole_code():
    assert loop.corrected_word(18, 3.2e9, 3.2e9, 10e6) == 18 * 2048


@pytest.mark.parametrize("ring, target, cell", [
    (float("nan"), 3.2e9, 10e6), (3.2e9, 3.2e9, 0.0), (0.0, 3.2e9, 10e6),
    (3.2e9, float("inf"), 10e6)])
def test_corrected_word_refuses_garbled_frequencies(ring, target, cell):
    with pytest.raises(MeasureError):
        loop.corrected_word(18, ring, target, cell)


def test_ring_reading_gives_the_frequency_and_the_delay():
    time = np.arange(0, 45e-9, 1e-12)
    ring = np.sin(2 * np.pi * 3.2032e9 * time)
    clock = square(time, 10e-9, 2.0637e-9)
    ring_hz, delay = loop.ring_reading(time, ring, clock, 0.6, 15e-9, 45e-9, 2e-9)
    assert ring_hz == pytest.approx(3.2032e9, rel=2e-5)
    assert delay == pytest.approx(63.7e-12, abs=1e-12)


def test_ring_reading_refuses_a_stopped_ring_and_a_missing_clock():
    time = np.arange(0, 45e-9, 1e-12)
    clock = square(time, 10e-9, 2.05e-9)
    with pytest.raises(MeasureError):
        loop.ring_reading(time, np.zeros_like(time), clock, 0.6, 15e-9, 45e-9, 2e-9)
    ring = np.sin(2 * np.pi * 3.2e9 * time)
    with pytest.raises(MeasureError, match="reference"):
        loop.ring_reading(time, ring, np.zeros_like(time), 0.6, 15e-9, 45e-9, 2e-9)


def test_drift_per_cycle_follows_the_ramp_and_its_sign():
    assert loop.drift_per_cycle([-20e-12, -26e-12, -32e-12, -38e-12]) == \
        pytest.approx(-6e-12, abs=1e-16)
    assert loop.drift_per_cycle([-38e-12, -32e-12, -26e-12, -20e-12]) == \
        pytest.approx(6e-12, abs=1e-16)
    assert loop.drift_per_cycle([0.0, -3e-12, -6e-12]) == pytest.approx(-3e-12, abs=1e-16)


@pytest.mark.parametrize("errors", [[-20e-12, -26e-12], [], [0.0, float("nan"), 1e-12]])
def test_drift_per_cycle_refuses_too_few_or_garbled_errors(errors):
    with pytest.raises(MeasureError):
        loop.drift_per_cycle(errors)


def test_only_the_ring_run_holds_vp(tmp_path):
    presets = {"icp_code": 9, "trim": 5, "word": 18 * 2048 + 700}
    vvp = tmp_path / "image.vvp"
    held = loop.transistor_deck(23, presets, 2e-9, 1e-6, vvp, None, None, held_vp=1.2345)
    free = loop.transistor_deck(23, presets, 2e-9, 3e-9, vvp, 40e-9, 0.999)
    assert "Vhold vp 0 1.234500" in held
    assert "Vhold" not in free


# ------------------------------------------------------------------------------
# Co-simulation that does not load
# ------------------------------------------------------------------------------

# ngspice often hangs on exit after such a load, so the log text is tested
COSIM_MISSING = """missing.vvp: Unable to open input file.
Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.
No. of Data Rows : 2032
"""


def test_a_logic_image_that_does_not_load_fails():
    import spice_run
    assert spice_run.failed(0, COSIM_MISSING)
    assert spice_run.failed(0, COSIM_MISSING.splitlines()[1])
    assert not spice_run.failed(0, "No. of Data Rows : 2032\n")
    assert spice_run.failed(1, "No. of Data Rows : 2032\n")


def test_the_bench_runs_at_the_logics_reset_ki():
    text = (ROOT / "rtl" / "regs.sv").read_text()
    assert f"ki                <= 8'd{loop.KI};" in text
