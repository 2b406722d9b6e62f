# ==============================================================================
# test_characterise.py     measures and plans of the block characterisation
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import characterise as ch  # noqa: E402
from measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Synthetic ring
# ------------------------------------------------------------------------------

DT = 0.5e-12
KVP = 0.6e9
UP, DOWN = 2e-9, 2e-9 + ch.HOLD


def shape(t):
    """Step response with a wrong-way start, a fast and a slow part."""
    t = np.maximum(t, 0)
    return np.where(t > 0, 0.9 * (1 - np.exp(-t / 2e-9)) + 0.1 * (1 - np.exp(-t / 8e-9))
                    - np.exp(-t / 0.5e-9), 0.0)


def ring(kvp=KVP, drift=0.0, f0=3.2e9, stop=DOWN + 21e-9):
    time = np.arange(0, stop, DT)
    freq = (f0 + drift * time
            + kvp * ch.KVP_STEP_V * (shape(time - UP) - shape(time - DOWN)))
    phase = 2 * np.pi * np.cumsum(freq) * DT
    return time, np.sin(phase + 0.3)


def reads(kvp=KVP, drift=0.0):
    time, value = ring(kvp, drift)
    dates, freqs = ch.period_frequencies(time, value)
    return ch.step_response(dates, freqs, UP, DOWN, ch.KVP_READS, ch.KVP_STEP_V)


# ------------------------------------------------------------------------------
# Kvp step response
# ------------------------------------------------------------------------------

def test_step_response_reads_a_known_shape():
    kvp, (first_up, first_down) = reads()
    expected = KVP * shape(np.array(ch.KVP_READS))
    assert kvp[-1] == pytest.approx(expected[-1], rel=0.01)
    assert kvp[3:] == pytest.approx(expected[3:], rel=0.02)
    # the wrong-way start comes out negative in both directions
    assert kvp[0] < 0 and first_up < 0 and first_down < 0
    assert kvp[0] == pytest.approx(expected[0], abs=0.03 * KVP)


def test_step_response_scales_and_drops_a_straight_drift():
    base, _ = reads()
    double, _ = reads(2 * KVP)
    assert double[-1] == pytest.approx(2 * base[-1], rel=0.01)
    # 1 MHz a ns of drift, 30 MHz over a step, drops out
    drifting, _ = reads(drift=1e15)
    assert drifting == pytest.approx(base, rel=0.01, abs=0.005 * KVP)


def test_step_response_refuses_a_falling_gain_or_short_record():
    with pytest.raises(MeasureError, match="slows"):
        reads(-KVP)
    time, value = ring(stop=DOWN + 10e-9)
    dates, freqs = ch.period_frequencies(time, value)
    with pytest.raises(MeasureError):
        ch.step_response(dates, freqs, UP, DOWN, ch.KVP_READS, ch.KVP_STEP_V)
    with pytest.raises(MeasureError):
        ch.step_response(dates, freqs, UP, UP + 10e-9, ch.KVP_READS, ch.KVP_STEP_V)
    with pytest.raises(MeasureError):
        ch.step_response(dates, freqs, UP, DOWN, ch.KVP_READS[::-1], ch.KVP_STEP_V)


def test_period_frequencies_refuse_a_still_or_garbled_ring():
    time = np.arange(0, 1e-9, DT)
    with pytest.raises(MeasureError, match="oscillate"):
        ch.period_frequencies(time, np.ones_like(time))
    with pytest.raises(MeasureError):
        ch.period_frequencies(time, np.full_like(time, np.nan))


def test_step_change_reads_one_direction():
    time, value = ring()
    dates, freqs = ch.period_frequencies(time, value)
    last = ch.KVP_READS[-1]
    change, base = ch.step_change(dates, freqs, UP, last)
    assert base == pytest.approx(3.2e9, rel=1e-5)
    assert change / ch.KVP_STEP_V == pytest.approx(KVP * shape(np.array(last)), rel=0.01)
    change, _ = ch.step_change(dates, freqs, DOWN, last)
    assert change < 0


