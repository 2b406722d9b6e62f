# ==============================================================================
# test_lump_wiring.py      drawn wiring lumped onto the schematic per net
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lump_wiring"
sys.path.insert(0, str(ROOT / "layout"))

import lump_wiring  # noqa: E402


def lumped(text):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^CW_(\S+) \S+ vss ([\d.]+)f$", text, re.M)}


def build(order="p0 n0"):
    extracted = (CASES / "extracted.spice").read_text()
    if order == "n0 p0":
        extracted = extracted.replace("C2 p0 n0", "C2 n0 p0")
    return lump_wiring.lumped_netlist((CASES / "cell.spice").read_text(), extracted, "cell", "vss")


def test_pair_coupling_counts_twice_and_other_coupling_once():
    caps = lumped(build())
    # p0: 2 to vss, 1.5 to n0 twice, 0.5 to a once
    assert caps["p0"] == pytest.approx(2 + 3 + 0.5)
    assert caps["n0"] == pytest.approx(3 + 3)
    assert caps["a"] == pytest.approx(0.5)


@pytest.mark.parametrize("net, other, share", [
    ("p0", "n0", 2.0), ("n0", "p0", 2.0), ("fp1", "fn1", 2.0), ("p2", "fn2", 2.0), ("fn2", "p2", 2.0),
    ("p0", "fp0", 0.0), ("fn3", "n3", 0.0), ("p0", "n1", 1.0), ("fp0", "p1", 1.0), ("p0", "tail0", 1.0)])
def test_share_follows_how_the_other_net_moves(net, other, share):
    assert lump_wiring.weight(net, other) == share


def test_pair_coupling_does_not_depend_on_the_order_of_its_nets():
    assert lumped(build("n0 p0")) == lumped(build("p0 n0"))


@pytest.mark.parametrize("net, other", [("p0", "xp00"), ("xp00", "p0"), ("n3", "xp31")])
def test_ring_to_switch_node_capacitor_stays_between_the_nets(net, other):
    assert lump_wiring.kept(net, other)


@pytest.mark.parametrize("net, other", [("p0", "n0"), ("xp00", "xp01"), ("xp00", "vss"), ("fp0", "xp00")])
def test_other_capacitors_are_lumped(net, other):
    assert not lump_wiring.kept(net, other)


def test_kept_capacitor_is_written_once_between_its_nets():
    text = build()
    assert re.search(r"^CW_p0_xp00 p0 xp00 0.750f$", text, re.M)
    assert lumped(text)["p0"] == pytest.approx(2 + 3 + 0.5)
    assert lumped(text)["xp00"] == pytest.approx(0.4)


def test_fingers_become_repeated_instances_without_the_kit_estimate():
    text = build()
    line = next(line for line in text.splitlines() if line.startswith("XM1 "))
    assert "ng=" not in line
    for item in ("w=2.5u", "l=1u", "ad=0.5p", "as=0.75p", "pd=5u", "ps=6u", "m=4", "pre_layout=0"):
        assert item in line.split("$")[0].split()
    assert line.endswith("$ a sink")
    single = next(line for line in text.splitlines() if line.startswith("XM2 "))
    assert single.split() == "XM2 xp00 a vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0".split()


def test_other_devices_are_left_as_they_are():
    text = build()
    assert "XR1 p0 vss vss rppd w=1u l=1u\n" in text
    assert "XC1 p0 xp00 cap_cmim w=1u l=1u\n" in text


@pytest.mark.parametrize("line", [
    "XM1 d g s b sg13_hv_nmos w=10u l=1u ng=2 m=2",
    "XM1 d g s b sg13_hv_nmos w=10u l=1u pre_layout=1",
    "XM1 d g s b sg13_hv_nmos w=10u l=1u ng",
    "XM1 d g s b sg13_hv_nmos w=10q l=1u ng=2"])
def test_unreadable_or_already_extracted_transistor_fails(line):
    with pytest.raises(lump_wiring.WiringError):
        lump_wiring.as_extracted(line)


def test_unnamed_nets_are_listed_and_left_out():
    text = build()
    assert "* not in the schematic: net_1_2 0.250 fF" in text
    assert "CW_net_1_2" not in text


def test_wiring_goes_inside_the_subcircuit():
    text = build()
    assert text.index("CW_p0") < text.index(".ends cell")


def test_kit_cells_are_copied_under_names_of_their_own():
    text = lump_wiring.own_kit_cells(build(), (CASES / "library.spice").read_text(), "cell_")
    assert "XI1 a p0 vdd vss cell_sg13g2_inv_1" in text
    assert ".subckt cell_sg13g2_inv_1 Y A VDD VSS" in text
    assert not re.search(r"(?<!cell_)sg13g2_inv_1", text)


def test_missing_kit_cell_fails():
    with pytest.raises(lump_wiring.WiringError):
        lump_wiring.own_kit_cells(build(), "* empty library\n", "cell_")


def test_garbled_or_empty_extraction_fails():
    schematic = (CASES / "cell.spice").read_text()
    with pytest.raises(lump_wiring.WiringError):
        lump_wiring.lumped_netlist(schematic, (CASES / "garbled.spice").read_text(), "cell", "vss")
    with pytest.raises(lump_wiring.WiringError):
        lump_wiring.lumped_netlist(schematic, "* no capacitors\n", "cell", "vss")


def test_missing_file_fails_with_a_message(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "lump_wiring.py"),
                             str(CASES / "cell.spice"), str(tmp_path / "none.spice"), "cell", "vss",
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "lump_wiring" in result.stderr
    assert not (tmp_path / "out.spice").exists()
