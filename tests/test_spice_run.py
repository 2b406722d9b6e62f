# ==============================================================================
# test_spice_run.py        child runs, their CPU time and runs side by side
# ==============================================================================
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice_run  # noqa: E402
from measure import MeasureError  # noqa: E402


def burn(seconds):
    """A command that spends `seconds` of its own user CPU time and exits."""
    return [sys.executable, "-c",
            "import resource\n"
            f"while resource.getrusage(resource.RUSAGE_SELF).ru_utime < {seconds}:\n"
            "    sum(range(100000))"]


def run_child(folder, command, **options):
    with open(folder / "out.log", "a") as out:
        return spice_run.child(command, folder, out, "test", **options)


# ------------------------------------------------------------------------------
# One child
# ------------------------------------------------------------------------------

def test_child_reads_its_own_cpu_time(tmp_path):
    code, cpu = run_child(tmp_path, burn(0.4))
    assert code == 0
    assert 0.35 < cpu < 0.65


def test_child_gives_its_exit_code(tmp_path):
    code, _ = run_child(tmp_path, [sys.executable, "-c", "raise SystemExit(3)"])
    assert code == 3


def test_child_past_its_time_fails(tmp_path):
    start = time.monotonic()
    with pytest.raises(MeasureError, match="ran past"):
        run_child(tmp_path, ["sleep", "30"], timeout_s=0.5)
    assert time.monotonic() - start < 10


def test_missing_command_fails(tmp_path):
    with pytest.raises(OSError):
        run_child(tmp_path, [str(tmp_path / "no_such_simulator")])


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

def test_overlapping_children_each_read_their_own_cpu(tmp_path):
    # read as the change in the process's children total, the longer run
    # would also count the shorter one that ended inside it
    long, short = spice_run.side_by_side(lambda: run_child(tmp_path, burn(0.6)),
                                         lambda: run_child(tmp_path, burn(0.4)))
    assert 0.55 < long[1] < 0.85
    assert 0.35 < short[1] < 0.6
    short, long = spice_run.side_by_side(lambda: run_child(tmp_path, burn(0.4)),
                                         lambda: run_child(tmp_path, burn(0.6)))
    assert 0.55 < long[1] < 0.85
    assert 0.35 < short[1] < 0.6


def test_results_keep_the_order_of_the_tasks():
    def late():
        time.sleep(0.3)
        return "late"

    assert spice_run.side_by_side(late, lambda: "early") == ["late", "early"]


def test_tasks_overlap():
    both = threading.Barrier(2, timeout=5)

    def meet(name):
        both.wait()
        return name

    assert spice_run.side_by_side(lambda: meet(1), lambda: meet(2)) == [1, 2]


def test_a_failed_task_fails_after_the_others_end():
    ended = threading.Event()

    def broken():
        raise MeasureError("no clean oscillation")

    def slow():
        time.sleep(0.3)
        ended.set()
        return 1

    with pytest.raises(MeasureError, match="no clean oscillation"):
        spice_run.side_by_side(broken, slow)
    assert ended.is_set()


# ------------------------------------------------------------------------------
# Priority: the loop bench's chain at the normal one, every other run lower
# ------------------------------------------------------------------------------

def niceness_of_child(folder):
    """The nice value that a child started now runs at."""
    (folder / "out.log").unlink(missing_ok=True)
    run_child(folder, [sys.executable, "-c", "import os; print(os.nice(0))"])
    return int((folder / "out.log").read_text().split()[-1])


def test_a_run_is_lower_unless_urgent(tmp_path):
    import os
    own = os.nice(0)
    lower = min(own + spice_run.BACKGROUND, 19)
    assert spice_run.BACKGROUND > 0
    assert niceness_of_child(tmp_path) == lower
    with spice_run.urgent():
        assert niceness_of_child(tmp_path) == own
        with spice_run.background():
            assert niceness_of_child(tmp_path) == lower
        assert niceness_of_child(tmp_path) == own
    assert niceness_of_child(tmp_path) == lower


def test_side_by_side_carries_the_callers_priority(tmp_path):
    import os
    own = os.nice(0)
    lower = min(own + spice_run.BACKGROUND, 19)
    folders = [tmp_path / name for name in ("a", "b")]
    for folder in folders:
        folder.mkdir()
    with spice_run.urgent():
        urgent, lowered = spice_run.side_by_side(
            lambda: niceness_of_child(folders[0]),
            spice_run.in_background(lambda: niceness_of_child(folders[1])))
    assert (urgent, lowered) == (own, lower)


def test_cpu_lines_leave_out_the_runs_read_back(monkeypatch, capsys):
    monkeypatch.setattr(spice_run, "REUSED", {"ring_scan": 120.0})
    spice_run.print_cpu({"ring_scan": 120.0, "isf": 30.5})
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["cpu_ring_scan_s = 120.0", "cpu_isf_s = 30.5", "cpu_s = 30.5",
                     "reused_runs = 1", "reused_cpu_s = 120"]
