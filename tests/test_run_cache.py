# ==============================================================================
# test_run_cache.py        store of ngspice runs: keys, read-back, bad entries
# ==============================================================================
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import run_cache  # noqa: E402
import spice_run  # noqa: E402
from measure import MeasureError  # noqa: E402

CELLS = """* the cells of bench {bench}
.subckt stage in out vdd vss
R1 in out 1k
C1 out vss {cap}
.ends stage
.subckt pair in out vdd vss
X1 in mid vdd vss stage
X2 mid out vdd vss stage
.ends pair
.subckt spare in out vdd vss
R1 in out {spare}
.ends spare
"""

DECK = """bench {name}
.include {folder}/header.spice
.include {folder}/cells.spice
Vin in 0 pulse(0 1 0 10p 10p 1n 2n)
Xdut in out vdd 0 pair
.control
tran 1p 4n
wrdata {name}.dat v(out)
.endc
.end
"""


def make_folder(path, bench="model", cap="10f", spare="2k", header="* tt\n.temp 27\n"):
    path.mkdir(parents=True, exist_ok=True)
    (path / "header.spice").write_text(header)
    (path / "cells.spice").write_text(CELLS.format(bench=bench, cap=cap, spare=spare))
    (path / ".spiceinit").write_text("set num_threads=1\n")
    return path


def deck(folder, name="ring"):
    return DECK.format(folder=folder, name=name)


# ------------------------------------------------------------------------------
# Key
# ------------------------------------------------------------------------------

def test_same_inputs_in_two_folders_share_a_key(tmp_path):
    # the bench's name is a comment and the paths differ: the same run
    one = make_folder(tmp_path / "model", bench="model")
    two = make_folder(tmp_path / "loop", bench="loop")
    assert run_cache.key(deck(one), one) == run_cache.key(deck(two), two)


def test_a_reached_subcircuit_changes_the_key(tmp_path):
    one = make_folder(tmp_path / "a", cap="10f")
    two = make_folder(tmp_path / "b", cap="20f")
    assert run_cache.key(deck(one), one) != run_cache.key(deck(two), two)


def test_an_unreached_subcircuit_leaves_the_key(tmp_path):
    one = make_folder(tmp_path / "a", spare="2k")
    two = make_folder(tmp_path / "b", spare="3k")
    assert run_cache.key(deck(one), one) == run_cache.key(deck(two), two)


def test_header_control_and_spiceinit_change_the_key(tmp_path):
    base = make_folder(tmp_path / "a")
    keys = {run_cache.key(deck(base), base)}
    other = make_folder(tmp_path / "b", header="* ff\n.temp -40\n")
    keys.add(run_cache.key(deck(other), other))
    keys.add(run_cache.key(deck(base).replace("tran 1p 4n", "tran 1p 5n"), base))
    init = make_folder(tmp_path / "c")
    (init / ".spiceinit").write_text("set num_threads=2\n")
    keys.add(run_cache.key(deck(init), init))
    assert len(keys) == 4


def test_a_nested_include_and_a_named_file_are_read(tmp_path):
    folder = make_folder(tmp_path / "a")
    inner = tmp_path / "inner.spice"
    inner.write_text(".param w=1u\n")
    (folder / "header.spice").write_text(f"* tt\n.include {inner}\n")
    data = folder / "source.txt"
    data.write_text("0 0\n1n 1\n")
    text = deck(folder).replace("pulse(0 1 0 10p 10p 1n 2n)", "pwl file=source.txt")
    first = run_cache.key(text, folder)
    inner.write_text(".param w=2u\n")
    second = run_cache.key(text, folder)
    data.write_text("0 0\n1n 2\n")
    third = run_cache.key(text, folder)
    assert len({first, second, third}) == 3


def test_an_output_of_an_earlier_run_leaves_the_key(tmp_path):
    folder = make_folder(tmp_path / "a")
    first = run_cache.key(deck(folder), folder)
    (folder / "ring.dat").write_text("stale\n")
    assert run_cache.key(deck(folder), folder) == first


def test_a_missing_include_fails(tmp_path):
    folder = make_folder(tmp_path / "a")
    (folder / "cells.spice").unlink()
    with pytest.raises(run_cache.CacheError, match="not a file"):
        run_cache.key(deck(folder), folder)


def test_a_subcircuit_without_ends_fails(tmp_path):
    folder = make_folder(tmp_path / "a")
    (folder / "cells.spice").write_text(".subckt stage in out\nR1 in out 1k\n")
    with pytest.raises(run_cache.CacheError, match="no .ends"):
        run_cache.key(deck(folder), folder)


# ------------------------------------------------------------------------------
# Store
# ------------------------------------------------------------------------------

