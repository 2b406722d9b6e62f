# ==============================================================================
# logic_cases.py           cocotb cases of arnica_logic around the plant
# ==============================================================================
"""Run by benches/logic.py inside Icarus.

Python acts once a reference cycle, at the falling edge: it reads the logic's
outputs, checks the integral path bit for bit against the model, returns the
BBPD decision for the edge just passed and sets the divider's half period for
the next cycle. Each case writes its checks to LOGIC_RESULTS as JSON.
"""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from arnica import plant as plant_model  # noqa: E402
from arnica.plant import IntegralPathModel, Plant, next_word  # noqa: E402

CASES = ROOT / "tests" / "cases"

# ------------------------------------------------------------------------------
# Register map and codes of the logic
# ------------------------------------------------------------------------------
CONTROL, BAND_PRESET, TAIL_PRESET, KI, GEAR_SHIFT = 0, 1, 2, 3, 4
ICP_OVERRIDE, LOCK_WINDOWS, LOCK_TOLERANCE, BBPD_START, COMMAND = 5, 6, 7, 8, 9
BAND, ICP_CODE, BBPD_CODE, STATE, STATUS = 10, 11, 12, 13, 14
REFUSED_BIT = 0x10

BIAS, SEARCH, TRIM, CLOSE, CALIBRATE, LOCKED, RECENTRE, FAILED = range(8)
STATUS_LOCKED, STATUS_NO_COUNT, STATUS_RANGE, STATUS_LOST_COUNT = 1, 2, 4, 8

DITHER_ZEROTH = 1
TAIL_PRESET_DEFAULT = 15
BIAS_WAIT = 16000
WINDOW = 2000
MAX_MESSAGES = 8


def fields(raw):
    return {
        "lines": raw & 0x7FFFFFFF,
        "word": (raw >> 31) & 0xFFFF,
        "band": (raw >> 47) & 0x1F,
        "icp": (raw >> 52) & 0x1F,
        "bbpd": (raw >> 57) & 0xF,
        "force_up": (raw >> 61) & 1,
        "force_dn": (raw >> 62) & 1,
        "sel8": (raw >> 63) & 1,
        "lock": (raw >> 64) & 1,
        "lol": (raw >> 65) & 1,
        "state": (raw >> 66) & 0xF,
        "status": (raw >> 70) & 0xF,
        "enable": (raw >> 74) & 1,
        "load": (raw >> 75) & 1,
        "ki": (raw >> 76) & 0xFF,
        "dither": (raw >> 84) & 3,
        "ref_rst_n": (raw >> 86) & 1,
        "count_up": (raw >> 87) & 0xFFFF,
        "count_down": (raw >> 103) & 0xFFFF,
    }


def read_bits(handle):
    """Value of a vector as an integer, None when a bit is unknown.

    The bit string of the simulator interface is read directly, because a
    LogicArray of the 128-bit probe costs several times the rest of a cycle.
    """
    try:
        return int(handle._handle.get_signal_val_binstr(), 2)
    except ValueError:
        return None


class CaseFailure(Exception):
    pass


