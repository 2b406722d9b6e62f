# ==============================================================================
# test_vce.py              HBT search and largest Vce, known answers
# ==============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vce  # noqa: E402
from measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

LEAF = """
.subckt pair inp inn outp outn vdda vss
XQA   outn  inp  tail vss npn13G2 Nx=1   $ pair
XQB   outp  inn
+ tail vss npn13G2 Nx=1
* XQZ outp inn tail vss npn13G2 Nx=1
XR    vdda  outp vss rppd w=1u l={2*lr}
.ends pair
"""

RING = """
.subckt ring_core p n vdda vss
XQR   vdda  p    f    vss npn13G2 Nx=1
.ends ring_core
"""

TOP = """
.subckt top a b c d vdda vss
Xbuf  a b c d vdda vss pair
Xosc  a b vdda vss ring_core
Xnest a b c d vdda vss wrap
.ends top
.subckt wrap i1 i2 o1 o2 sup gnd
Xin   i1 i2 o1 o2 sup gnd pair
.ends wrap
"""

NETS = ["a", "b", "c", "d", "vdda", "0"]


def found():
    return vce.top_hbts([LEAF, RING, TOP], "xtop", "top", NETS)


def test_every_hbt_is_found_with_its_nets():
    hbts = {hbt["device"]: hbt for hbt in found()}
    assert sorted(hbts) == ["xtop.xbuf.xqa", "xtop.xbuf.xqb", "xtop.xnest.xin.xqa",
                            "xtop.xnest.xin.xqb", "xtop.xosc.xqr"]
    assert hbts["xtop.xbuf.xqa"]["collector"] == "d"
    assert hbts["xtop.xbuf.xqb"]["collector"] == "c"
    assert hbts["xtop.xbuf.xqb"]["emitter"] == "xtop.xbuf.tail"
    assert hbts["xtop.xnest.xin.xqa"]["emitter"] == "xtop.xnest.xin.tail"
    assert hbts["xtop.xosc.xqr"]["collector"] == "vdda"
    assert hbts["xtop.xosc.xqr"]["cells"] == ["ring_core", "top"]
    assert hbts["xtop.xnest.xin.xqa"]["cells"] == ["pair", "wrap", "top"]


def test_a_new_hbt_is_covered():
    extra = LEAF.replace(".ends pair", "XQN outp outn tail vss npn13G2 Nx=1\n.ends pair")
    hbts = vce.top_hbts([extra, RING, TOP], "xtop", "top", NETS)
    assert "xtop.xbuf.xqn" in {hbt["device"] for hbt in hbts}


def test_the_project_netlists_hold_every_block():
    texts = [path.read_text() for path in sorted((ROOT / "circuits").glob("*.spice"))]
    hbts = vce.top_hbts(texts, "xtop", "pll_top", vce.TOP_NETS)
    cells = {hbt["cells"][0] for hbt in hbts}
    assert {"ring_core", "aux_buf", "aux_load", "cml_div2", "cml2cmos", "spine_drv",
            "bias"} <= cells
    assert all(hbt["cells"][-1] == "pll_top" for hbt in hbts)