def test_kvp_shares_end_at_one():
    times, shares = ch.kvp_shares([-0.1e9, 0.3e9, 0.6e9, 0.62e9, 0.63e9, 0.64e9, 0.65e9])
    assert times == list(ch.KVP_READS)
    assert shares[-1] == 1.0
    assert shares[0] == pytest.approx(-0.1 / 0.65)
    with pytest.raises(MeasureError):
        ch.kvp_shares([0.3e9, 0.6e9])
    with pytest.raises(MeasureError):
        ch.kvp_shares([0.1e9] * 6 + [-0.1e9])


# ------------------------------------------------------------------------------
# Bands, cell step and needed code
# ------------------------------------------------------------------------------

def scan_of(bands):
    # period falls 4.2245 ps a band from 2.4 GHz at band 0
    return list(bands), [1 / (1 / 2.4e9 - 4.2245e-12 * band) for band in bands]


def test_band_fit_takes_the_nearest_band_in_either_scan_order():
    every = ch.band_fit(*scan_of((16, 4, 28)))
    assert ch.nearest_band(every, 2.8e9) == 14
    assert ch.nearest_band(every, 3.2e9) == 25
    assert every[14] == pytest.approx(2.797e9, rel=1e-3)
    assert ch.band_fit(*scan_of((28, 16, 4))) == pytest.approx(every)
    # five bands of a curved period law, with a cubic fit
    bands = [16, 4, 10, 22, 28]
    freqs = [1 / (1 / 2.4e9 - 4.2245e-12 * b + 5e-16 * b ** 3) for b in bands]
    assert ch.band_fit(bands, freqs)[25] == pytest.approx(
        1 / (1 / 2.4e9 - 4.2245e-12 * 25 + 5e-16 * 25 ** 3), rel=1e-9)


def test_band_fit_refuses_a_garbled_scan():
    bands, freqs = scan_of((16, 4, 28))
    with pytest.raises(MeasureError):
        ch.band_fit(bands, [freqs[0], float("nan"), freqs[2]])
    with pytest.raises(MeasureError):
        ch.band_fit(bands, freqs[::-1])
    with pytest.raises(MeasureError):
        ch.band_fit(bands[:2], freqs[:2])
    with pytest.raises(MeasureError):
        ch.band_fit([16, 16, 28], freqs)


def test_cell_step_and_needed_code():
    assert ch.cell_step(3.2e9, 3.232e9) == pytest.approx(8e6)
    with pytest.raises(MeasureError):
        ch.cell_step(3.232e9, 3.2e9)
    assert ch.needed_code(3.2e9, 3.176e9, 8e6) == pytest.approx(18.0)
    assert ch.needed_code(3.2e9, 3.224e9, 8e6) == pytest.approx(12.0)


def tail_run(steps=(0.01, 0.06)):
    return {"lines": ["nd", "gm"], "current_step": list(steps), "cells": 4, "vp_step_v": 0.1}


TAIL_CHANNELS = {28: {"f_mid_hz": 2.8e9, "df_cell_hz": 5.6e6, "kvp_hz_per_v": 0.56e9},
                 32: {"f_mid_hz": 3.2e9, "df_cell_hz": 4.8e6, "kvp_hz_per_v": 0.48e9}}


def test_tail_sensitivities_of_known_steps():
    # nd: 4 cells of 5.6 MHz at 2.8 GHz is 0.8%, over 1% of current: 0.8;
    # at 3.2 GHz 4 x 4.8 MHz is 0.6%: 0.6. gm: 56 MHz at 2.8 GHz is 2%, over 6%.
    rows = ch.tail_sensitivities(tail_run(), TAIL_CHANNELS)
    assert rows[0] == pytest.approx([0.8, 0.6])
    assert rows[1] == pytest.approx([1 / 3, 0.25])
    # the lines in the other order follow their own steps
    swapped = {"lines": ["gm", "nd"], "current_step": [0.06, 0.01], "cells": 4,
               "vp_step_v": 0.1}
    other = ch.tail_sensitivities(swapped, TAIL_CHANNELS)
    assert other[0] == pytest.approx(rows[1]) and other[1] == pytest.approx(rows[0])


