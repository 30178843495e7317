"""PRBS7 generator and checkers."""

from dataclasses import dataclass

import numpy as np

PRBS7_ORDER = 7
PRBS7_PERIOD = 127
PRBS7_SEED = 0x7F


def prbs7(count, seed=PRBS7_SEED):
    """Return `count` bits of x^7 + x^6 + 1, b[n] = b[n-7] xor b[n-6].

    The first seven bits are the seed, LSB first, so the sequence starts with
    the register's contents and goes on with the recurrence.
    """
    count = int(count)
    if count < 0:
        raise ValueError(f"bit count {count} is negative")
    seed = int(seed)
    if not 0 < seed < 1 << PRBS7_ORDER:
        raise ValueError(f"PRBS7 seed {seed:#x} must be a nonzero 7-bit value")

    bits = np.zeros(max(count, PRBS7_ORDER), dtype=np.uint8)
    bits[:PRBS7_ORDER] = [(seed >> i) & 1 for i in range(PRBS7_ORDER)]
    for n in range(PRBS7_ORDER, count):
        bits[n] = bits[n - 7] ^ bits[n - 6]
    return bits[:count]


def _bits(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D bit array")
    if array.dtype.kind == "f" and not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


@dataclass(frozen=True)
class FreeRunCheck:
    checked: int
    errors: int
    positions: np.ndarray


def check_free_running(received):
    """Self-synchronising check: predict each bit from the seven before it.

    Note that one wrong bit is counted three times (at n, n+6 and n+7), as a
    free-running checker in hardware counts it.
    """
    bits = _bits("received bits", received)
    if bits.size <= PRBS7_ORDER:
        raise ValueError(f"{bits.size} received bits leave nothing to check after the first 7")

    predicted = bits[:-7] ^ bits[1:-6]
    wrong = np.flatnonzero(predicted != bits[7:]) + PRBS7_ORDER
    return FreeRunCheck(checked=bits.size - PRBS7_ORDER, errors=int(wrong.size), positions=wrong)


def aligned_errors(received, expected, start, shifts=(-1, 0, 1)):
    """Count errors of one received burst against the expected stream at each shift.

    Bit i of the burst is compared with expected[start + i + shift].
    """
    word = _bits("received bits", received)
    stream = _bits("expected bits", expected)
    start = int(start)
    errors = {}
    for shift in shifts:
        first = start + int(shift)
        if first < 0 or first + word.size > stream.size:
            raise ValueError(f"expected stream of {stream.size} bits does not cover bits "
                             f"{first} to {first + word.size - 1} for shift {shift}")
        errors[int(shift)] = int(np.count_nonzero(word != stream[first:first + word.size]))
    return errors
