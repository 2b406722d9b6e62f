# ==============================================================================
# spice_run.py             ngspice runs and deck pieces shared by the benches
# ==============================================================================
"""Helpers that every Python bench uses to build, run and read ngspice decks."""

import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, wait
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from measure import MeasureError, read_wrdata  # noqa: F401  (re-exported for the benches)
import run_cache

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# a guard against a hung ngspice only; signoff holds the bench to its minutes
TIMEOUT_S = 6 * 3600


def fail(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def bits(code, count):
    return [(code >> k) & 1 for k in range(count)]


def register_bits(name, value, count, node):
    """Static register outputs through the kit's buffers."""
    return "\n".join(f"V{name}{k} {name}{k}_src 0 {{vddl*{bit}}}\n"
                     f"XR{name}{k} {node}{k} {name}{k}_src vddl 0 sg13g2_buf_1"
                     for k, bit in enumerate(bits(value, count)))


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


BIAS = """
XBIAS ibcp ibgm ibring ibaux0 ibaux1 ibaux2 ibaux3 ibdiv0 ibdiv1 ibc2c
+ ibspine0 ibspine1 ibspine2 ibspine3 ibdum1 ibdum2 ibdum3 vdda 0 bias
"""

# copies of each block's input diode, for bias outputs whose block is left out
DIODES = {
    "ibcp":    "w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u",
    "ibdiv":   "w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u",
    "ibc2c":   "w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u",
    "ibaux":   "w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u",
    "ibspine": "w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u",
    "ibdum":   "w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u",
    "ibgm":    "w=10u l=1u ng=2 ad=1.7p as=3.8p pd=10.7u ps=21.5u",
    "ibring":  "w=200u l=4u ng=20 ad=34p as=41.8p pd=207u ps=228u",
}


def bias_diodes(nodes):
    return "\n".join(f"XMD_{node} {node} {node} 0 0 sg13_hv_nmos {DIODES[node.rstrip('0123')]}"
                     for node in nodes)


def gm_load():
    """ring_tune on vp, its tail and Gm gate lines loaded by their wires alone."""
    return """* ring_tune as the load on vp, on the bias's ibring
Xgm vp ibgm ibring gmsum gmnd gmngt gmgb vdda 0 ring_tune
Cgmngt gmngt 0 36f
Cgmgb gmgb 0 36f
Cgmnd gmnd 0 36f
Cgmsum gmsum 0 30f"""


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run(folder, name, header, netlist, body, control, title="bench"):
    """Write and run one deck in `folder`; its output and CPU seconds.

    A deck without co-simulation whose inputs equal those of a finished run
    takes that run's log and files from the store (benches/run_cache.py), and
    its CPU seconds are those of the run that made them.
    """
    deck = Path(folder) / f"{name}.sp"
    cells = Path(netlist).read_text()
    missing = [cell for cell in ("sg13g2_buf_1", "sg13g2_inv_1")
               if f".subckt {cell} " not in cells]
    kit_cells = f".include {STDCELLS}\n" if missing else ""
    text = (f"{title} {name}\n.include {header}\n.include {netlist}\n{kit_cells}{body}\n"
            f".control\nset num_threads=1\n{control}\n.endc\n.end\n")
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"

    def simulate():
        with open(log, "w") as out:
            returncode, cpu = child(["ngspice", "-b", deck.name], folder, out, name)
        output = log.read_text(errors="replace")
        if failed(returncode, output):
            raise MeasureError(f"{name}: ngspice failed, see {log}")
        return output, cpu

    if "d_cosim" in text.lower():
        return simulate()
    try:
        output, cpu, reused = run_cache.cached(folder, name, text, simulate)
    except run_cache.CacheError as error:
        raise MeasureError(f"{name}: {error}") from None
    if reused:
        with REUSED_LOCK:
            REUSED[name] = cpu
    return output, cpu


# runs of this bench read back from the store, with their CPU seconds
REUSED = {}
REUSED_LOCK = threading.Lock()


def print_reused():
    """How many of this bench's runs, and how many CPU seconds of them, came
    from the store."""
    print(f"reused_runs = {len(REUSED)}")
    print(f"reused_cpu_s = {sum(REUSED.values()):.0f}")


def print_cpu(cpu):
    """Each run's CPU seconds, the bench's own (the runs read back from the
    store cost it nothing) and those read back."""
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()) - sum(REUSED.values()):.1f}")
    print_reused()


