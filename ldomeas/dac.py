"""The trim DAC's steps from its bit weights.

The DAC is binary: the input offset at a code c is Vos(c) = Vos(0) - sum of the weights W_k of the bits set in c
(the offset falls as the code rises). The step from c to c + 1 clears the k trailing ones of c and sets bit k, so

    step(c) = Vos(c) - Vos(c + 1) = W_k - (W_0 + ... + W_(k-1)),   k = the number of trailing ones of c,

and the 63 steps take only six values, one per bit. The search keeps the largest code that does not overshoot,
so its residual lies between 0 and the step at the code it found; a step below 0 (a non-monotonic carry) leaves
the residual to the lower bits and costs nothing. The weights are read near the middle of the range, where the
search ends (the amplifier is at balance there): W_k = Vos(32) - Vos(32 + 2^k) for k = 0..4, and the carry of
the top bit directly, step_5 = Vos(31) - Vos(32). Seven codes give all six steps.
"""

import numpy as np

from .errors import MeasureError

BITS = 6
CODES = (31, 32, 33, 34, 36, 40, 48)


def trailing_ones(code):
    """The number of trailing 1 bits of a code 0..62 (the bit that its step to code + 1 sets)."""
    code = int(code)
    if not 0 <= code < 2 ** BITS - 1:
        raise MeasureError(f"code {code} has no step to a next code in 0..{2 ** BITS - 1}")
    k = 0
    while code >> k & 1:
        k += 1
    return k


def carry_steps(vos):
    """The six steps [step_0 .. step_5] (V) from the offsets {code: Vos} at the seven CODES (see the module)."""
    missing = [c for c in CODES if c not in vos]
    if missing:
        raise MeasureError(f"no offset at code(s) {', '.join(map(str, missing))}")
    for c in CODES:
        if not np.isfinite(vos[c]):
            raise MeasureError(f"the offset at code {c} is not finite")
    if not vos[32] > vos[48]:
        raise MeasureError(f"the offset rises with the code ({vos[32] * 1e3:.4g} mV at 32, {vos[48] * 1e3:.4g} mV at "
                           "48): the DAC's polarity is reversed")
    weights = [vos[32] - vos[32 + 2 ** k] for k in range(BITS - 1)]
    steps = [weights[k] - sum(weights[:k]) for k in range(BITS - 1)]
    steps.append(vos[31] - vos[32])
    return [float(s) for s in steps]


def step_at(code, steps):
    """The step from code to code + 1 (V)."""
    return steps[trailing_ones(code)]


def worst_steps(steps):
    """(largest, smallest) step over every code the search can reach, 0..62 to the next code."""
    if len(steps) != BITS:
        raise MeasureError(f"{len(steps)} steps, not {BITS}")
    every = [step_at(c, steps) for c in range(2 ** BITS - 1)]
    return max(every), min(every)


def split_by_code(code, *columns):
    """Group the rows of a sweep that walks the codes: {code: [column arrays of its rows]}. The code column must
    hold whole numbers (within 1e-3)."""
    code = np.asarray(code, dtype=float)
    whole = np.round(code)
    if code.size == 0 or np.any(np.abs(code - whole) > 1e-3):
        raise MeasureError("the code column holds a value that is not a whole code")
    groups = {}
    for c in np.unique(whole):
        rows = whole == c
        groups[int(c)] = [np.asarray(col, dtype=float)[rows] for col in columns]
    return groups


def check_lines(code, lines, vddaon, code_from_bits):
    """Each row's six trim lines (LSB first, at the DAC's input) must spell the row's code: a bench that drives the
    wrong line or level fails here. code_from_bits(levels, vddaon) decodes one row."""
    code = np.asarray(code, dtype=float)
    lines = [np.asarray(line, dtype=float) for line in lines]
    vddaon = np.broadcast_to(np.asarray(vddaon, dtype=float), code.shape)
    if len(lines) != BITS or any(line.shape != code.shape for line in lines):
        raise MeasureError(f"{len(lines)} trim lines for {BITS} bits, or of another length than the code column")
    for i in range(code.size):
        found = code_from_bits([line[i] for line in lines], vddaon[i])
        if found != round(code[i]):
            raise MeasureError(f"row {i}: the trim lines spell code {found}, the bench meant {round(code[i])}")
