#!/usr/bin/env python3
# ==============================================================================
# logic.py                 self-checking logic bench around the plant
# ==============================================================================
"""Builds arnica_logic with its bench top in Icarus, runs the cocotb cases of
benches/logic_cases.py and prints the figures for signoff."""

import json
import os
import resource
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = ROOT / "rtl_tb" / "logic_bench_top.sv"
CASE_COUNT = 18


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the path")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        fail(f"cocotb is not installed: {error}")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "logic_results.json"
    if results.exists():
        results.unlink()

    runner = get_runner("icarus")
    runner.build(sources=[*RTL, TOP], hdl_toplevel="logic_bench_top",
                 build_dir=work / "sim_build", build_args=["-Wall"], always=True,
                 log_file=work / "build.log")
    python_path = os.pathsep.join([str(ROOT / "benches"), str(ROOT / "model"),
                                   os.environ.get("PYTHONPATH", "")])
    os.environ["PYTHONPATH"] = python_path
    # A crashed case leaves the results short, which is judged below.
    try:
        runner.test(test_module="logic_cases", hdl_toplevel="logic_bench_top",
                    build_dir=work / "sim_build", test_dir=work,
                    extra_env={"LOGIC_RESULTS": str(results), "PYTHONPATH": python_path,
                               "LOGIC_CASES": os.environ.get("LOGIC_CASES", ""),
                               "LOGIC_PLANTS": os.environ.get("LOGIC_PLANTS", "")},
                    log_file=work / "test.log")
    except (SystemExit, Exception) as error:
        print(f"logic: the cocotb run stopped: {error}", file=sys.stderr)

    if not results.is_file():
        fail(f"the cocotb run wrote no results; see {work / 'test.log'}")
    report = json.loads(results.read_text())
    chosen = [name for name in os.environ.get("LOGIC_CASES", "").split(",") if name]
    wanted = len(chosen) if chosen else CASE_COUNT
    cases = report["cases"]
    if "cycles" not in report or len(cases) != wanted:
        fail(f"{len(cases)} of {wanted} cases finished; see {work / 'test.log'}")

    failures = report["reset"]["failures"]
    for message in report["reset"]["messages"]:
        print(f"miss reset: {message}")
    for case in cases:
        verdict = "pass" if case["failures"] == 0 else "MISS"
        print(f"case {case['name']:16s} {verdict}  cycles {case['cycles']:7d}  "
              f"{json.dumps(case['details'])}")
        for message in case["messages"]:
            print(f"miss {case['name']}: {message}")
        failures += case["failures"]

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"reference_cycles = {report.get('cycles', 0)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"unknown_outputs = {report['reset']['unknown_outputs']}")
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
