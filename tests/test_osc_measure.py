# ==============================================================================
# test_osc_measure.py      osc bench start-up, Vce and tail pole, known answers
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
import measure  # noqa: E402
import osc_post  # noqa: E402

F0 = 3.2e9


def chirp(stop, excess, tau, step=2e-12):
    """Sine whose frequency is F0 (1 + excess exp(-t / tau)), phase integrated."""
    time = np.arange(0.0, stop, step)
    phase = F0 * (time + excess * tau * (1.0 - np.exp(-time / tau)))
    return time, np.sin(2 * math.pi * phase)


@pytest.mark.parametrize("excess", [0.03, -0.03])
def test_startup_of_a_known_decay(excess):
    # 3% away with a 5 ns time constant reaches 0.1% at 5 ln 30 = 17.0 ns,
    # whether the ring starts fast or slow
    time, wave = chirp(60e-9, excess, 5e-9)
    edges = measure.rising_edges(time, wave, 0.0)
    final = measure.mean_frequency(edges, 55e-9, 60e-9, 8)
    assert final == pytest.approx(F0, rel=1e-4)
    settled = measure.startup_time(edges, final, 55e-9, 1e-3)
    assert settled == pytest.approx(17.0e-9, abs=0.8e-9)


def test_startup_scales_with_the_time_constant():
    time, wave = chirp(100e-9, 0.03, 10e-9)
    edges = measure.rising_edges(time, wave, 0.0)
    final = measure.mean_frequency(edges, 95e-9, 100e-9, 8)
    assert measure.startup_time(edges, final, 95e-9, 1e-3) == pytest.approx(34.0e-9, abs=0.8e-9)


def test_mean_frequency_of_a_tone():
    time = np.arange(0.0, 10e-9, 1e-12)
    edges = measure.rising_edges(time, np.sin(2 * math.pi * F0 * time), 0.0)
    assert measure.mean_frequency(edges, 2e-9, 9e-9, 8) == pytest.approx(F0, rel=1e-5)


def test_a_moving_final_window_fails():
    time, wave = chirp(40e-9, 0.3, 50e-9)
    edges = measure.rising_edges(time, wave, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency(edges, 35e-9, 40e-9, 8, steady=1e-3)


def test_a_step_just_before_the_final_window_fails():
    # 1% faster from 34.9 ns: the last estimate before the window still strays
    time = np.arange(0.0, 40e-9, 2e-12)
    phase = F0 * time + 0.01 * F0 * np.clip(time - 34.9e-9, 0.0, None)
    edges = measure.rising_edges(time, np.sin(2 * math.pi * phase), 0.0)
    final = measure.mean_frequency(edges, 35.5e-9, 40e-9, 8, steady=1e-3)
    assert final == pytest.approx(1.01 * F0, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.startup_time(edges, final, 35.5e-9, 1e-3)


def test_too_few_edges_fail():
    edges = np.array([1e-9, 1.3e-9])
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency(edges, 0.0, 2e-9, 8)
    with pytest.raises(measure.MeasureError):
        measure.startup_time(edges, F0, 2e-9, 1e-3)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_largest_vce_in_either_order(order):
    levels = {"low": (np.array([1.2, 1.9]), np.array([0.2, 0.4])),
              "high": (np.array([2.5, 2.4]), np.array([0.7, 0.9]))}
    value, name = measure.largest_vce({key: levels[key] for key in order})
    assert name == "high"
    assert value == pytest.approx(1.8)


def test_largest_vce_keeps_the_sign():
    # collector below emitter is not stress; a swapped pair must not read 1.8 V
    value, _ = measure.largest_vce({"q": (np.array([0.7]), np.array([2.5]))})
    assert value == pytest.approx(-1.8)


def test_named_waveform_file(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    data = measure.read_named(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][1] == 4


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n 1e-9 x\n", " time v(a)\n 0 1 2\n 1e-9 3 4\n",
                                  " t v(a)\n 0 1\n 1e-9 2\n"])
def test_garbled_named_file_fails(tmp_path, text):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_named(path)


def test_missing_named_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_named(tmp_path / "none.dat")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "osc_post.py")],
                          env=env, capture_output=True, text=True)


