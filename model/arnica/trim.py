# ==============================================================================
# trim.py            proportional-gain trim on quantised counts
# ==============================================================================
"""The logic's trim of the pump code, as the model sees it.

The integral path is frozen and the pump is forced on at code K_TRIM, first
up and then down. vp then sits at Vcm +- Icp Rp, and the divider cycles are
counted over 2000 reference cycles in each state. The shared integer formula
turns the difference into the code that makes Icp Rp Kvp = 2 pi TARGET_HZ N.
"""

from dataclasses import dataclass
from math import floor

from .blocks import icp_at, kvp

K_TRIM           = 1
WINDOW_CYCLES    = 2000
CODE_MAX         = 31

# TARGET_HZ puts the sampled loop's -3 dB point at 4.0 MHz at tt, N = 32
TARGET_HZ        = 3.48e6
TARGET_NUMERATOR = 27988        # round(32 * 2 pi TARGET_HZ * 2 * 2000 / 100 MHz)


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Trim:
    count_up: int
    count_down: int
    code: int
    icp_a: float

    @property
    def difference(self):
        return self.count_up - self.count_down


def divider_count(frequency_hz, divide, reference_hz):
    """Divider cycles completed in one 2000-cycle reference window."""
    return floor(frequency_hz / divide * WINDOW_CYCLES / reference_hz)


def pump_code(difference):
    """Shared integer formula; a count difference of zero or less fails."""
    if difference <= 0:
        raise TrimError(f"count difference {difference} is not positive, "
                        "so the calibration fails")
    code_plus_one = (TARGET_NUMERATOR * (K_TRIM + 1) + 16 * difference) // (
        32 * difference)
    return min(max(code_plus_one - 1, 0), CODE_MAX)


def run_trim(block, divide, locked_hz=None, kvp_hz_per_v=None):
    """Counts the logic would read and the code it would set."""
    reference = block.reference_hz
    locked = divide * reference if locked_hz is None else locked_hz
    gain = kvp(block, divide) if kvp_hz_per_v is None else kvp_hz_per_v
    shift = gain * icp_at(block, K_TRIM) * block.rp_ohm
    up = divider_count(locked + shift, divide, reference)
    down = divider_count(locked - shift, divide, reference)
    code = pump_code(up - down)
    return Trim(up, down, code, icp_at(block, code))