def test_tail_sensitivities_refuse_a_garbled_reading():
    with pytest.raises(MeasureError, match="nd line reads"):
        ch.tail_sensitivities(tail_run((0.002, 0.06)), TAIL_CHANNELS)
    with pytest.raises(MeasureError, match="gm line reads"):
        ch.tail_sensitivities(tail_run((0.01, -0.06)), TAIL_CHANNELS)
    with pytest.raises(MeasureError, match="tail line vref"):
        ch.tail_sensitivities({"lines": ["vref"], "current_step": [0.01], "cells": 4,
                               "vp_step_v": 0.1}, TAIL_CHANNELS)
    with pytest.raises(ValueError):
        ch.tail_sensitivities({"lines": ["nd", "gm"], "current_step": [0.01], "cells": 4,
                               "vp_step_v": 0.1}, TAIL_CHANNELS)


def test_band_move_leaves_the_margin_either_way():
    assert ch.band_move(15.0) == 0
    assert ch.band_move(8.0) == 0 and ch.band_move(23.0) == 0
    assert ch.band_move(7.9) == -1
    assert ch.band_move(23.1) == 1


def test_band_table_spreads_the_cell_steps():
    every = ch.band_fit(*scan_of((16, 4, 28)))
    steps = [every[14] * 0.003, every[25] * 0.002]
    table = ch.band_table(every, [14, 25], steps)
    assert len(table) == 32 and all(len(row) == 3 for row in table)
    assert table[14] == pytest.approx([every[14] * (1 - 0.036), every[14],
                                       every[14] * (1 + 0.036)])
    assert table[25][2] == pytest.approx(every[25] * (1 + 0.024))
    # halfway between the measured bands, and held beyond them
    assert table[20][2] / every[20] - 1 == pytest.approx(12 * (0.003 - 0.001 * 6 / 11))
    assert table[31][2] / every[31] - 1 == pytest.approx(0.024)
    assert np.allclose(ch.band_table(every, [25, 14], steps[::-1]), table, rtol=1e-12)
    with pytest.raises(MeasureError):
        ch.band_table(every, [14, 25], [steps[0], -steps[1]])
    with pytest.raises(MeasureError):
        ch.band_table(every, [14, 25], steps[:1])


# ------------------------------------------------------------------------------
# Drift and bias settling
# ------------------------------------------------------------------------------

def test_drift_keeps_its_sign():
    assert ch.drift_ppm(3.2e9, 3.2e9 * (1 - 500e-6), 10) == pytest.approx(-50.0)
    assert ch.drift_ppm(3.2e9 * (1 - 500e-6), 3.2e9, -10) == pytest.approx(-50.0, rel=1e-3)
    assert ch.drift_ppm(3.2e9, 3.2e9 * (1 + 500e-6), 10) == pytest.approx(50.0)
    with pytest.raises(MeasureError):
        ch.drift_ppm(3.2e9, 3.2e9, 0)


def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 600e-6, 30001)
    start, tau = 10e-9, 20e-6
    current = 100e-6 * (1 - np.exp(-np.maximum(time - start, 0) / tau))
    assert ch.settle_time(time, current, start) == pytest.approx(tau * math.log(1000),
                                                                 rel=0.01)
    assert ch.settle_time(time, current, start) != pytest.approx(2 * tau * math.log(1000),
                                                                 rel=0.1)
    slow = 100e-6 * (1 - np.exp(-np.maximum(time - start, 0) / 200e-6))
    with pytest.raises(MeasureError, match="does not settle"):
        ch.settle_time(time, slow, start)
    with pytest.raises(MeasureError):
        ch.settle_time(time, np.zeros_like(time), start)
    with pytest.raises(MeasureError):
        ch.settle_time(time[:3], current[:3], start)


# ------------------------------------------------------------------------------
# Run plans
# ------------------------------------------------------------------------------

