#!/usr/bin/env python3
# ==============================================================================
# flow.py                  routed slack and violations of the logic
# ==============================================================================
"""Runs flow/run.sh in the bench's folder, then reads each corner's slack on
the final layout, the router's violations and the flow's CPU for signoff."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "benches" / "flow_sta.tcl"
DESIGN = "ihp-sg13g2/arnica_logic"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DRC_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def sections(text):
    """Splits the STA script's output at its '== NAME' lines."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise FlowError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise FlowError("the STA output stops before its end")
    return found


def parse_slack_table(lines):
    """Slack by path group from one slack_only report."""
    groups = {}
    body = [line for line in lines if line.strip()]
    if len(body) < 3 or body[0].split() != ["Group", "Slack"] or set(body[1]) != {"-"}:
        raise FlowError(f"not a slack_only report: {body[:2]}")
    for line in body[2:]:
        match = re.fullmatch(r"\s*(\S+)\s+(-?\d+(?:\.\d+)?)\s*", line)
        if match is None:
            raise FlowError(f"unparsed slack line: '{line}'")
        groups[match[1]] = float(match[2])
    return groups


def read_slack(text):
    """Worst slack in ns for each check and corner: {(check, corner): slack}."""
    found = sections(text)
    slack = {}
    for check in CHECKS:
        for corner in CORNERS:
            name = f"{check} {corner}"
            if name not in found:
                raise FlowError(f"no '{name}' section in the STA output")
            slack[check, corner] = min(parse_slack_table(found[name]).values())
    return slack


def read_cells(text):
    found = sections(text)
    lines = [line for line in found.get("cells", []) if line.strip()]
    if len(lines) != 1:
        raise FlowError("no cell count in the STA output")
    match = re.fullmatch(r"cells (\d+) area_um2 (\d+(?:\.\d+)?)", lines[0].strip())
    if match is None or int(match[1]) == 0:
        raise FlowError(f"unparsed cell line: '{lines[0]}'")
    return int(match[1]), float(match[2])


def worst(slack, check):
    return min(slack[check, corner] for corner in CORNERS)


def read_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    value = metrics.get(DRC_KEY)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"no {DRC_KEY} count in {path}")
    return value


def read_time(path):
    """CPU and wall seconds from GNU time's -v log."""
    text = read_text(path)
    fields = dict(line.strip().split(": ", 1) for line in text.splitlines()
                  if ": " in line)
    try:
        user = float(fields["User time (seconds)"])
        system = float(fields["System time (seconds)"])
        wall = fields["Elapsed (wall clock) time (h:mm:ss or m:ss)"]
        status = int(fields["Exit status"])
    except (KeyError, ValueError) as error:
        raise FlowError(f"unparsed time log {path}: {error}") from None
    seconds = 0.0
    for part in wall.split(":"):
        seconds = 60 * seconds + float(part)
    if status != 0:
        raise FlowError(f"the flow exited with status {status}")
    return user + system, seconds


# ------------------------------------------------------------------------------
# Flow and STA
# ------------------------------------------------------------------------------

def flow_setting(name):
    result = subprocess.run(
        ["make", "-s", "--no-print-directory", "-C", os.environ["FLOW_HOME"],
         f"DESIGN_CONFIG={CONFIG}", f"print-{name}"],
        capture_output=True, text=True, timeout=120)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: "):
            value = line.split(": ", 1)[1].split()
            if value and all(Path(item).is_file() for item in value):
                return value
    raise FlowError(f"the flow gives no readable {name}")


def run_sta(work, results):
    environment = dict(os.environ,
                       FLOW_SLOW_LIBS=" ".join(flow_setting("SLOW_LIB_FILES")),
                       FLOW_FAST_LIBS=" ".join(flow_setting("FAST_LIB_FILES")),
                       FLOW_RESULTS=str(results))
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name} in {results}")
    log = work / "sta.log"
    result = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
        env=environment, capture_output=True, text=True, timeout=600)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenROAD stopped with status {result.returncode}; see {log}")
    return result.stdout


def main():
    os.environ.setdefault("FLOW_HOME", "/opt/orfs/flow")
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    marker = work / "variant"
    marker.unlink(missing_ok=True)
    # the flow has only to end before the loop bench's chain, whose runs keep
    # the normal priority (benches/spice_run.py, Priority)
    result = subprocess.run(["nice", "-n", str(spice_run.BACKGROUND), "bash", str(RUN_SCRIPT), str(work)])
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh stopped with status {result.returncode}")
    variant = read_text(marker).strip()
    if not variant:
        raise FlowError("flow/run.sh named no variant")

    results = work / "results" / DESIGN / variant
    cpu, wall = read_time(work / f"time_{variant}.log")
    violations = read_violations(work / "logs" / DESIGN / variant / "5_2_route.json")
    report = run_sta(work, results)
    slack = read_slack(report)
    cells, area = read_cells(report)

    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slack[check, corner]:.3f}")
    print(f"setup_slack_ns = {worst(slack, 'setup'):.3f}")
    print(f"hold_slack_ns = {worst(slack, 'hold'):.3f}")
    print(f"violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")
    print(f"variant: {variant}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, subprocess.TimeoutExpired, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
