# ==============================================================================
# preset.py          closure word and band step from counts
# ==============================================================================
"""The logic's prediction of the tail code, bit for bit (rtl/code_predict.sv).

The band search leaves the ring at its kept band with the tail at the preset
code, up to half a band step from the channel. One more count with the tail
moved by PROBE_CELLS towards the channel gives the counts per cell, and the
closure code is interpolated from it. The counts between the kept band and
its neighbour give the band step in accumulator words, which the re-centring
takes off the word after a band move.
"""

from dataclasses import dataclass

from .integral_path import CODE_MAX, CODE_MIN, FRACTION_BITS, WORD_MAX, WORD_MIN

PROBE_CELLS   = 8
COUNT_CLIP    = 255
WINDOW_LOW    = 5               # re-centring window of the code bits, rtl/recentre.sv
WINDOW_HIGH   = 25


class PresetError(ValueError):
    pass


@dataclass(frozen=True)
class Prediction:
    word: int
    band_step: int


def probe_code(tail_preset, base_count, target):
    """Tail code of the probe count: below the preset for a fast ring."""
    if base_count > target:
        return max(tail_preset - PROBE_CELLS, CODE_MIN)
    return min(tail_preset + PROBE_CELLS, CODE_MAX)


def predict(tail_preset, target, base_count, next_count, next_above, probe_count):
    """Closure word and band step; a step that moves no count fails."""
    faster = base_count > target
    probe = probe_code(tail_preset, base_count, target)
    cells = tail_preset - probe if faster else probe - tail_preset
    offset = min(base_count - target if faster else target - base_count, COUNT_CLIP)
    band_counts = next_count - base_count if next_above else base_count - next_count
    band_counts = min(band_counts, COUNT_CLIP)
    gain = base_count - probe_count if faster else probe_count - base_count
    if gain <= 0:
        raise PresetError(f"the tail probe moved the count from {base_count} to "
                          f"{probe_count}, not towards the channel")
    if band_counts <= 0:
        raise PresetError(f"the neighbour band counts {next_count} against "
                          f"{base_count}, no band step")

    def words(counts):
        return min(((counts * cells << FRACTION_BITS) + (gain >> 1)) // gain, 0xFFFF)

    shift = words(offset)
    preset = tail_preset << FRACTION_BITS
    moved = preset - shift if faster else preset + shift
    return Prediction(min(max(moved, WORD_MIN), WORD_MAX), words(band_counts))


def moved_word(word, band_step, up):
    """Word loaded after a band move: up a band asks for a lower code."""
    moved = word - band_step if up else word + band_step
    return min(max(moved, WORD_MIN), WORD_MAX)


def outside_window(word):
    """+1 when the code bits lie above the window, -1 below it, else 0."""
    code = word >> FRACTION_BITS
    return 1 if code > WINDOW_HIGH else -1 if code < WINDOW_LOW else 0
