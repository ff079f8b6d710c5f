"""Production trim: sign search on the held offset, then the neighbour check."""

import math


class TrimError(RuntimeError):
    pass


def search(measure, bits=6, falling=True):
    """Find the code with the smallest offset magnitude.

    measure(code) returns the offset at that code. With falling, a higher code lowers the
    offset, which is the trim DAC's sense. Returns (code, offset, {code: offset}).
    """
    offsets = {}

    def offset_at(code):
        if code not in offsets:
            value = measure(code)
            if value is None or not math.isfinite(value):
                raise TrimError(f"no offset at code {code}")
            offsets[code] = value
        return offsets[code]

    # Successive approximation keeps the last code whose offset has the sign of code 0,
    # so the zero crossing lies between it and the next code up.
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if (offset_at(trial) > 0) == falling:
            code = trial

    candidates = [code] + ([code + 1] if code + 1 < (1 << bits) else [])
    best = min(candidates, key=lambda c: (abs(offset_at(c)), c))
    return best, offsets[best], offsets