# ------------------------------------------------------------------------------
# Bench: plant, model and the per-cycle step
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.cycles = 0
        self.messages = []
        self.failures = 0
        self.plant = None

    # checks ------------------------------------------------------------------
    def check(self, condition, message):
        if not condition:
            self.failures += 1
            if len(self.messages) < MAX_MESSAGES:
                self.messages.append(message)
        return condition

    # case start --------------------------------------------------------------
    async def start(self, figures, divide=28, frequency_scale=1.0, reset_cycles=4):
        self.plant = Plant(figures, divide, frequency_scale)
        self.model = IntegralPathModel()
        self.tail_preset = TAIL_PRESET_DEFAULT
        self.band_preset = False
        self.previous = None
        self.early_sent = 0
        self.cycle_in_case = 0
        self.history = []
        self.forced = {"up": [], "down": []}
        self.pending_trim = None
        self.trims = []
        self.searches = []
        self.recentres = 0
        self.states_seen = set()
        self.statuses_seen = set()
        dut = self.dut
        dut.rst_n.value = 0
        dut.early.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        for _ in range(reset_cycles):
            await self.step()
        dut.rst_n.value = 1

        # the reset release takes two reference edges to reach the registers
        for _ in range(reset_cycles):
            await self.step()

    # one reference cycle -----------------------------------------------------
    async def step(self):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        self.cycles += 1
        self.cycle_in_case += 1
        raw = read_bits(dut.probe)
        if raw is None:
            self.check(False, f"cycle {self.cycle_in_case}: unknown probe bits")
            raw = 0
        now = fields(raw)
        self.check_integral_path(now)
        self.follow_sequence(now)

        # plant: decision at the edge just passed, then the next period
        plant = self.plant
        plant.divide = 32 if now["sel8"] else 28
        early = int(plant.early(now["bbpd"]))
        dut.early.value = early
        period = plant.step(now["band"], now["lines"].bit_count(), now["icp"],
                            now["force_up"], now["force_dn"])
        dut.div_half_fs.value = 0 if period is None else round(period * 5e14)
        self.history.append((plant.frequency, plant.error, now["bbpd"]))
        if len(self.history) > 4096:
            del self.history[:2048]
        if now["force_up"] != now["force_dn"]:
            self.forced["up" if now["force_up"] else "down"].append(plant.frequency)
        self.previous = now
        self.previous_early = self.early_sent
        self.early_sent = early
        return now

    def check_integral_path(self, now):
        previous = self.previous
        if not now["ref_rst_n"]:
            self.model.reset()
            return
        if previous is None or not previous["ref_rst_n"]:
            return
        # lines registered at this edge from the word before it
        expected = self.model.lines(previous["word"], previous["dither"])
        self.check(now["lines"] == expected,
                   f"cycle {self.cycle_in_case}: lines {now['lines']:031b} "
                   f"expected {expected:031b} from word {previous['word']}")
        if previous["load"]:
            word = self.tail_preset << 11
        elif previous["enable"]:
            word = next_word(previous["word"], self.early_sent, previous["ki"])
        else:
            word = previous["word"]
        self.check(now["word"] == word,
                   f"cycle {self.cycle_in_case}: word {now['word']} expected {word}")

    def follow_sequence(self, now):
        previous = self.previous
        self.states_seen.add(now["state"])
        self.statuses_seen.add(now["status"])
        if previous is None:
            return
        if previous["state"] == TRIM and now["state"] == CLOSE:
            self.pending_trim = 2
        if self.pending_trim is not None:
            self.pending_trim -= 1
            if self.pending_trim == 0:
                self.pending_trim = None
                self.check_trim(now)
        if previous["state"] == SEARCH and now["state"] == TRIM and not self.band_preset:
            self.check_search(now)
        if previous["state"] != RECENTRE and now["state"] == RECENTRE:
            self.recentres += 1

    # trim against the shared formula and the plant's loop gain --------------
    def check_trim(self, now):
        plant = self.plant
        up, down = now["count_up"], now["count_down"]
        code = plant_model.trim_code(up, down)
        self.check(code is not None and now["icp"] == code,
                   f"trim code {now['icp']} from counts {up}, {down}; formula gives {code}")
        scale = plant_model.WINDOW / (plant.divide * plant.figures.reference_hz)
        for name, count in (("up", up), ("down", down)):
            window = self.forced[name][-plant_model.WINDOW:]
            if self.check(len(window) == plant_model.WINDOW, f"no forced {name} window seen"):
                expected = sum(window) / len(window) * scale
                self.check(abs(count - expected) <= 2,
                           f"count {name} {count}, plant gives {expected:.1f}")
        ideal = plant.ideal_pump_code()
        ratio = plant.gain_hz(now["icp"]) / plant_model.proportional_target_hz(plant.divide)
        self.trims.append({"code": now["icp"], "ideal": ideal, "gain_ratio": round(ratio, 3),
                           "count_up": up, "count_down": down})
        # The formula takes Icp as proportional to code + 1 from code 3, so
        # the pump's own curvature is allowed for in the tolerance.
        self.check(abs(ratio - 1) <= 0.10,
                   f"trim code {now['icp']} gives {ratio:.3f} of the Icp Rp Kvp target "
                   f"(nearest code {ideal})")
        self.forced = {"up": [], "down": []}

    def check_search(self, now):
        plant = self.plant
        target = plant.target_hz()
        best = min(range(32), key=lambda b: abs(plant.ring_hz(b, 15) - target))
        count_hz = plant.divide * plant.figures.reference_hz / WINDOW
        miss = abs(plant.ring_hz(now["band"], 15) - target)
        self.searches.append({"band": now["band"], "nearest": best})
        self.check(miss <= abs(plant.ring_hz(best, 15) - target) + 2 * count_hz,
                   f"band search chose {now['band']}, nearest band is {best}")

    # driving -----------------------------------------------------------------
    async def run(self, cycles):
        now = None
        for _ in range(cycles):
            now = await self.step()
        return now

    async def run_until(self, predicate, limit, what):
        for _ in range(limit):
            now = await self.step()
            if predicate(now):
                return now
        raise CaseFailure(f"{what} not seen within {limit} cycles")

    async def write(self, address, data):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await self.step()
        dut.reg_we.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await self.step()
        return self.dut.reg_rdata.value.to_unsigned()

    # closing checks ----------------------------------------------------------
    def check_locked(self, now, label):
        plant = self.plant
        self.check(now["state"] == LOCKED and now["lock"] == 1 and now["lol"] == 0
                   and now["status"] == STATUS_LOCKED,
                   f"{label}: state {now['state']} lock {now['lock']} lol {now['lol']} "
                   f"status {now['status']}, expected lock")
        recent = self.history[-1000:]
        mean_hz = sum(f for f, _, _ in recent) / len(recent)
        ppm = 1e6 * (mean_hz / plant.target_hz() - 1)
        self.check(abs(ppm) <= 100, f"{label}: mean frequency error {ppm:.1f} ppm")
        last = self.history[-20:]
        phase = sum(e for _, e, _ in last) / len(last)
        self.check(abs(phase) <= 25e-12, f"{label}: mean phase error {phase * 1e12:.1f} ps")
        zero = plant.bbpd_zero(now["bbpd"])
        best = min(range(16), key=lambda c: abs(plant.bbpd_zero(c)))
        self.check(abs(zero) <= 15e-12 and abs(now["bbpd"] - best) <= 1,
                   f"{label}: BBPD code {now['bbpd']} leaves {zero * 1e12:.1f} ps, best {best}")
        code = now["word"] >> 11
        self.check(8 <= code <= 22, f"{label}: tail code {code} outside 8 to 22")
        return {"ppm": round(ppm, 1), "phase_ps": round(phase * 1e12, 1),
                "bbpd_code": now["bbpd"], "bbpd_zero_ps": round(zero * 1e12, 1),
                "band": now["band"], "tail_code": code}

    def check_failed(self, now, status, label):
        self.check(now["state"] == FAILED and now["lol"] == 1 and now["lock"] == 0
                   and now["status"] == status,
                   f"{label}: state {now['state']} lol {now['lol']} status {now['status']}, "
                   f"expected failure with status {status}")


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def figures(corner):
    folder = Path(os.environ.get("LOGIC_PLANTS") or CASES)
    return plant_model.load(folder / f"logic_plant_{corner}.json")


