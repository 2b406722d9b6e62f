# ==============================================================================
# test_bench_inputs.py     ring command benches refuse bad inputs
# ==============================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["ring_range.py", "band_settle.py"]


def run(bench, cwd, environment):
    return subprocess.run([sys.executable, str(ROOT / "benches" / bench)],
                          cwd=cwd, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_fails_outside_signoff(bench, tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = run(bench, tmp_path, environment)
    assert result.returncode != 0
    assert "SIGNOFF_CORNER" in result.stderr


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_fails_on_a_missing_netlist(bench, tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    environment = dict(os.environ, SIGNOFF_CORNER="ff", SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "none.sp"),
                       SIGNOFF_VDD="2.5")
    result = run(bench, tmp_path, environment)
    assert result.returncode != 0
    assert "missing input file" in result.stderr
