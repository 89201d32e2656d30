"""PRBS7 (x^7 + x^6 + 1) and the error count of a received stream."""

import operator

PERIOD = 127
SEED = 0x7F

# Shortest stream that pins down one of the 127 phases with errors still countable.
SHORTEST = 16

# A stream that misses its best phase on more than this share of bits is not PRBS7.
GARBLED_SHARE = 0.25


class PrbsError(ValueError):
    pass


def prbs7(count, seed=SEED):
    """The first count bits of PRBS7 from a seven-bit seed.

    Each bit is b[n] = b[n-6] xor b[n-7], the seed's most significant bit being b[-7].
    """
    if not 0 < seed < 128:
        raise PrbsError("the seed must be a non-zero seven-bit number")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def _checked(bits):
    if bits is None:
        raise PrbsError("no bits received")
    received = []
    for bit in bits:
        try:
            value = operator.index(bit)
        except TypeError:
            raise PrbsError(f"received value {bit!r} is not a bit") from None
        if value not in (0, 1):
            raise PrbsError(f"received value {bit!r} is not a bit")
        received.append(value)
    if len(received) < SHORTEST:
        raise PrbsError(f"{len(received)} bits received, at least {SHORTEST} needed")
    return received


def count_errors(bits):
    """Errors in a received stream and its phase in the PRBS7 period.

    The phase is found once, as the one of the 127 that the whole stream matches best,
    and every bit is then compared against it. A stream that matches no phase
    (random, stuck or inverted data) raises rather than giving a count.
    """
    bits = _checked(bits)
    period = prbs7(PERIOD)
    best = None
    for offset in range(PERIOD):
        errors = sum(bit != period[(offset + k) % PERIOD] for k, bit in enumerate(bits))
        if best is None or errors < best[0]:
            best = (errors, offset)
    errors, offset = best
    if errors > GARBLED_SHARE * len(bits):
        raise PrbsError(f"no PRBS7 phase matches: the best misses {errors} of {len(bits)} bits")
    return errors, offset