async def cold_start(bench, corner, divide, scale=1.0, control_extra=0, presets=()):
    await bench.start(figures(corner), divide, scale)
    bench.band_preset = bool(control_extra & 0x08)
    await bench.write(CONTROL, (1 if divide == 32 else 0) | (DITHER_ZEROTH << 1) | control_extra)
    for address, data in presets:
        await bench.write(address, data)
    return await bench.run_until(lambda n: n["state"] not in (BIAS, SEARCH), BIAS_WAIT + 20 * WINDOW,
                                 "end of the band search")


async def settle(bench, limit=40 * WINDOW):
    """Run to lock or failure; the flags follow the state one cycle later."""
    await bench.run_until(lambda n: n["state"] in (LOCKED, FAILED), limit, "lock or failure")
    return await bench.run(2)


def lock_case(corner, divide):
    async def case(bench):
        now = await cold_start(bench, corner, divide)
        if bench.plant.reachable():
            now = await settle(bench)
            now = await bench.run(WINDOW)
            return bench.check_locked(now, f"{corner} N = {divide}")
        # the channel lies outside this corner's bands, so the logic must say so
        now = await settle(bench)
        bench.check_failed(now, STATUS_RANGE, f"{corner} N = {divide} (out of the bands)")
        return {"expected": "failure with status 4, the channel lies outside the bands"}
    return case


