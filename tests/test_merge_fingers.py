# ==============================================================================
# test_merge_fingers.py    extracted finger arrays written with a multiplier
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge_fingers"
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_identical_fingers_become_one_instance_with_their_count():
    merged = merge_fingers.merge((CASES / "fingers.spice").read_text())
    rows = {row[0]: row for row in devices(merged)}
    # X1, X2 (turned, same sizes) and X3 are one group of three
    assert rows["X1"][-1] == "m=3"
    assert "X2" not in rows and "X3" not in rows


def test_turned_finger_keeps_its_own_drain_and_source_sizes():
    merged = merge_fingers.merge((CASES / "fingers.spice").read_text())
    rows = {row[0]: row for row in devices(merged)}
    # X4 has its wide diffusion on the source, X5 on its drain but turned: same device
    assert rows["X4"][-1] == "m=2"
    assert "as=6.766p" in rows["X4"] and "ad=3.781p" in rows["X4"]
    assert "X5" not in rows


def test_other_lines_are_kept_as_they_are():
    text = (CASES / "fingers.spice").read_text()
    merged = merge_fingers.merge(text)
    for line in ("X6 d s vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.5u l=0.13u pre_layout=0",
                 "X7 d vss npn13G2 Nx=1", "C1 d vss 1.5f", ".ends cell"):
        assert line in merged.splitlines()
    assert "m=" not in [row for row in devices(merged) if row[0] == "X6"][0][-1]


def test_total_width_is_kept():
    text = (CASES / "fingers.spice").read_text()
    merged = merge_fingers.merge(text)
    width = lambda rows: sum(float(item[2:-1]) * int(next((p[2:] for p in row if p.startswith("m=")), "1"))
                             for row in rows for item in row if item.startswith("w="))
    assert width(devices(merged)) == pytest.approx(width(devices(text)))
    assert width(devices(merged)) == pytest.approx(5 * 19.9 + 0.5)


def test_garbled_and_unfinished_netlists_fail():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge((CASES / "garbled.spice").read_text())
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge((CASES / "unfinished.spice").read_text())


def test_missing_file_fails_with_a_message(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "merge_fingers" in result.stderr
    assert not (tmp_path / "out.spice").exists()
