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
import numpy as np
from cocotb.triggers import FallingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from arnica import cycle_loop, preset  # noqa: E402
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

BIAS, SEARCH, TRIM, CLOSE, CALIBRATE, LOCKED, RECENTRE, FAILED, PREDICT = range(9)
STATUS_LOCKED, STATUS_NO_COUNT, STATUS_RANGE, STATUS_LOST_COUNT = 1, 2, 4, 8
STATUS_TAIL_STEP, STATUS_RECENTRE = 10, 11

DITHER_ZEROTH = 1
TAIL_PRESET_DEFAULT = 15
BIAS_WAIT = 16000
WINDOW = 2000
MAX_MESSAGES = 8
PHASE_LOCK_CYCLES = 500            # the project's 5 us from closure to phase lock
CLOSURE_TRACE = 3000
CODE_TOLERANCE = 0.75              # cells, predicted against needed closure code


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
        "load_word": (raw >> 119) & 0xFFFF,
        "base_count": (raw >> 135) & 0xFFFF,
        "next_count": (raw >> 151) & 0xFFFF,
        "probe_count": (raw >> 167) & 0xFFFF,
        "next_above": (raw >> 183) & 1,
        "band_step": (raw >> 184) & 0xFFFF,
        "moves": (raw >> 200) & 3,
        "tail_preset": (raw >> 202) & 0x1F,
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
        self.closure = None
        self.closure_trace = []
        self.lock_delay = None
        self.predictions = []
        self.moves = []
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
        if self.closure is not None and len(self.closure_trace) < CLOSURE_TRACE:
            self.closure_trace.append((plant.error, early))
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
            word = previous["load_word"]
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
            if self.closure is None:
                self.closure = self.cycle_in_case
        if self.closure is not None and self.lock_delay is None and now["lock"]:
            self.lock_delay = self.cycle_in_case - self.closure
        if previous["state"] == PREDICT and now["state"] == TRIM:
            self.check_prediction(now)
        if self.pending_trim is not None:
            self.pending_trim -= 1
            if self.pending_trim == 0:
                self.pending_trim = None
                self.check_trim(now)
        if previous["state"] == SEARCH and now["state"] == PREDICT and not self.band_preset:
            self.check_search(now)
        if previous["state"] != RECENTRE and now["state"] == RECENTRE:
            self.recentres += 1
            self.check_move(previous, now)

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
        # The formula takes Icp as proportional to code + 1 from code 1, so
        # the pump's own curvature is allowed for in the tolerance.
        self.check(abs(ratio - 1) <= 0.10,
                   f"trim code {now['icp']} gives {ratio:.3f} of the Icp Rp Kvp target "
                   f"(nearest code {ideal})")
        self.forced = {"up": [], "down": []}

    def needed_code(self, band):
        """Tail code at which the plant's ring meets the channel, vp at Vcm."""
        plant = self.plant
        target = plant.target_hz() - plant.offset_hz
        low, high = 0.0, 31.0
        for _ in range(40):
            middle = (low + high) / 2
            low, high = (middle, high) if plant.ring_hz(band, middle) < target else (low, middle)
        return (low + high) / 2

    # closure word and band step against the model's arithmetic and the plant
    def check_prediction(self, now):
        plant = self.plant
        try:
            expected = preset.predict(now["tail_preset"], WINDOW, now["base_count"],
                                      now["next_count"], bool(now["next_above"]),
                                      now["probe_count"])
        except preset.PresetError as error:
            self.check(False, f"prediction from counts that the model refuses: {error}")
            return
        band = now["band"]
        self.check(now["load_word"] == expected.word and now["band_step"] == expected.band_step,
                   f"closure word {now['load_word']} and band step {now['band_step']}, "
                   f"the model gives {expected.word} and {expected.band_step}")
        needed = self.needed_code(band)
        code = now["load_word"] / 2**11
        self.check(abs(code - needed) <= CODE_TOLERANCE or not 3 < needed < 27,
                   f"closure code {code:.2f} at band {band}, the plant needs {needed:.2f}")
        neighbour = band + 1 if now["next_above"] else band - 1
        step = abs(self.needed_code(neighbour) - needed) if 0 <= neighbour < 32 else None
        cells = now["band_step"] / 2**11
        if step is not None and 3 < needed < 27 and 3 < needed + (step if now["next_above"] else -step) < 27:
            self.check(abs(cells - step) <= 0.1 * step + CODE_TOLERANCE,
                       f"band step {cells:.2f} cells at band {band}, the plant's is {step:.2f}")
        self.predictions.append({"band": band, "code": round(code, 2), "needed": round(needed, 2),
                                 "band_step": round(cells, 2)})

    def check_move(self, previous, now):
        up = (previous["word"] >> 11) > preset.WINDOW_HIGH
        expected = preset.moved_word(previous["word"], now["band_step"], up)
        self.check(now["load_word"] == expected,
                   f"word {now['load_word']} loaded after a move {'up' if up else 'down'}, "
                   f"expected {expected} from word {previous['word']}")
        self.moves.append({"up": up, "code": round(now["load_word"] / 2**11, 2)})

    def phase_lock_cycles(self):
        """Cycles from closure to phase lock, as the model times it."""
        if self.closure is None or len(self.closure_trace) < 40:
            return None
        errors = np.array([error for error, _ in self.closure_trace])
        early = np.array([bool(decision) for _, decision in self.closure_trace])
        run = cycle_loop.LoopRun(errors, errors, errors, errors, early)
        locked = cycle_loop.phase_lock_time(run, 1.0)
        return None if locked == float("inf") else int(locked)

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
        self.check(preset.WINDOW_LOW <= code <= preset.WINDOW_HIGH,
                   f"{label}: tail code {code} outside {preset.WINDOW_LOW} to "
                   f"{preset.WINDOW_HIGH}")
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