class Simulator:
    """Stands in for ngspice: writes the run's data file and returns a log."""

    def __init__(self, folder, name="ring", cpu=12.5, pause=0.0, fails=False):
        self.folder, self.name, self.cpu, self.pause, self.fails = folder, name, cpu, pause, fails
        self.calls = 0

    def __call__(self):
        self.calls += 1
        time.sleep(self.pause)
        if self.fails:
            raise MeasureError(f"{self.name}: ngspice failed")
        (self.folder / f"{self.name}.dat").write_text("0 1\n1e-9 2\n")
        return f"figure = {self.calls}\n", self.cpu


@pytest.fixture
def store(tmp_path, monkeypatch):
    place = tmp_path / "store"
    monkeypatch.setenv("ARNICA_SPICE_CACHE", str(place))
    return place


def test_a_second_run_reads_the_first_back(tmp_path, store):
    one = make_folder(tmp_path / "model")
    two = make_folder(tmp_path / "loop", bench="loop")
    first = Simulator(one)
    assert run_cache.cached(one, "ring", deck(one), first) == ("figure = 1\n", 12.5, False)
    second = Simulator(two, cpu=99.0)
    assert run_cache.cached(two, "ring", deck(two), second) == ("figure = 1\n", 12.5, True)
    assert second.calls == 0
    assert (two / "ring.dat").read_text() == "0 1\n1e-9 2\n"
    assert (two / "ring.log").read_text() == "figure = 1\n"


def test_changed_inputs_simulate_again(tmp_path, store):
    one = make_folder(tmp_path / "a", cap="10f")
    two = make_folder(tmp_path / "b", cap="11f")
    run_cache.cached(one, "ring", deck(one), Simulator(one))
    again = Simulator(two)
    assert run_cache.cached(two, "ring", deck(two), again)[2] is False
    assert again.calls == 1


def test_a_failed_run_is_not_kept(tmp_path, store):
    folder = make_folder(tmp_path / "a")
    with pytest.raises(MeasureError):
        run_cache.cached(folder, "ring", deck(folder), Simulator(folder, fails=True))
    again = Simulator(folder)
    assert run_cache.cached(folder, "ring", deck(folder), again)[2] is False
    assert again.calls == 1


@pytest.mark.parametrize("damage", ["manifest", "file", "log"])
def test_a_damaged_entry_is_simulated_again(tmp_path, store, capsys, damage):
    one = make_folder(tmp_path / "a")
    run_cache.cached(one, "ring", deck(one), Simulator(one))
    entry = next(path for path in store.glob("??/*") if path.is_dir())
    {"manifest": lambda: (entry / "manifest.json").write_text("{not json"),
     "file": lambda: (entry / "files" / "ring.dat").unlink(),
     "log": lambda: (entry / "run.log").unlink()}[damage]()
    two = make_folder(tmp_path / "b")
    again = Simulator(two, cpu=3.0)
    assert run_cache.cached(two, "ring", deck(two), again) == ("figure = 1\n", 3.0, False)
    assert again.calls == 1
    assert "cannot be read" in capsys.readouterr().out


def test_two_runs_of_one_key_simulate_once(tmp_path, store):
    one = make_folder(tmp_path / "a")
    two = make_folder(tmp_path / "b")
    sims = [Simulator(one, pause=0.5), Simulator(two, pause=0.5)]
    results = [None, None]

    def go(k, folder):
        results[k] = run_cache.cached(folder, "ring", deck(folder), sims[k])

    threads = [threading.Thread(target=go, args=(k, f)) for k, f in enumerate((one, two))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert sims[0].calls + sims[1].calls == 1
    assert sorted(result[2] for result in results) == [False, True]


def test_off_simulates_every_time(tmp_path, monkeypatch):
    monkeypatch.setenv("ARNICA_SPICE_CACHE", "off")
    folder = make_folder(tmp_path / "a")
    sim = Simulator(folder)
    run_cache.cached(folder, "ring", deck(folder), sim)
    run_cache.cached(folder, "ring", deck(folder), sim)
    assert sim.calls == 2


# ------------------------------------------------------------------------------
# spice_run.run: a co-simulated deck always runs
# ------------------------------------------------------------------------------

def fake_child(calls):
    def child(command, folder, out, name, timeout_s=0):
        calls.append(name)
        out.write("value = 1\n")
        return 0, 4.0
    return child


@pytest.mark.parametrize("body, runs", [("R1 a 0 1k", 1), (".model logic d_cosim simulation=\"ivlng\"", 2)])
def test_run_reads_back_a_plain_deck_only(tmp_path, store, monkeypatch, body, runs):
    calls = []
    monkeypatch.setattr(spice_run, "child", fake_child(calls))
    monkeypatch.setattr(spice_run, "REUSED", {})
    folder = make_folder(tmp_path / "a")
    for _ in range(2):
        output, cpu = spice_run.run(folder, "ring", folder / "header.spice",
                                    folder / "cells.spice", body, "op")
        assert output == "value = 1\n" and cpu == 4.0
    assert len(calls) == runs
    assert spice_run.REUSED == ({"ring": 4.0} if runs == 1 else {})
