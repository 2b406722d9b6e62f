# ==============================================================================
# test_integral_path.py  loop_cosim against the model, in Icarus and ngspice
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arnica import integral_path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))

# loop_cosim sends the lines below the preset code inverted
PRESET_MASK = integral_path.thermometer(np.array([15]))[0]


def need(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the path, so the check cannot run")


def read_early(name):
    bits = [int(token) for token in (CASES / name / "early.txt").read_text().split()]
    if not bits or set(bits) - {0, 1}:
        raise ValueError(f"case {name} holds no early bits or a bit not 0/1")
    return np.array(bits)


def record_icarus(tmp_path, early, ki):
    need("iverilog", "vvp")
    image = tmp_path / "loop_cosim_tb.vvp"
    output = tmp_path / "lines.txt"
    early_file = tmp_path / "early.txt"
    early_file.write_text("".join(f"{b}\n" for b in early))
    subprocess.run(
        ["iverilog", "-g2012", "-s", "loop_cosim_tb", f"-Ploop_cosim_tb.KI={ki}",
         "-o", str(image), str(ROOT / "rtl_tb" / "loop_cosim_tb.sv"), *RTL],
        check=True, capture_output=True, text=True)
    run = subprocess.run(
        ["vvp", "-n", str(image), f"+early={early_file}", f"+output={output}",
         f"+count={len(early)}"], capture_output=True, text=True)
    if run.returncode != 0 or "FAIL" in run.stdout:
        pytest.fail(f"Icarus run failed: {run.stdout} {run.stderr}")
    rows = output.read_text().split("\n")
    lines = np.array([[int(c) for c in row.split()[1][::-1]] for row in rows if row])
    if lines.shape != (len(early), 31):
        pytest.fail(f"recorded {lines.shape}, expected {(len(early), 31)}")
    return lines


def test_rtl_compiles_with_loop_cosim_on_top(tmp_path):
    need("iverilog")
    image = tmp_path / "loop_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *RTL],
                   check=True, capture_output=True, text=True)
    roots = [line for line in image.read_text(errors="replace").splitlines()
             if line.startswith("S_") and '"loop_cosim"' in line]
    assert roots, "loop_cosim is not a root scope of the rtl image"


@pytest.mark.parametrize("case, ki", [("logic_integral_walk", 2),
                                      ("logic_integral_saturate", 16)])
def test_lines_match_model(tmp_path, case, ki):
    early = read_early(case)
    lines = record_icarus(tmp_path, early, ki) ^ PRESET_MASK
    expected = integral_path.thermometer(integral_path.codes(early, ki))
    mismatch = np.flatnonzero((lines != expected).any(axis=1))
    assert mismatch.size == 0, f"first mismatch after edge {mismatch[:1] + 1}"


def test_saturation_holds_code_bits_in_3_to_27():
    words = integral_path.words(read_early("logic_integral_saturate"), ki=16)
    top = words >> 11
    assert top.min() == 3 and top.max() == 27


def test_thermometer_known_codes():
    lines = integral_path.thermometer(np.array([0, 1, 15, 31]))
    assert lines.sum(axis=1).tolist() == [0, 1, 15, 31]
    assert lines[2, 14] == 1 and lines[2, 15] == 0


def test_garbled_early_fails():
    with pytest.raises(ValueError):
        integral_path.words(np.array([0, 2, 1]), ki=2)


# ------------------------------------------------------------------------------
# ngspice d_cosim
# ------------------------------------------------------------------------------
DECK = """loop_cosim under d_cosim
* ivlng maps the first pin of each bracket to the vector's MSB
.model logic d_cosim simulation="ivlng" sim_args=["{image}"]
.model adc adc_bridge in_low=0.4 in_high=0.8
.model dac dac_bridge out_low=0 out_high=1.2 t_rise=20p t_fall=20p
vclk clk 0 pulse(0 1.2 5n 25p 25p 4.975n 10n)
vearly early 0 pwl({early_pwl})
vrst rstn 0 pwl(0 0 12n 0 12.1n 1.2)
aadc [clk early rstn] [dclk dearly drstn] adc
alogic [drstn dearly dclk] [{digital}] logic
adac [{digital}] [{analog}] dac
{loads}
.tran 20p {stop}n
.control
set num_threads=1
run
wrdata {table} {vectors}
.endc
.end
"""


def test_d_cosim_drives_lines_like_the_model(tmp_path):
    need("iverilog", "ngspice")
    early = read_early("logic_integral_walk")[:60]
    image = tmp_path / "loop_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "loop_cosim", "-o", str(image), *RTL],
                   check=True, capture_output=True, text=True)

    # early changes 2 ns after each falling edge, well clear of the rising one
    points = ["0 0"]
    level = 0.0
    for k, bit in enumerate(early):
        edge = 17 + 10 * k
        points.append(f"{edge}n {level}")
        level = 1.2 * bit
        points.append(f"{edge + 0.05}n {level}")
    early_pwl = " ".join(points)
    names = [f"c{k}" for k in range(31, 0, -1)]
    deck = DECK.format(
        image=image, early_pwl=early_pwl,
        digital=" ".join(f"d{name}" for name in names),
        analog=" ".join(names),
        loads="\n".join(f"r{name} {name} 0 10k" for name in names),
        stop=25 + 10 * len(early), table=tmp_path / "lines.txt",
        vectors=" ".join(f"v({name})" for name in reversed(names)))
    (tmp_path / "cosim.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    table_path = tmp_path / "lines.txt"
    if run.returncode != 0 or not table_path.exists():
        pytest.fail(f"ngspice failed: {run.stdout[-2000:]} {run.stderr[-2000:]}")
    table = np.loadtxt(table_path)
    time = table[:, 0]
    levels = table[:, 1::2]

    # Reset is released before the edge at 15 ns, which samples early low.
    # The edge at 25 + 10 k ns samples early[k].
    sampled = []
    for k in range(len(early)):
        row = np.searchsorted(time, (23 + 10 * k) * 1e-9)
        sampled.append(levels[row] > 0.6)
    lines = np.array(sampled, dtype=np.int64) ^ PRESET_MASK
    seen = np.concatenate(([0], early))
    expected = integral_path.thermometer(integral_path.codes(seen, ki=2))
    assert np.array_equal(lines, expected[: len(lines)])