def check_phase_lock(bench, label):
    """Phase lock from closure within the project's 5 us, and the lock flag's delay."""
    cycles = bench.phase_lock_cycles()
    bench.check(cycles is not None and cycles <= PHASE_LOCK_CYCLES,
                f"{label}: phase lock {cycles} cycles after closure, "
                f"limit {PHASE_LOCK_CYCLES}")
    return {"phase_lock_cycles": cycles, "lock_flag_cycles": bench.lock_delay,
            "predictions": bench.predictions}


def lock_case(corner, divide):
    async def case(bench):
        now = await cold_start(bench, corner, divide)
        if bench.plant.reachable():
            now = await settle(bench)
            now = await bench.run(WINDOW)
            result = bench.check_locked(now, f"{corner} N = {divide}")
            result.update(check_phase_lock(bench, f"{corner} N = {divide}"))
            return result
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


def landing_case(corner, divide, side):
    """The band search keeps a band whose ring at the preset code lies just
    under half a band step from the channel, slow (side +1) or fast (-1)."""
    async def case(bench):
        plant = Plant(figures(corner), divide)
        target = plant.target_hz()
        band = min(range(1, 31), key=lambda b: abs(plant.ring_hz(b, 15) - target))
        neighbour = band + side
        half = abs(plant.ring_hz(neighbour, 15) - plant.ring_hz(band, 15)) / 2
        offset = target - plant.ring_hz(band, 15) - side * 0.98 * half
        await bench.start(figures(corner), divide)
        bench.plant.offset_hz = offset
        await bench.write(CONTROL, (1 if divide == 32 else 0) | (DITHER_ZEROTH << 1))
        await bench.run_until(lambda n: n["state"] not in (BIAS, SEARCH),
                              BIAS_WAIT + 20 * WINDOW, "end of the band search")
        now = await settle(bench)
        now = await bench.run(WINDOW)
        label = f"landing {corner} N = {divide}"
        result = bench.check_locked(now, label)
        result.update(check_phase_lock(bench, label))
        kept = bench.predictions[0]["band"] if bench.predictions else None
        bench.check(kept == band, f"{label}: band search kept {kept}, the landing is at {band}")
        result.update({"landing_band": band, "offset_cells": round(
            (target - offset - plant.ring_hz(band, 15)) / (plant.ring_hz(band, 16) - plant.ring_hz(band, 15)), 2),
            "recentres": bench.recentres})
        bench.check(bench.recentres == 0, f"{label}: {bench.recentres} band moves after closure")
        return result
    return case