def pole_run(tau, direction=1, stop=100e-9, step=2e-9, vddl=1.2, drop=-5e-3, offset=1e-4):
    """Stepped DAC line and filter voltage of a first-order tail filter."""
    time = np.arange(0.0, stop, 0.1e-9)
    line = np.where(time < step, 0.0, vddl) if direction > 0 else np.where(time < step, vddl, 0.0)
    after = np.clip(time - step, 0.0, None)
    vrf = offset + np.where(time < step, 0.0, direction * drop * np.exp(-after / tau))
    return {"time": time, "v(c19)": line, "vrf": vrf}


def write_table(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments=" ")


def write_run(folder, vdd=2.5, tail=0.7, tau=120e-9):
    time, wave = chirp(30e-9, 0.03, 3e-9, step=4e-12)
    columns = {"time": time, "v(vddr)": np.full_like(time, vdd)}
    for k in range(4):
        columns[f"v(p{k})"] = vdd - 0.45 + 0.45 * wave
        columns[f"v(n{k})"] = vdd - 0.45 - 0.45 * wave
        columns[f"v(xring.tail{k})"] = np.full_like(time, tail)
        columns[f"v(xring.fp{k})"] = columns[f"v(p{k})"] - 0.9
        columns[f"v(xring.fn{k})"] = columns[f"v(n{k})"] - 0.9
    write_table(folder / "osc_start.dat", columns)
    (folder / "osc_start.txt").write_text("preroll_s 3E-08\n")
    write_table(folder / "osc_pole.dat", pole_run(tau))


def test_post_reads_a_run(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    # 3% with 3 ns reaches 0.1% at 3 ln 30 = 10.2 ns; the pair off-side sees 2.5 - 0.7
    assert float(figures["startup_ns"]) == pytest.approx(10.2, abs=0.8)
    assert float(figures["vce_max_v"]) == pytest.approx(1.8, abs=0.01)
    # 120 ns is 1.326 MHz
    assert float(figures["tail_pole_mhz"]) == pytest.approx(1.326, rel=2e-3)


def test_post_without_its_files_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "osc_post" in result.stderr


def test_post_with_a_garbled_preroll_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "osc_start.txt").write_text("preroll_s forty\n")
    assert run_post(tmp_path).returncode != 0


# ------------------------------------------------------------------------------
# Tail pole
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [80e-9, 160e-9])
def test_pole_of_a_known_decay(tau):
    # a factor of 2 in tau must show as a factor of 2 in the pole
    pole = osc_post.tail_pole(pole_run(tau))
    assert pole == pytest.approx(1 / (2 * math.pi * tau), rel=1e-3)


def test_pole_of_a_code_step_down():
    pole = osc_post.tail_pole(pole_run(100e-9, direction=-1))
    assert pole == pytest.approx(1.5915e6, rel=1e-3)


def test_pole_with_the_wrong_sign_fails():
    # the summing node rising on a code step up means swapped nodes or a wrong step
    run = pole_run(100e-9, drop=5e-3)
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        osc_post.tail_pole(run)


def test_pole_of_two_time_constants_fails():
    run = pole_run(150e-9)
    step = run["time"] >= 2e-9
    run["vrf"] = run["vrf"] - step * 5e-3 * np.exp(-np.clip(run["time"] - 2e-9, 0, None) / 20e-9)
    with pytest.raises(measure.MeasureError, match="first order"):
        osc_post.tail_pole(run)


def test_pole_run_too_short_fails():
    with pytest.raises(measure.MeasureError, match="ends"):
        osc_post.tail_pole(pole_run(100e-9, stop=40e-9))


def test_pole_without_a_code_step_fails():
    run = pole_run(100e-9)
    run["v(c19)"] = np.zeros_like(run["time"])
    with pytest.raises(measure.MeasureError, match="not a code step"):
        osc_post.tail_pole(run)


def test_pole_without_its_vector_fails():
    run = pole_run(100e-9)
    del run["vrf"]
    with pytest.raises(measure.MeasureError, match="vrf"):
        osc_post.tail_pole(run)


def test_post_without_its_pole_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "osc_pole.dat").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "osc_pole.dat" in result.stderr


def test_post_with_a_garbled_pole_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "osc_pole.dat").write_text(" time v(c19) vrf\n 0 0 1e-4\n 1e-10 nan\n")
    assert run_post(tmp_path).returncode != 0