async def case_recentre(bench):
    plant = Plant(figures("tt"), 32)
    target = plant.target_hz()
    best = min(range(32), key=lambda b: abs(plant.ring_hz(b, 15) - target))
    await cold_start(bench, "tt", 32, control_extra=0x08, presets=((BAND_PRESET, best - 2),))
    now = await settle(bench)
    now = await bench.run(WINDOW)
    bench.check(bench.recentres >= 1, "no re-centring from a band two below the nearest")
    result = bench.check_locked(now, "re-centred")
    result.update({"preset_band": best - 2, "recentres": bench.recentres})
    return result


async def case_bbpd_early(bench):
    """A BBPD zero 30 ps earlier makes the calibration step the code down."""
    await bench.start(figures("tt"), 28)
    bench.plant.bbpd_shift_s = -30e-12
    await bench.write(CONTROL, DITHER_ZEROTH << 1)
    await bench.run_until(lambda n: n["state"] not in (BIAS, SEARCH), BIAS_WAIT + 20 * WINDOW,
                          "end of the band search")
    now = await settle(bench)
    now = await bench.run(WINDOW)
    result = bench.check_locked(now, "BBPD zero 30 ps early")
    bench.check(now["bbpd"] < 8, f"BBPD code {now['bbpd']} did not step down from 8")
    return result


async def case_drift(bench):
    """The ring slows in lock until the tail code leaves its window."""
    await cold_start(bench, "tt", 32)
    now = await settle(bench)
    bench.check_locked(now, "before the drift")
    lol_seen = False
    for _ in range(60000):
        bench.plant.offset_hz -= 3e3
        now = await bench.step()
        lol_seen |= bool(now["lol"])
        if bench.recentres:
            break
    bench.check(bench.recentres == 1, "no re-centring while the ring drifted")
    now = await settle(bench)
    now = await bench.run(WINDOW)
    bench.check(not lol_seen and not now["lol"], "lol raised by a re-centring")
    result = bench.check_locked(now, "after the drift")
    result.update({"offset_mhz": round(bench.plant.offset_hz / 1e6, 1),
                   "recentres": bench.recentres})
    return result


async def case_slow_ring(bench):
    now = await cold_start(bench, "tt", 32, scale=0.8)
    now = await settle(bench)
    bench.check_failed(now, STATUS_RANGE, "ring too slow in every band")
    return {"band": now["band"], "status": now["status"]}


async def case_no_divider(bench):
    await bench.start(figures("tt"), 28)
    bench.plant.divider_running = False
    now = await bench.run_until(lambda n: n["state"] == FAILED, BIAS_WAIT + 4 * WINDOW,
                                "failure without a divider")
    bench.check_failed(now, STATUS_NO_COUNT, "no divider clock")
    return {"status": now["status"], "cycles": bench.cycle_in_case}


async def case_divider_stops(bench):
    await cold_start(bench, "tt", 28)
    now = await settle(bench)
    bench.check_locked(now, "before the stop")
    bench.plant.divider_running = False
    stopped = bench.cycle_in_case
    await bench.run_until(lambda n: n["lol"] == 1, 2 * WINDOW + 100, "lol after the stop")
    now = await bench.run(2)
    bench.check(now["lock"] == 0 and now["status"] == STATUS_LOST_COUNT,
                f"after the stop: lock {now['lock']} status {now['status']}")
    delay = bench.cycle_in_case - stopped
    now = await bench.run_until(lambda n: n["state"] == FAILED, 6 * WINDOW, "failure after the stop")
    bench.check_failed(now, STATUS_NO_COUNT, "divider still stopped")

    # recovery: the divider runs again and a restart re-acquires
    bench.plant.divider_running = True
    await bench.run(10)
    await bench.write(COMMAND, 0x01)
    now = await settle(bench)
    now = await bench.run(2 * WINDOW)
    result = bench.check_locked(now, "after the restart")
    result["lol_delay_cycles"] = delay
    return result


