#!/usr/bin/env python3
# ==============================================================================
# fit_line.py              reduced input model of one spine line
# ==============================================================================
"""Fit an RC ladder to the input admittance of spine_line and write
circuits/spine_line_reduced.spice.

The two wires of spine_line do not couple, so the differential and the
common-mode drive see the same admittance on each wire. The script measures
both and fits that one wire admittance, Y = i(inp)/v(inp).
"""

import argparse
import difflib
import re
import resource
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LINE = ROOT / "circuits" / "spine_line.spice"
REDUCED = ROOT / "circuits" / "spine_line_reduced.spice"
FOLDER = ROOT / "build" / "fit_line"

START_HZ = 10e6
STOP_HZ = 20e9
POINTS_PER_DECADE = 20
SECTIONS = 2
DIGITS = 5

# wires and modes read from the deck, each as i/v on its own wire
TRACES = ("diff_p", "diff_n", "common_p", "common_n")

# a fit looser than this is refused rather than written
LIMIT_MAGNITUDE = 1e-3
LIMIT_PHASE_DEG = 0.1
# the written netlist must give the fitted admittance back this closely
LIMIT_NETLIST = 1e-6
TIMEOUT_S = 600


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

def ladder_admittance(frequency, resistors, capacitors):
    """Input admittance of series R, shunt C sections, first section at the input."""
    if len(resistors) != len(capacitors) or not len(resistors):
        raise ValueError("a ladder needs one resistor and one capacitor a section")
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    admittance = np.zeros_like(s)
    for resistor, capacitor in zip(reversed(resistors), reversed(capacitors)):
        admittance = 1 / (resistor + 1 / (s * capacitor + admittance))
    return admittance


def start_values(frequency, admittance, sections):
    """Equal sections with the line's total C and low-frequency loss.

    At low frequency Re(Y) = w^2 C^2 R_eff. A ladder of K equal sections of
    R and C/K gives R_eff = R (K+1)(2K+1)/(6K), which sets R.
    """
    omega = 2 * np.pi * frequency[0]
    total_c = admittance[0].imag / omega
    loss_r = admittance[0].real / (omega * total_c) ** 2
    if not (total_c > 0 and loss_r > 0):
        raise MeasureError("the line's admittance at the lowest frequency is not an RC load")
    resistor = 6 * sections * loss_r / ((sections + 1) * (2 * sections + 1))
    return [resistor] * sections, [total_c / sections] * sections


