import numpy as np


def prbs(taps, length, seed=None):
    """Fibonacci LFSR output for x^a + x^b + 1 (taps = (a, b)), first bit first."""
    order, tap = taps
    state = [1] * order if seed is None else list(seed)
    if len(state) != order or not any(state):
        raise ValueError("seed must hold order bits, not all zero")
    out = np.empty(length, dtype=np.int8)
    for k in range(length):
        bit = state[order - 1] ^ state[tap - 1]
        out[k] = bit
        state = [bit] + state[:-1]
    return out


def prbs7(length, seed=None):
    return prbs((7, 6), length, seed)
