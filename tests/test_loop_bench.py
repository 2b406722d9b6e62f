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
import ring_char  # noqa: E402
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
# Band fit
# ------------------------------------------------------------------------------

def period_law(band):
    return (1 - 0.012 * band + 0.0001 * band ** 2) / 2.0e9


def test_band_fit_returns_the_law_it_was_given():
    bands = [16, 4, 28]
    freqs = [1 / period_law(b) for b in bands]
    every = ring_char.band_fit(bands, freqs)
    assert every[9] == pytest.approx(1 / period_law(9), rel=1e-9)
    assert ring_char.nearest_band(every, 1 / period_law(22)) == 22


def test_band_fit_refuses_a_falling_curve():
    bands = [16, 4, 28]
    freqs = [1 / period_law(31 - b) for b in bands]
    with pytest.raises(MeasureError):
        ring_char.band_fit(bands, freqs)


def test_band_fit_refuses_repeated_bands():
    with pytest.raises(MeasureError):
        ring_char.band_fit([16, 16, 28], [3e9, 3e9, 3.5e9])


# ------------------------------------------------------------------------------
# Tail pole
# ------------------------------------------------------------------------------

TIMES = [6.25e-9, 11.25e-9, 16.25e-9, 21.25e-9]


def gaps(tau, gap_before):
    return gap_before * np.exp(-np.asarray(TIMES) / tau)


@pytest.mark.parametrize("tau", [100e-9, 50e-9])
def test_tail_pole_reads_its_time_constant(tau):
    assert ring_char.tail_pole(TIMES, gaps(tau, 40e6), 40e6) == pytest.approx(tau, rel=1e-6)


def test_tail_pole_reads_a_falling_step():
    assert ring_char.tail_pole(TIMES, gaps(80e-9, -40e6), -40e6) == pytest.approx(80e-9, rel=1e-6)


def test_tail_pole_refuses_an_overshoot():
    with pytest.raises(MeasureError):
        ring_char.tail_pole(TIMES, [30e6, -2e6, 5e6, 1e6], 40e6)


def test_tail_pole_refuses_a_growing_gap():
    with pytest.raises(MeasureError):
        ring_char.tail_pole(TIMES, [41e6, 42e6, 44e6, 46e6], 40e6)


def test_tail_pole_refuses_no_step():
    with pytest.raises(MeasureError):
        ring_char.tail_pole(TIMES, [0.0, 0.0, 0.0, 0.0], 0.0)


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
    phase = loop.start_phase(3.2e9, 2.1e-9)
    assert (1 - phase) * 32 / 3.2e9 == pytest.approx(2.1e-9, rel=1e-12)
    with pytest.raises(MeasureError):
        loop.start_phase(3.2e9, 20e-9)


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


def test_model_step_decays_by_the_proportional_gain():
    fit = {"kvp_hz_per_v": 0.5e9, "df_cell_hz": 8e6, "tail_pole_mhz": 1.2}
    carrier = 32 * 100e6
    icp, rp = 0.2 * carrier / (0.5e9 * 5e3), 5e3
    response = loop.model_step(icp, rp, fit, np.inf, 50e-12, 3)
    assert response[0] == pytest.approx(-50e-12)
    assert response[1] == pytest.approx(-40e-12, rel=0.01)
    assert response[2] == pytest.approx(-32e-12, rel=0.02)


# ------------------------------------------------------------------------------
# Co-simulation that does not load
# ------------------------------------------------------------------------------

# ngspice often hangs on exit after such a load, so the log text is tested
COSIM_MISSING = """missing.vvp: Unable to open input file.
Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.
No. of Data Rows : 2032
"""


def test_a_logic_image_that_does_not_load_fails():
    import pump
    assert pump.failed(0, COSIM_MISSING)
    assert pump.failed(0, COSIM_MISSING.splitlines()[1])
    assert not pump.failed(0, "No. of Data Rows : 2032\n")
    assert pump.failed(1, "No. of Data Rows : 2032\n")
