# ==============================================================================
# test_fit_line.py         ladder admittance, fit and AC output reader
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import fit_line  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCY = np.logspace(7, np.log10(20e9), 67)


# ------------------------------------------------------------------------------
# Ladder admittance
# ------------------------------------------------------------------------------

def test_single_section_is_a_series_rc():
    resistor, capacitor = 50.0, 1e-12
    omega = 2 * np.pi * FREQUENCY
    expected = 1j * omega * capacitor / (1 + 1j * omega * resistor * capacitor)
    admittance = fit_line.ladder_admittance(FREQUENCY, [resistor], [capacitor])
    assert admittance == pytest.approx(expected, rel=1e-12)
    # at the pole the phase is exactly 45 deg
    pole = 1 / (2 * np.pi * resistor * capacitor)
    at_pole = fit_line.ladder_admittance([pole], [resistor], [capacitor])[0]
    assert np.degrees(np.angle(at_pole)) == pytest.approx(45.0)


def test_section_order_matters():
    near_r = fit_line.ladder_admittance(FREQUENCY, [1.0, 10.0], [100e-15, 100e-15])
    far_r = fit_line.ladder_admittance(FREQUENCY, [10.0, 1.0], [100e-15, 100e-15])
    assert near_r[-1].real < far_r[-1].real
    assert near_r[0].imag == pytest.approx(far_r[0].imag, rel=1e-6)


def test_ladder_needs_matching_sections():
    with pytest.raises(ValueError):
        fit_line.ladder_admittance(FREQUENCY, [1.0, 2.0], [1e-13])


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_fit_recovers_a_known_ladder():
    resistors, capacitors = [20.0, 60.0], [150e-15, 400e-15]
    admittance = fit_line.ladder_admittance(FREQUENCY, resistors, capacitors)
    fitted_r, fitted_c = fit_line.fit_ladder(FREQUENCY, admittance, 2)
    assert fitted_r == pytest.approx(resistors, rel=1e-4)
    assert fitted_c == pytest.approx(capacitors, rel=1e-4)


def test_worst_errors_find_the_largest_either_way():
    reference = np.array([1 + 1j, 2j, 3.0])
    model = reference * np.array([1.02, 1.0, np.exp(1j * np.radians(0.5))])
    magnitude, phase = fit_line.worst_errors(model, reference)
    assert magnitude == pytest.approx(0.02)
    assert phase == pytest.approx(0.5)
    model = reference * np.array([0.98, 1.0, np.exp(-1j * np.radians(0.5))])
    magnitude, phase = fit_line.worst_errors(model, reference)
    assert magnitude == pytest.approx(0.02)
    assert phase == pytest.approx(0.5)


def test_reduced_netlist_holds_the_values():
    text = fit_line.reduced_netlist([0.82648, 2.5585], [80.206e-15, 199.79e-15], 1e-5, 1e-4)
    assert ".subckt spine_line_reduced inp inn" in text
    assert "RWN2   wn1   wn2   2.5585" in text
    assert "CWP1   wp1   0     80.206f" in text
    assert "benches/fit_line.py" in text.splitlines()[1]


# ------------------------------------------------------------------------------
# AC output
# ------------------------------------------------------------------------------

def write_ac(path, frequency, traces, names=fit_line.TRACES):
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [header]
    for k, hz in enumerate(frequency):
        fields = [f"{hz:.12e}"]
        for trace in traces:
            fields += [f"{trace[k].real:.12e}", f"{trace[k].imag:.12e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def line_traces():
    wire = fit_line.ladder_admittance(FREQUENCY, [1.0, 2.5], [80e-15, 200e-15])
    return [wire] * len(fit_line.TRACES)


def test_reader_returns_complex_traces(tmp_path):
    path = tmp_path / "ac.txt"
    traces = line_traces()
    write_ac(path, FREQUENCY, traces)
    frequency, read = fit_line.read_admittance(path)
    assert frequency == pytest.approx(FREQUENCY)
    assert read["common_n"] == pytest.approx(traces[3], rel=1e-10)
    assert fit_line.wire_admittance(read) == pytest.approx(traces[0], rel=1e-10)


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        fit_line.read_admittance(tmp_path / "absent.txt")


def test_empty_output_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        fit_line.read_admittance(path)


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "ac.txt"
    write_ac(path, FREQUENCY, line_traces())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 3)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a number"):
        fit_line.read_admittance(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "ac.txt"
    write_ac(path, FREQUENCY, line_traces()[:3], fit_line.TRACES[:3])
    with pytest.raises(MeasureError, match="columns"):
        fit_line.read_admittance(path)


def test_short_band_fails(tmp_path):
    path = tmp_path / "ac.txt"
    write_ac(path, FREQUENCY[:40], [trace[:40] for trace in line_traces()])
    with pytest.raises(MeasureError, match="covers"):
        fit_line.read_admittance(path)


def test_run_without_output_fails(tmp_path):
    deck = "no ac\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="wrote no admittance"):
        fit_line.run_ac(tmp_path, "empty", deck)


def test_coupled_wires_are_refused():
    traces = dict(zip(fit_line.TRACES, line_traces()))
    traces["diff_p"] = traces["diff_p"] * 1.01
    with pytest.raises(MeasureError, match="couple"):
        fit_line.wire_admittance(traces)


def test_active_device_in_the_line_is_refused():
    text = (".subckt spine_line inp inn\n"
            "RWP1 inp wp1 0.275 $ wire\n"
            "XC1 wp1 0 cap_cmim w=10u l=10u\n"
            ".ends spine_line\n")
    with pytest.raises(MeasureError, match="only plain R and C"):
        fit_line.check_line_elements(text)
    fit_line.check_line_elements(fit_line.LINE.read_text())
