"""PRBS7 (x^7 + x^6 + 1) reference stream, word packing and received-bit alignment."""

from dataclasses import dataclass

import numpy as np

PERIOD = 127


@dataclass
class Alignment:
    offset: int
    errors: int
    checked: int


def prbs7(count, state=0x7F):
    """PRBS7 bits with b[n] = b[n-6] XOR b[n-7].

    The seed gives the first 7 output bits, least significant bit first: b[k] = (state >> k) & 1 for
    k < 7. The default 0x7F starts with seven ones. A zero seed would give all zeros and is refused.
    """
    if not isinstance(state, (int, np.integer)) or not 0 < state < 128:
        raise ValueError(f"PRBS7 state must be 1 to 127, got {state!r}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count!r}")
    bits = np.empty(max(count, 7), dtype=np.uint8)
    bits[:7] = [(state >> k) & 1 for k in range(7)]
    for n in range(7, count):
        bits[n] = bits[n - 6] ^ bits[n - 7]
    return bits[:count]


def words(count, state=0x7F):
    """The prbs7 stream in 16-bit words, bit 0 of each word being the earliest bit."""
    bits = prbs7(16 * count, state).reshape(count, 16).astype(np.int64)
    weights = 1 << np.arange(16, dtype=np.int64)
    return [int(word) for word in bits @ weights]


def align(received):
    """Find the PRBS7 phase that fits `received` best and count the mismatches against it.

    The offset is the index, within one period of prbs7(127) with the default seed, of the bit that
    matches received[0]. Every bit of `received` is checked.
    """
    received = np.asarray(received)
    if received.ndim != 1:
        raise ValueError(f"received bits must be a 1-D array, got shape {received.shape}")
    if len(received) < 14:
        raise ValueError(f"{len(received)} bits received, at least 14 are needed to align a PRBS7")
    if not np.all((received == 0) | (received == 1)):
        raise ValueError("received bits must be 0 or 1")
    received = received.astype(np.uint8)

    reference = prbs7(PERIOD)
    index = (np.arange(PERIOD)[:, None] + np.arange(len(received))[None, :]) % PERIOD
    mismatches = np.count_nonzero(reference[index] != received[None, :], axis=1)
    offset = int(np.argmin(mismatches))
    return Alignment(offset=offset, errors=int(mismatches[offset]), checked=len(received))
