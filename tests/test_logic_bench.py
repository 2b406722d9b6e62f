# ==============================================================================
# test_logic_bench.py      logic bench refuses what it cannot run
# ==============================================================================
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic.py"
CASES = ROOT / "tests" / "cases"


def run(tmp_path, **env):
    clean = {key: value for key, value in os.environ.items()
             if not key.startswith(("SIGNOFF_", "LOGIC_"))}
    clean.update({"SIGNOFF_DIR": str(tmp_path / "run")}, **env)
    return subprocess.run([sys.executable, str(SCRIPT)], env=clean,
                          capture_output=True, text=True, timeout=300)


def test_garbled_plant_fails_the_bench(tmp_path):
    plants = tmp_path / "plants"
    plants.mkdir()
    for corner in ("tt", "ss", "ff"):
        shutil.copy(CASES / f"logic_plant_{corner}.json", plants)
    raw = json.loads((plants / "logic_plant_tt.json").read_text())
    raw.pop("rp_ohm")
    (plants / "logic_plant_tt.json").write_text(json.dumps(raw))
    result = run(tmp_path, LOGIC_PLANTS=str(plants), LOGIC_CASES="lock_tt_28")
    assert result.returncode != 0
    assert "logic: the cocotb run" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_plant_fails_the_bench(tmp_path):
    result = run(tmp_path, LOGIC_PLANTS=str(tmp_path / "absent"), LOGIC_CASES="lock_tt_28")
    assert result.returncode != 0
    assert "logic: the cocotb run" in result.stderr
    assert "failures =" not in result.stdout
