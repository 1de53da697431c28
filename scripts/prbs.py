"""PRBS7 source and the bit comparison with alignment search."""
import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, starting from a non-zero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be 1..127")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(new)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=int)


def compare(received, sent):
    """Best alignment of received bits within the periodic sent sequence.

    Returns (errors, bits, offset): offset is the index in `sent` that lines up with the
    first received bit. `sent` must hold at least one period plus the received length.
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    if received.size == 0:
        raise ValueError("no received bits")
    if not np.isin(received, (0, 1)).all() or not np.isin(sent, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    span = sent.size - received.size + 1
    if span < 1:
        raise ValueError("sent sequence shorter than the received bits")
    errors = [int(np.count_nonzero(sent[offset:offset + received.size] != received))
              for offset in range(min(span, PERIOD))]
    offset = int(np.argmin(errors))
    return errors[offset], int(received.size), offset