def fit_ladder(frequency, admittance, sections):
    """Positive R and C of a ladder minimising the relative error of Y."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    resistors, capacitors = start_values(frequency, admittance, sections)
    scale = np.abs(admittance)

    # log values keep every R and C positive
    def residual(x):
        values = np.exp(x)
        error = (ladder_admittance(frequency, values[:sections], values[sections:])
                 - admittance) / scale
        return np.concatenate([error.real, error.imag])

    start = np.log(np.concatenate([resistors, capacitors]))
    result = optimize.least_squares(residual, start, method="lm", xtol=1e-12,
                                    ftol=1e-12, gtol=1e-12, max_nfev=50000)
    if not result.success:
        raise MeasureError(f"ladder fit did not converge: {result.message}")
    values = np.exp(result.x)
    return list(values[:sections]), list(values[sections:])


def worst_errors(model, reference):
    """Worst relative error of |Y| and worst phase error in degrees."""
    magnitude = np.max(np.abs(np.abs(model) / np.abs(reference) - 1))
    phase = np.max(np.abs(np.degrees(np.angle(model / reference))))
    return float(magnitude), float(phase)


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


# ------------------------------------------------------------------------------
# Full line
# ------------------------------------------------------------------------------

def check_line_elements(text):
    """Refuse a spine_line holding anything but fixed R and C.

    Only then is its admittance the same at every corner, so one fit serves.
    """
    body = re.search(r"^\.subckt\s+spine_line\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise MeasureError(f"no spine_line subcircuit in {LINE}")
    for line in body.group(0).splitlines()[1:-1]:
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0][0].upper() not in "RC" or len(fields) != 4:
            raise MeasureError(
                f"spine_line holds '{line}'; only plain R and C can be fitted at one corner")


def ac_deck(reduced=None):
    """Deck with the full line driven differentially and in common mode.

    With `reduced`, that netlist is driven differentially beside them.
    """
    parts = [f".include {LINE}"]
    traces = list(TRACES)
    if reduced:
        parts.append(f".include {reduced}")
        traces += ["reduced_p", "reduced_n"]
    parts += [
        "",
        "VDP dp 0 dc 0 ac 0.5",
        "VDN dn 0 dc 0 ac 0.5 180",
        "XDIF dp dn d0p d0n d1p d1n d2p d2n d3p d3n spine_line",
        "VCP cp 0 dc 0 ac 0.5",
        "VCN cn 0 dc 0 ac 0.5",
        "XCOM cp cn c0p c0n c1p c1n c2p c2n c3p c3n spine_line",
    ]
    if reduced:
        parts += ["VRP rp 0 dc 0 ac 0.5",
                  "VRN rn 0 dc 0 ac 0.5 180",
                  "XRED rp rn spine_line_reduced"]
    parts += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "let diff_p = -i(VDP)/v(dp)",
        "let diff_n = -i(VDN)/v(dn)",
        "let common_p = -i(VCP)/v(cp)",
        "let common_n = -i(VCN)/v(cn)",
    ]
    if reduced:
        parts += ["let reduced_p = -i(VRP)/v(rp)",
                  "let reduced_n = -i(VRN)/v(rn)"]
    parts += [f"wrdata admittance.txt {' '.join(traces)}", ".endc", ".end", ""]
    return "fit_line input admittance of spine_line\n" + "\n".join(parts)


def run_ac(folder, name, deck):
    """Run one AC deck in `folder`, returning the data path and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    data = folder / "admittance.txt"
    target = folder / f"{name}.txt"
    for path in (data, target):
        path.unlink(missing_ok=True)
    log = folder / f"{name}.log"
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as out:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name}: ngspice ran past {TIMEOUT_S} s") from None
    output = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", output, re.M):
        raise MeasureError(f"{name}: ngspice failed, see {log}")
    if not data.is_file():
        raise MeasureError(f"{name}: ngspice wrote no admittance, see {log}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    data.replace(target)
    return target, cpu


def read_admittance(path, names=TRACES):
    """Frequency and complex traces from an ngspice wrdata file of AC vectors."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read AC output {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path}: empty AC output")
    header = lines[0].split()
    expected = ["frequency"] + [name for name in names for _ in (0, 1)]
    if header != expected:
        raise MeasureError(f"{path}: columns {header}, expected {expected}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: not a number in the AC output ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(expected):
        raise MeasureError(f"{path}: expected rows of {len(expected)} numbers, at least two")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: the AC output is not finite")
    frequency = data[:, 0]
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError(f"{path}: frequency is not rising")
    if frequency[0] > START_HZ * 1.001 or frequency[-1] < STOP_HZ * 0.999:
        raise MeasureError(
            f"{path}: covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
            f"not {START_HZ:.3g} to {STOP_HZ:.3g} Hz")
    traces = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]
              for k, name in enumerate(names)}
    return frequency, traces


def wire_admittance(traces):
    """The one wire admittance, after checking both wires in both modes agree."""
    reference = traces[TRACES[0]]
    for name in TRACES[1:]:
        if np.max(np.abs(traces[name] / reference - 1)) > 1e-6:
            raise MeasureError(
                f"{name} differs from {TRACES[0]}: the wires couple, so one ladder a wire "
                "cannot stand in for both modes")
    if np.any(reference.imag <= 0) or np.any(reference.real < 0):
        raise MeasureError("the line's admittance is not a passive capacitive load")
    return reference


# ------------------------------------------------------------------------------
# Reduced netlist
# ------------------------------------------------------------------------------

REASON = "$ fitted to the line's input admittance"


def spice_farads(value):
    return f"{value * 1e15:.{DIGITS}g}f"


def reduced_netlist(resistors, capacitors, magnitude_error, phase_error):
    sections = len(resistors)
    rows = []
    for wire in "PN":
        rows.append(f"* wire {wire.lower()}")
        node = f"in{wire.lower()}"
        for k in range(sections):
            after = f"w{wire.lower()}{k + 1}"
            resistor = f"{resistors[k]:.{DIGITS}g}"
            capacitor = spice_farads(capacitors[k])
            rows.append(f"RW{wire}{k + 1:<3d} {node:<5s} {after:<5s} {resistor:<9s} {REASON}")
            rows.append(f"CW{wire}{k + 1:<3d} {after:<5s} {'0':<5s} {capacitor:<9s} {REASON}")
            node = after
        rows.append("")
    note = (f"Each wire of spine_line is stood in by a {sections}-section RC ladder fitted "
            f"to its input admittance from {START_HZ / 1e6:g} MHz to {STOP_HZ / 1e9:g} GHz, "
            "with the wire and lane loads lumped. Over that band the worst relative error "
            f"of |Y| is {magnitude_error:.2g} and that of its phase {phase_error:.2g} deg. "
            "The taps are gone, so no lane can be probed here. Rerun benches/fit_line.py "
            "after any change to spine_line rather than editing this file.")
    rule = "* " + "=" * 78
    return "\n".join([
        rule,
        "* spine_line_reduced.spice  spine line input, generated by benches/fit_line.py",
        rule,
        "",
        textwrap.fill(note, width=80, initial_indent="* ", subsequent_indent="* "),
        "",
        ".subckt spine_line_reduced inp inn",
        "",
        *rows,
        ".ends spine_line_reduced",
        "",
    ])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def fresh_fit(folder):
    """Fit the full line and return the netlist text and the run's figures."""
    check_line_elements(LINE.read_text())
    data, cpu_full = run_ac(folder, "full", ac_deck())
    frequency, traces = read_admittance(data)
    admittance = wire_admittance(traces)

    resistors, capacitors = fit_ladder(frequency, admittance, SECTIONS)
    resistors = [rounded(value) for value in resistors]
    capacitors = [rounded(value) for value in capacitors]
    model = ladder_admittance(frequency, resistors, capacitors)
    magnitude_error, phase_error = worst_errors(model, admittance)
    if magnitude_error > LIMIT_MAGNITUDE or phase_error > LIMIT_PHASE_DEG:
        raise MeasureError(
            f"{SECTIONS}-section fit misses: |Y| error {magnitude_error:.3g}, "
            f"phase error {phase_error:.3g} deg")
    text = reduced_netlist(resistors, capacitors, magnitude_error, phase_error)

    # the written netlist, simulated, must give the fit back
    candidate = folder / "spine_line_reduced.spice"
    candidate.write_text(text)
    data, cpu_reduced = run_ac(folder, "reduced", ac_deck(candidate))
    check_frequency, traces = read_admittance(data, TRACES + ("reduced_p", "reduced_n"))
    if not np.array_equal(check_frequency, frequency):
        raise MeasureError("the two AC runs do not share one frequency grid")
    for name in ("reduced_p", "reduced_n"):
        if np.max(np.abs(traces[name] / model - 1)) > LIMIT_NETLIST:
            raise MeasureError(f"{name}: the written netlist does not reproduce the fit")

    figures = {
        "sections": SECTIONS,
        "line_c_ff": admittance[0].imag / (2 * np.pi * frequency[0]) * 1e15,
        "magnitude_error": magnitude_error,
        "phase_error_deg": phase_error,
        "cpu_s": cpu_full + cpu_reduced,
    }
    for k in range(SECTIONS):
        figures[f"r{k + 1}_ohm"] = resistors[k]
        figures[f"c{k + 1}_ff"] = capacitors[k] * 1e15
    return text, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true",
                        help="fail when the committed reduced netlist differs from a fresh fit")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="folder for the AC runs")
    args = parser.parse_args(argv)

    try:
        text, figures = fresh_fit(args.folder)
    except MeasureError as error:
        print(f"fit_line: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")

    if args.check:
        if not REDUCED.is_file():
            print(f"fit_line: {REDUCED} is missing", file=sys.stderr)
            return 1
        committed = REDUCED.read_text()
        if committed != text:
            sys.stderr.writelines(difflib.unified_diff(
                committed.splitlines(True), text.splitlines(True),
                str(REDUCED.relative_to(ROOT)), "fresh fit"))
            print("fit_line: the reduced netlist differs from a fresh fit", file=sys.stderr)
            return 1
        print(f"fit_line: {REDUCED.relative_to(ROOT)} matches a fresh fit")
        return 0

    REDUCED.write_text(text)
    print(f"fit_line: wrote {REDUCED.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