@pytest.mark.parametrize("text, message", [
    (".subckt top a b c d vdda vss\nXbuf a b c d vdda vss pair\n", "no .ends"),
    (".ends top\n", ".ends with no"),
    (".subckt top a b c d vdda vss\nXbuf a b pair\n.ends top\n", "ports"),
    (".subckt top a b c d vdda vss\nXq a b c vss npn13G2v Nx=1\n.ends top\n", "no Vce limit"),
    (".subckt top a b c d vdda vss\nXq a b c npn13G2 Nx=1\n.ends top\n", "expected 4"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        vce.top_hbts([LEAF, RING, text], "xtop", "top", NETS)


def test_a_missing_top_or_no_hbt_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        vce.top_hbts([LEAF], "xtop", "top", NETS)
    with pytest.raises(MeasureError, match="no npn13G2"):
        vce.top_hbts([".subckt top a b\nXR a b 0 rppd w=1u l=1u\n.ends top\n"],
                     "xtop", "top", ["a", "b"])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

TIME = np.linspace(0.0, 1e-9, 101)


def waves(outn=2.5, tail=1.0, swing=0.0):
    """Node voltages of `found()`'s nets; xbuf.xqa sees outn - tail plus a sine."""
    ripple = swing * np.sin(2 * np.pi * 3e9 * TIME)
    flat = np.ones_like(TIME)
    return {"time": TIME, "v(a)": 2.0 * flat, "v(b)": 2.0 * flat, "v(c)": 2.0 * flat,
            "v(d)": outn * flat + ripple, "v(vdda)": 2.5 * flat,
            "v(xtop.xbuf.tail)": tail * flat, "v(xtop.xnest.xin.tail)": 1.2 * flat,
            "v(xtop.xosc.f)": 1.7 * flat}


def test_known_largest_vce_and_its_device():
    figures = vce.vce_figures(waves(outn=2.0, swing=0.3), found())
    # xbuf.xqa: 2.0 + 0.3 - 1.0 peaks at 1.3 V; the ring follower holds 0.8 V
    value, device = figures["all"]
    assert value == pytest.approx(1.3, abs=2e-3)
    assert device == "xtop.xbuf.xqa"
    assert figures["ring_core"][0] == pytest.approx(0.8)
    assert figures["pair"][0] == pytest.approx(1.3, abs=2e-3)


def test_the_ring_is_left_out_of_the_outside_figure():
    data = waves(outn=2.0)
    data["v(xtop.xosc.f)"] = 0.2 * np.ones_like(TIME)
    figures = vce.vce_figures(data, found())
    assert figures["all"] == (pytest.approx(2.3), "xtop.xosc.xqr")
    assert figures["outside_ring"] == (pytest.approx(1.0), "xtop.xbuf.xqa")


@pytest.mark.parametrize("first, second", [(1.30, 1.45), (1.45, 1.30)])
def test_unequal_devices_in_both_orders(first, second):
    # both pairs hang on d at 2.5 V, their tails set the two Vce
    data = waves(outn=2.5, tail=2.5 - first)
    data["v(xtop.xnest.xin.tail)"] = (2.5 - second) * np.ones_like(TIME)
    value, device = vce.vce_figures(data, found())["outside_ring"]
    assert value == pytest.approx(max(first, second))
    assert device == ("xtop.xbuf.xqa" if first > second else "xtop.xnest.xin.xqa")


def test_a_swapped_collector_and_emitter_reads_negative():
    hbts = [hbt for hbt in found() if hbt["device"] == "xtop.xbuf.xqa"]
    swapped = [dict(hbts[0], collector=hbts[0]["emitter"], emitter=hbts[0]["collector"])]
    data = waves(outn=2.4)
    assert vce.vce_figures(data, hbts)["all"] == (pytest.approx(1.4), "xtop.xbuf.xqa")
    assert vce.vce_figures(data, swapped)["all"] == (pytest.approx(-1.4), "xtop.xbuf.xqa")


def test_the_oscillation_window_drops_the_start():
    data = waves(outn=2.0)
    data["v(d)"] = np.where(TIME < 0.5e-9, 2.6, 2.0)
    assert vce.vce_figures(data, found())["pair"][0] == pytest.approx(1.6)
    late = vce.window(data, 0.5e-9)
    assert vce.vce_figures(late, found())["pair"][0] == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="fewer than two"):
        vce.window(data, 2e-9)


def test_a_missing_vector_fails():
    data = waves()
    del data["v(xtop.xbuf.tail)"]
    with pytest.raises(MeasureError, match="no vector"):
        vce.vce_figures(data, found())


def test_a_nan_fails():
    data = waves()
    data["v(d)"] = data["v(d)"].copy()
    data["v(d)"][5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        vce.vce_figures(data, found())


# ------------------------------------------------------------------------------
# Kit warnings
# ------------------------------------------------------------------------------

WARNING = ("Instance: q.xtop.xbuf.xqa.qnpn13g2 Model: xtop.xbuf.xqa:npn13g2_nx_vbic "
           "Time: 0 |Vce|={volts} has exceeded Vce_max=1.6\n")


def test_a_kit_warning_at_the_measured_vce_passes():
    warnings = vce.kit_warnings("noise\n" + WARNING.format(volts="1.7"))
    assert warnings == [("xtop.xbuf.xqa", "vce", 1.7)]
    vce.check_warnings(warnings, waves(outn=2.7), found())


def test_a_kit_warning_above_the_measured_vce_fails():
    warnings = vce.kit_warnings(WARNING.format(volts="1.9"))
    with pytest.raises(MeasureError, match="above"):
        vce.check_warnings(warnings, waves(outn=2.7), found())


def test_a_reverse_biased_hbt_fails():
    # collector 1.0 V below the emitter: the forward figure is negative
    warnings = vce.kit_warnings(WARNING.format(volts="1.7"))
    data = waves(outn=0.3, tail=2.0)
    with pytest.raises(MeasureError, match="reverse"):
        vce.check_warnings(warnings, data, found())


def test_a_kit_warning_on_an_unlisted_device_fails():
    text = WARNING.format(volts="1.7").replace("xtop.xbuf.xqa", "xtop.xbuf.xqz")
    with pytest.raises(MeasureError, match="do not list"):
        vce.check_warnings(vce.kit_warnings(text), waves(outn=2.7), found())


def test_a_garbled_kit_warning_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        vce.kit_warnings(WARNING.format(volts="1.7.3"))


# ------------------------------------------------------------------------------
# Waveform files and the script
# ------------------------------------------------------------------------------

def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(str(v) for v in row)
                                                         for row in rows) + "\n")


def test_groups_merge_on_one_time_axis(tmp_path):
    write(tmp_path / "a.dat", ["time", "v(a)"], [[0, 1], [1e-9, 2]])
    write(tmp_path / "b.dat", ["time", "v(b)"], [[0, 3], [1e-9, 4]])
    data = vce.read_groups([tmp_path / "a.dat", tmp_path / "b.dat"])
    assert list(data["v(b)"]) == [3, 4]


def test_groups_on_different_time_axes_fail(tmp_path):
    write(tmp_path / "a.dat", ["time", "v(a)"], [[0, 1], [1e-9, 2]])
    write(tmp_path / "b.dat", ["time", "v(b)"], [[0, 3], [2e-9, 4]])
    with pytest.raises(MeasureError, match="time axis"):
        vce.read_groups([tmp_path / "a.dat", tmp_path / "b.dat"])


def test_a_missing_or_garbled_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        vce.read_groups([tmp_path / "none.dat"])
    (tmp_path / "bad.dat").write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(MeasureError, match="cannot read"):
        vce.read_groups([tmp_path / "bad.dat"])


def test_the_script_fails_outside_signoff(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "vce.py")], cwd=tmp_path,
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_CORNER is not set" in result.stderr


def test_the_script_fails_on_a_missing_netlist(tmp_path):
    env = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "vce.py")], cwd=tmp_path,
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing input file" in result.stderr


def test_included_netlist_is_read_with_the_text(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt ring x vss\nXQ1 x x vss vss npn13G2 Nx=1\n.ends ring\n")
    text = '* cells\n.include "' + str(tmp_path / "cell.spice") + '"\n.subckt top a vss\nX1 a vss ring\n.ends top\n'
    cells = vce.read_subcircuits([vce.with_includes(text)])
    assert set(cells) == {"ring", "top"}
    assert cells["ring"]["instances"][0][2] == "npn13g2"


def test_missing_included_netlist_fails(tmp_path):
    with pytest.raises(vce.MeasureError):
        vce.with_includes('.include "' + str(tmp_path / "none.spice") + '"\n')