async def case_garbled_writes(bench):
    await cold_start(bench, "tt", 32)
    now = await settle(bench)
    bench.check_locked(now, "before the writes")
    refused = 0
    for address, data, what in ((15, 0x55, "unknown address"),
                                (TAIL_PRESET, 30, "tail preset 30"),
                                (CONTROL, 0x07, "dither mode 3"),
                                (KI, 0, "Ki 0"),
                                (BAND, 3, "read-only band")):
        before = await bench.read(address)
        await bench.write(address, data)
        after = await bench.read(address)
        status = await bench.read(STATUS)
        bench.check(after == before, f"{what}: read back {after:#x}, was {before:#x}")
        bench.check(status & REFUSED_BIT, f"{what}: refused bit not set, status {status:#x}")
        await bench.write(STATUS, REFUSED_BIT)
        status = await bench.read(STATUS)
        bench.check(not status & REFUSED_BIT, f"{what}: refused bit not cleared")
        refused += 1
    await bench.write(LOCK_WINDOWS, 4)
    value = await bench.read(LOCK_WINDOWS)
    status = await bench.read(STATUS)
    bench.check(value == 4 and not status & REFUSED_BIT, "valid write of lock windows not taken")
    now = await bench.run(2 * WINDOW)
    result = bench.check_locked(now, "after the writes")
    result["refused_writes"] = refused
    return result


async def reset_test(bench):
    """Unknown output bits after reset, at power-up and mid-run."""
    dut = bench.dut
    unknown = 0

    def count():
        text = str(dut.outputs.value).lower()
        return sum(text.count(c) for c in "xzuw-")

    async def all_addresses():
        total = 0
        for address in range(16):
            dut.reg_addr.value = address
            await Timer(1, "ns")
            total += count()
        return total

    # power-up: reset from time zero, clocks running
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.early.value = 0
    await Timer(1, "ns")
    unknown += count()
    for _ in range(3):
        await FallingEdge(dut.ref_clk)
    unknown += await all_addresses()
    dut.rst_n.value = 1
    for _ in range(4):
        await FallingEdge(dut.ref_clk)
    unknown += await all_addresses()

    # mid-run: asynchronous assertion between clock edges
    await bench.start(figures("tt"), 28)
    await bench.run(BIAS_WAIT + 3 * WINDOW)
    await Timer(2, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    unknown += count()
    now = fields(dut.probe.value.to_unsigned()) if dut.probe.value.is_resolvable else None
    bench.check(now is not None and now["state"] == BIAS and now["lock"] == 0
                and now["lol"] == 0 and now["force_up"] and now["force_dn"]
                and now["lines"] == (1 << 15) - 1,
                "outputs not at their reset values after an asynchronous reset")
    for _ in range(3):
        await FallingEdge(dut.ref_clk)
    unknown += await all_addresses()
    dut.rst_n.value = 1
    return {"unknown_outputs": unknown}


CASES_RUN = [
    ("lock_tt_28", lock_case("tt", 28)),
    ("lock_tt_32", lock_case("tt", 32)),
    ("lock_ss_28", lock_case("ss", 28)),
    ("lock_ss_32", lock_case("ss", 32)),
    ("lock_ff_28", lock_case("ff", 28)),
    ("lock_ff_32", lock_case("ff", 32)),
    ("recentre", case_recentre),
    ("drift", case_drift),
    ("bbpd_early", case_bbpd_early),
    ("slow_ring", case_slow_ring),
    ("no_divider", case_no_divider),
    ("divider_stops", case_divider_stops),
    ("garbled_writes", case_garbled_writes),
]


@cocotb.test()
async def logic_bench(dut):
    results_path = Path(os.environ["LOGIC_RESULTS"])
    only = os.environ.get("LOGIC_CASES", "")
    chosen = [c for c in CASES_RUN if not only or c[0] in only.split(",")]
    bench = Bench(dut)
    report = {"cases": []}

    bench.messages, bench.failures = [], 0
    reset = await reset_test(bench)
    report["reset"] = {"unknown_outputs": reset["unknown_outputs"],
                       "failures": bench.failures, "messages": bench.messages}

    for name, case in chosen:
        bench.messages, bench.failures = [], 0
        start = bench.cycles
        try:
            details = await case(bench)
        except CaseFailure as error:
            bench.check(False, str(error))
            details = {}
        details = dict(details or {})
        details["trims"] = bench.trims
        details["searches"] = bench.searches
        report["cases"].append({
            "name": name, "failures": bench.failures, "messages": bench.messages,
            "cycles": bench.cycles - start, "details": details})
        results_path.write_text(json.dumps(report, indent=1))
    report["cycles"] = bench.cycles
    results_path.write_text(json.dumps(report, indent=1))
