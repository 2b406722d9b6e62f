# ==============================================================================
# integral_path.py   bit-true accumulator, EFM3 and thermometer lines
# ==============================================================================
"""Same cycle as rtl/integral_path.sv.

At reference edge k the word steps from w[k-1] to w[k] by -Ki when early and
+Ki otherwise, saturated so that its code bits stay in 3..27.  At the same
edge the DAC lines take the code top(w[k-1]) + y[k-1], where y is the EFM3
output for the fraction of w[k-1].
"""

import numpy as np

from . import efm
from .efm import Split

FRACTION_BITS = 11
CODE_MIN = 3
CODE_MAX = 27
WORD_MIN = CODE_MIN << FRACTION_BITS
WORD_MAX = ((CODE_MAX + 1) << FRACTION_BITS) - 1
LINES = 31


def words(early, ki, preset_word=15 << FRACTION_BITS):
    """Accumulator words w[0] (the preset) to w[K] for early bits e[1..K]."""
    early = np.asarray(early)
    if early.ndim != 1 or not np.isin(early, (0, 1)).all():
        raise ValueError("early must be a sequence of 0 and 1")
    word = min(max(int(preset_word), WORD_MIN), WORD_MAX)
    sequence = [word]
    for bit in early.tolist():
        word = min(max(word - ki if bit else word + ki, WORD_MIN), WORD_MAX)
        sequence.append(word)
    return np.array(sequence, dtype=np.int64)


def codes(early, ki, split=Split(1, 2, 8), dither_mode=efm.DITHER_ZEROTH,
          preset_word=15 << FRACTION_BITS):
    """DAC code held after each reference edge 1..K."""
    held = words(early, ki, preset_word)[:-1]
    offset = efm.run(held & ((1 << FRACTION_BITS) - 1), split, dither_mode)
    return (held >> FRACTION_BITS) + offset


def thermometer(code):
    """Line k-1 high when code >= k, k = 1..31."""
    code = np.asarray(code)
    return (code[..., None] >= np.arange(1, LINES + 1)).astype(np.int64)