def open_gap(plant, band, code_below, code_above):
    """Shift every band above `band` so that the ring at code_above of the
    next band runs as fast as at code_below of this one."""
    gap = plant.ring_hz(band, code_below) - plant.ring_hz(band + 1, code_above)
    for upper in range(band + 1, 32):
        plant.table[upper] = [value + gap for value in plant.table[upper]]


def gap_case(code_below, code_above, lock_expected):
    """Two bands far apart with the channel between them, tt, N = 32. The
    band preset is the lower band, where the channel needs code_below."""
    async def case(bench):
        plant = Plant(figures("tt"), 32)
        target = plant.target_hz()
        band = min(range(1, 30), key=lambda b: abs(plant.ring_hz(b, 15) - target))
        await bench.start(figures("tt"), 32)
        open_gap(bench.plant, band, code_below, code_above)
        bench.plant.offset_hz = target - bench.plant.ring_hz(band, code_below)
        bench.band_preset = True
        await bench.write(CONTROL, 1 | (DITHER_ZEROTH << 1) | 0x08)
        await bench.write(BAND_PRESET, band)
        await bench.run_until(lambda n: n["state"] not in (BIAS, SEARCH),
                              BIAS_WAIT + 20 * WINDOW, "end of the band preset")
        now = await settle(bench)
        label = f"bands {code_below - code_above:.1f} cells apart"
        result = {"band": band, "gap_cells": round(code_below - code_above, 1),
                  "recentres": bench.recentres, "moves": bench.moves,
                  "predictions": bench.predictions}
        if lock_expected:
            now = await bench.run(WINDOW)
            result.update(bench.check_locked(now, label))
            bench.check(bench.recentres == 1 and now["band"] == band + 1,
                        f"{label}: {bench.recentres} moves, band {now['band']}; "
                        f"one move up to {band + 1} expected")
            for move in bench.moves:
                bench.check(abs(move["code"] - code_above) <= CODE_TOLERANCE,
                            f"{label}: code {move['code']} after the move, the ring "
                            f"needs {code_above}")
        else:
            bench.check_failed(now, STATUS_RECENTRE, label)
            bench.check(bench.recentres == 3, f"{label}: {bench.recentres} moves before "
                        "the failure, 3 expected")
        return result
    return case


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


async def case_dead_tail(bench):
    """A tail DAC that moves no frequency: the prediction must fail."""
    await bench.start(figures("tt"), 32)
    bench.plant.table = [[row[1]] * len(row) for row in bench.plant.table]
    await bench.write(CONTROL, 1 | (DITHER_ZEROTH << 1))
    now = await bench.run_until(lambda n: n["state"] == FAILED, BIAS_WAIT + 12 * WINDOW,
                                "failure with a dead tail DAC")
    now = await bench.run(2)
    bench.check_failed(now, STATUS_TAIL_STEP, "tail DAC without effect")
    return {"status": now["status"], "base_count": now["base_count"],
            "probe_count": now["probe_count"]}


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
    ("landing_tt_32", landing_case("tt", 32, +1)),
    ("landing_ff_28", landing_case("ff", 28, -1)),
    ("band_gap", gap_case(26.2, 7.2, True)),
    ("band_gap_wide", gap_case(27.5, 3.5, False)),
    ("recentre", case_recentre),
    ("drift", case_drift),
    ("bbpd_early", case_bbpd_early),
    ("slow_ring", case_slow_ring),
    ("dead_tail", case_dead_tail),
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
