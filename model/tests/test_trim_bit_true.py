# ==============================================================================
# test_trim_bit_true.py  rtl/trim.sv against the shared trim formula
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arnica import plant

ROOT = Path(__file__).resolve().parents[2]


def record_icarus(tmp_path, pairs):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the path, so the check cannot run")
    source = tmp_path / "pairs.hex"
    source.write_text("".join(f"{up:04x}{down:04x}\n" for up, down in pairs))
    image = tmp_path / "trim_tb.vvp"
    output = tmp_path / "codes.txt"
    subprocess.run(["iverilog", "-g2012", "-s", "trim_tb", "-o", str(image),
                    str(ROOT / "rtl_tb" / "trim_tb.sv"), str(ROOT / "rtl" / "trim.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+pairs={source}", f"+output={output}",
                          f"+count={len(pairs)}"], capture_output=True, text=True)
    if run.returncode != 0 or "FAIL" in run.stdout:
        pytest.fail(f"Icarus run failed: {run.stdout} {run.stderr}")
    recorded = np.loadtxt(output, dtype=np.int64, ndmin=2)
    if recorded.shape != (len(pairs), 4):
        pytest.fail(f"recorded {recorded.shape}, expected {(len(pairs), 4)}")
    return recorded


def test_trim_codes_match_the_formula(tmp_path):
    differences = list(range(-3, 400)) + [511, 829, 830, 1658, 3317, 3318, 4000, 9000, 40000]
    pairs = [(2000 + d, 2000) if d < 40000 else (60000, 20000) for d in differences]
    recorded = record_icarus(tmp_path, pairs)
    for up, down, failed, code in recorded.tolist():
        expected = plant.trim_code(up, down)
        if expected is None:
            assert failed == 1, f"counts {up}, {down} must fail"
        else:
            assert (failed, code) == (0, expected), f"counts {up}, {down}"
    codes = recorded[:, 3][recorded[:, 2] == 0]
    assert codes.min() == 0 and codes.max() == 31
