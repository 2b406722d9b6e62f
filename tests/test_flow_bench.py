# ==============================================================================
# test_flow_bench.py       flow bench's report readers
# ==============================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

STA = (CASES / "flow_sta.txt").read_text()


def swap_corners(text):
    for check in ("setup", "hold"):
        text = (text.replace(f"== {check} slow", "== swapped")
                    .replace(f"== {check} fast", f"== {check} slow")
                    .replace("== swapped", f"== {check} fast"))
    return text


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_slack_is_the_worst_group_of_each_report():
    slack = flow.read_slack(STA)
    assert slack["setup", "slow"] == pytest.approx(0.731, abs=1e-9)
    assert slack["setup", "fast"] == pytest.approx(4.377, abs=1e-9)
    assert slack["hold", "slow"] == pytest.approx(0.262, abs=1e-9)
    assert slack["hold", "fast"] == pytest.approx(-0.043, abs=1e-9)


def test_worse_corner_is_taken_in_either_order():
    for text in (STA, swap_corners(STA)):
        slack = flow.read_slack(text)
        assert flow.worst(slack, "setup") == pytest.approx(0.731, abs=1e-9)
        assert flow.worst(slack, "hold") == pytest.approx(-0.043, abs=1e-9)
    swapped = flow.read_slack(swap_corners(STA))
    assert swapped["setup", "fast"] == pytest.approx(0.731, abs=1e-9)
    assert swapped["hold", "slow"] == pytest.approx(-0.043, abs=1e-9)


def test_missing_section_fails():
    text = STA.replace("== hold fast", "== hold typical")
    with pytest.raises(FlowError, match="hold fast"):
        flow.read_slack(text)


def test_output_cut_short_fails():
    with pytest.raises(FlowError, match="end"):
        flow.read_slack(STA.split("== cells")[0])


@pytest.mark.parametrize("garbled", ["0.7x1", "INF", ""])
def test_garbled_slack_line_fails(garbled):
    text = STA.replace("ref_clk                                0.731",
                       f"ref_clk                                {garbled}")
    with pytest.raises(FlowError, match="unparsed slack line"):
        flow.read_slack(text)


def test_empty_report_fails():
    text = STA.replace("asynchronous                           5.512\n", "") \
              .replace("div_clk                                6.204\n", "") \
              .replace("ref_clk                                0.731\n", "No paths found.\n")
    with pytest.raises(FlowError):
        flow.read_slack(text)


# ------------------------------------------------------------------------------
# Cells, violations and CPU
# ------------------------------------------------------------------------------

def test_cells_and_area():
    assert flow.read_cells(STA) == (9412, pytest.approx(126340.6))


def test_missing_cell_count_fails():
    with pytest.raises(FlowError, match="cell"):
        flow.read_cells(STA.replace("cells 9412 area_um2 126340.6\n", ""))


def test_router_violations():
    assert flow.read_violations(CASES / "flow_route.json") == 3


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        flow.read_violations(tmp_path / "5_2_route.json")
    partial = tmp_path / "partial.json"
    partial.write_text('{"detailedroute__route__wirelength": 412876}')
    with pytest.raises(FlowError, match="drc_errors"):
        flow.read_violations(partial)
    partial.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowError, match="not JSON"):
        flow.read_violations(partial)


def test_flow_cpu_and_wall_time():
    cpu, wall = flow.read_time(CASES / "flow_time.log")
    assert cpu == pytest.approx(632.45)
    assert wall == pytest.approx(581.52)


def test_failed_flow_in_time_log_fails(tmp_path):
    log = tmp_path / "time.log"
    log.write_text((CASES / "flow_time.log").read_text()
                   .replace("Exit status: 0", "Exit status: 2"))
    with pytest.raises(FlowError, match="status 2"):
        flow.read_time(log)
    log.write_text("Command terminated by signal 9\n")
    with pytest.raises(FlowError, match="unparsed"):
        flow.read_time(log)


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------

def test_bench_fails_without_the_flow(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path / "run"), FLOW_HOME=str(tmp_path / "absent"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")],
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "flow:" in result.stderr
    assert "slack" not in result.stdout
