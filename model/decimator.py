import numpy as np

RATIO = 64
ORDER = 3
OFFSET = 1 << 17                    # mid-scale, RATIO**ORDER / 2
FULL_SCALE = RATIO**ORDER - OFFSET  # word of an all-ones stream

# The integrators are registers, so the sum sampled at a decimation edge ends three bits earlier.
PIPELINE = ORDER


def decimate(bits):
    """Words and valid flags in the order the decimator presents them after reset.

    Bit n is the one sampled at rising edge n, counting from the first edge after rst_n is
    released. Word j appears at edge RATIO * (j + 1) - 1 and holds for RATIO cycles, so a stream
    of N bits gives N // RATIO words. Integrators and combs start from zero, and the first
    ORDER words, whose window reaches back before reset, are not valid.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("the bitstream must be one-dimensional")
    if bits.size and not np.all((bits == 0) | (bits == 1)):
        raise ValueError("the bitstream must hold only 0 and 1")
    count = bits.size // RATIO

    # INTEGRATORS
    total = bits.astype(np.int64)
    for _ in range(ORDER):
        total = np.cumsum(total)

    # DECIMATION
    ends = RATIO * np.arange(1, count + 1) - 1 - PIPELINE
    samples = total[ends]

    # COMBS
    for _ in range(ORDER):
        samples = np.diff(samples, prepend=0)

    words = samples - OFFSET
    valid = np.arange(count) >= ORDER
    return words, valid


def word_edges(count):
    """Rising edges after reset at which the first `count` words appear."""
    return RATIO * np.arange(1, count + 1) - 1