def test_tuning_plan_reads_no_period_across_a_change():
    plan = ch.tuning_plan(25, 14, 1.25)
    assert plan["bands"] == [(0.0, 25), (ch.PREROLL, 14), pytest.approx((plan["bands"][2][0], 25))]
    assert [v for _, v in plan["vp"]] == pytest.approx([1.2, 1.3, 1.2, 1.3, 1.2])
    changes = sorted({t for t, _ in plan["bands"][1:]} | {t for t, _ in plan["vp"][1:]})
    for up, down in plan["steps"].values():
        assert down - up == pytest.approx(ch.HOLD)
        assert up + ch.KVP_READS[-1] + 0.3e-9 < down
    # a band switch settles before the next step
    assert plan["steps"][32][0] - plan["bands"][2][0] == pytest.approx(ch.SETTLE)
    assert plan["second"][0] - plan["bands"][1][0] == pytest.approx(ch.SETTLE)
    assert plan["stop"] > changes[-1] + ch.KVP_READS[-1]
    assert plan["held_stop"] + ch.GUARD == pytest.approx(plan["steps"][28][0])
    # every window closes before the change after it
    for window, change in ((plan["first"], ch.PREROLL), (plan["second"], plan["steps"][28][0]),
                           (plan["rest_32"], plan["steps"][32][0]),
                           (plan["high_32"], plan["steps"][32][1])):
        assert window[1] - window[0] == pytest.approx(ch.WINDOW)
        assert window[1] + ch.GUARD == pytest.approx(change)


def test_gain_plan_steps_each_band_once():
    plan = ch.gain_plan(14, 25, 1.25)
    (up, up_sign), (down, down_sign) = plan["steps"][28], plan["steps"][32]
    assert (up_sign, down_sign) == (1, -1)
    assert plan["bands"][1] == pytest.approx((up + ch.HOLD, 25))
    assert down - plan["bands"][1][0] == pytest.approx(ch.SETTLE)
    assert plan["stop"] > down + ch.KVP_READS[-1]


def test_trim_numerator_follows_the_model():
    sys.path.insert(0, str(BENCHES.parent / "model"))
    from arnica import trim
    assert ch.trim_numerator() == trim.TARGET_NUMERATOR


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------

def test_plot_reuses_the_report_evaluation_of_the_same_block():
    import model
    from types import SimpleNamespace
    calls = []

    def evaluate(block):
        calls.append(block)
        return ("evaluation", block["name"])

    report, plots = SimpleNamespace(evaluate=evaluate), SimpleNamespace(evaluate=None)
    model.share_evaluation(report, plots)
    first, second = {"name": "tt"}, {"name": "ss"}
    assert report.evaluate(first) == ("evaluation", "tt")
    assert plots.evaluate(first) == ("evaluation", "tt")
    # another block is evaluated afresh, not handed the first one's result
    assert plots.evaluate(second) == ("evaluation", "ss")
    assert calls == [first, second]


# ------------------------------------------------------------------------------
# Modules
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("module", ["spice_run", "characterise", "pump",
                                    "model", "vce", "loop"])
def test_each_bench_module_imports_alone(module):
    result = subprocess.run([sys.executable, "-c", f"import {module}"], cwd=BENCHES,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_characterise_imports_no_bench_that_imports_it():
    code = ("import sys, characterise; "
            "sys.exit(any(m in sys.modules for m in ('pump', 'loop', 'model')))")
    assert subprocess.run([sys.executable, "-c", code], cwd=BENCHES).returncode == 0


# ------------------------------------------------------------------------------
# Deck wiring
# ------------------------------------------------------------------------------

def bias_users(body):
    """Bias output node of every instance or diode that takes one."""
    outputs = set(ch.BIAS.split()[1:-3])
    users = {}
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx" or words[0].upper() == "XBIAS":
            continue
        for node in set(words[1:]) & outputs:
            users.setdefault(node, []).append(words[0])
    return users


def test_every_bias_output_feeds_one_input():
    import ring_noise
    ring = ch.ring_body([(0.0, 16)], [(0.0, 15)], [(0.0, 1.25)])
    isf, _, _ = ring_noise.isf_deck(16, 15, 1.25)
    for body in (ring, isf):
        users = bias_users(body)
        assert users["ibdiv0"] == ["XLOAD0"]
        assert users["ibdum1"] == ["XLOAD1"]
        shared = {node: names for node, names in users.items() if len(names) > 1}
        assert not shared
