"""Pieces shared by the deser's deck generators."""

CONTROL_START = """.options klu

.control
set num_threads=1
tran 2p $&tstop 0 10p
let hv = vdd / 2
let n = length(time)
let nm1 = n - 1
let nm2 = n - 2
let t1 = time[1,$&nm1]

* expected words at skips 0, 1 and 2, lower and upper group of each burst
"""


def prbs7(n, seed=0x5A):
    """PRBS7 bits, x^7 + x^6 + 1, from a seven-bit state."""
    state, out = seed, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out