# ------------------------------------------------------------------------------
# Priority
# ------------------------------------------------------------------------------
# On 8 cores the wall time of a sign-off run is the loop bench's chain at ff:
# the characterisation's ring, pump and detector runs, then the ring run, the
# start runs and the ten cycles, each waiting for the one before. Every other
# run (the settling runs, the noise runs, the pump's gain runs, the range,
# bank and drawn benches) only has to end before that chain does. So the
# runs of the chain keep the normal priority and every other ngspice run that
# a bench starts runs at a lower one; its CPU time is the same, and on a
# machine with a core to spare for each run nothing changes.

BACKGROUND = 5
_PRIORITY = threading.local()


def niceness():
    """The nice value of the runs that this thread starts."""
    return getattr(_PRIORITY, "nice", BACKGROUND)


@contextmanager
def priority(nice):
    """Runs started inside, also in tasks handed to side_by_side, take `nice`."""
    before = niceness()
    _PRIORITY.nice = nice
    try:
        yield
    finally:
        _PRIORITY.nice = before


def urgent():
    """The runs of the loop bench's chain (see above)."""
    return priority(0)


def background():
    return priority(BACKGROUND)


def in_background(task):
    """A task for side_by_side whose runs take the lower priority."""
    def run_task():
        with background():
            return task()
    return run_task


def child(command, folder, out, name, timeout_s=TIMEOUT_S):
    """Exit code and user CPU seconds of one command.

    Runs can overlap in one bench, so the CPU time is that child's own, read
    from wait4, and not the change in the process's total over the call.
    """
    # nice execs the command in its own process, so wait4 reads the command's
    # CPU; a missing command fails here, as it does without nice
    program, nice = command[0], niceness()
    if nice:
        found = shutil.which(program)
        if found is None:
            raise FileNotFoundError(f"no command {program}")
        command = ["nice", "-n", str(nice), found, *command[1:]]
    process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout_s, stop)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise MeasureError(f"{name}: {program} ran past {timeout_s} s")
    return process.returncode, usage.ru_utime


def side_by_side(*tasks):
    """Results of independent tasks, each in a thread of its own.

    Each task runs its ngspice decks one after another, so the runs of two
    tasks overlap, at the caller's priority. The first failure is raised once
    every task has ended.
    """
    nice = niceness()

    def at_priority(task):
        with priority(nice):
            return task()

    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = [pool.submit(at_priority, task) for task in tasks]
        wait(futures)
    return [future.result() for future in futures]


def failed(returncode, output):
    """An ngspice run that stopped, or whose co-simulation did not load.

    d_cosim only warns when it cannot open its image and runs on with every
    output held low, so those warnings count as a failure too.
    """
    return returncode != 0 or bool(re.search(
        r"^Error|simulation\(s\) aborted|could not be simulated|"
        r"Unable to open input file|mismatched XSPICE/co-simulator", output, re.M))


def figure(output, name):
    """A printed figure, or a MeasureError when it is missing or not a number."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not match:
        raise MeasureError(f"{name} not found in the ngspice output")
    try:
        number = float(match.group(1))
    except ValueError:
        raise MeasureError(f"{name} reads {match.group(1)!r}, not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def value(output, name):
    """A printed measure, which ngspice leaves at -1 when it failed."""
    number = figure(output, name)
    if number == -1:
        raise MeasureError(f"{name} was not measured")
    return number


# ------------------------------------------------------------------------------
# Bench environment
# ------------------------------------------------------------------------------

def environment(name, stop=None):
    text = os.environ.get(name)
    if not text:
        (stop or fail)(f"{name} is not set; run this bench through signoff")
    return text


def bench_inputs(stop=None):
    """Corner, run folder, header and netlist that signoff hands a bench."""
    corner = environment("SIGNOFF_CORNER", stop)
    folder = Path(environment("SIGNOFF_DIR", stop))
    header = environment("SIGNOFF_HEADER", stop)
    netlist = environment("SIGNOFF_NETLIST", stop)
    for path in (header, netlist):
        if not Path(path).is_file():
            (stop or fail)(f"missing input file {path}")
    return corner, folder, header, netlist


def spiceinit(folder):
    osdi = KIT / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
