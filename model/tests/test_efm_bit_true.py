# ==============================================================================
# test_efm_bit_true.py  SystemVerilog EFM3 against the model, bit for bit
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arnica import efm
from arnica.efm import Split

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CHOSEN = Split(1, 2, 8)


def read_stimulus(name):
    path = CASES / name / "stimulus.hex"
    words = [int(line, 16) for line in path.read_text().split()]
    if not words:
        raise ValueError(f"{path} holds no words")
    return np.array(words, dtype=np.int64)


def record_icarus(tmp_path, split, words, mode):
    """Run rtl/efm.sv under Icarus and return the recorded (x, y) columns."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the path, so the check cannot run")
    stimulus = tmp_path / "stimulus.hex"
    stimulus.write_text("".join(f"{int(w):x}\n" for w in words))
    image = tmp_path / "efm_tb.vvp"
    output = tmp_path / "recorded.txt"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "efm_tb",
         f"-Pefm_tb.MSB_BITS={split.msb}",
         f"-Pefm_tb.ISB_BITS={split.isb}",
         f"-Pefm_tb.LSB_BITS={split.lsb}",
         "-o", str(image),
         str(ROOT / "rtl_tb" / "efm_tb.sv"), str(ROOT / "rtl" / "efm.sv")],
        check=True, capture_output=True, text=True)
    run = subprocess.run(
        ["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+output={output}",
         f"+count={len(words)}", f"+mode={mode}"],
        capture_output=True, text=True)
    if run.returncode != 0 or "FAIL" in run.stdout:
        pytest.fail(f"Icarus run failed: {run.stdout} {run.stderr}")
    recorded = np.loadtxt(output, dtype=np.int64, ndmin=2)
    if recorded.shape != (len(words), 2):
        pytest.fail(f"recorded {recorded.shape}, expected {(len(words), 2)}")
    return recorded[:, 0], recorded[:, 1]


@pytest.mark.parametrize("case", ["logic_efm_walk", "logic_efm_edges"])
@pytest.mark.parametrize("mode", [efm.DITHER_OFF, efm.DITHER_ZEROTH, efm.DITHER_FIRST])
def test_chosen_split_matches_icarus(tmp_path, case, mode):
    words = read_stimulus(case)
    x, y = record_icarus(tmp_path, CHOSEN, words, mode)
    assert np.array_equal(x, words)
    expected = efm.run(words, CHOSEN, mode)
    mismatch = np.flatnonzero(y != expected)
    assert mismatch.size == 0, f"first mismatch at word {mismatch[:1]}"
    assert y.min() >= -3 and y.max() <= 4


@pytest.mark.parametrize("split", [Split(1, 1, 9), Split(4, 4, 3), Split(3, 3, 5),
                                   Split(2, 5, 4)])
def test_other_splits_match_icarus(tmp_path, split):
    words = read_stimulus("logic_efm_walk")
    _, y = record_icarus(tmp_path, split, words, efm.DITHER_ZEROTH)
    assert np.array_equal(y, efm.run(words, split, efm.DITHER_ZEROTH))


def test_flipped_feedback_sign_is_seen(tmp_path, monkeypatch):
    """The comparison must catch a model whose third-order taps are wrong."""
    words = read_stimulus("logic_efm_walk")
    _, y = record_icarus(tmp_path, CHOSEN, words, efm.DITHER_ZEROTH)
    monkeypatch.setitem(efm.FEEDBACK_TAPS, 3, (3, 3, 1))
    assert not np.array_equal(y, efm.run(words, CHOSEN, efm.DITHER_ZEROTH))
