"""Bit patterns and PWL sources for the demux testbench."""


def lfsr(count, taps, length, seed):
    """Fibonacci LFSR bits, first bit first; taps are 1-based register stages."""
    if not 0 < seed < (1 << length):
        raise ValueError(f"seed must be 1..{(1 << length) - 1}")
    state = seed
    bits = []
    for _ in range(count):
        new = 0
        for tap in taps:
            new ^= (state >> (tap - 1)) & 1
        bits.append(new)
        state = ((state << 1) | new) & ((1 << length) - 1)
    return bits


def prbs7(count, seed=0x7F):
    """PRBS7, x^7 + x^6 + 1."""
    return lfsr(count, (7, 6), 7, seed)


def prbs9(count, seed=0x1FF):
    """PRBS9, x^9 + x^5 + 1, used as the error pattern so it never tracks the data."""
    return lfsr(count, (9, 5), 9, seed)


# Interval k of the bench's slicer outputs carries the even bit b(2k - 4) and the odd bit
# b(2k - 5). The offset puts the word boundaries on multiples of 16 for the bench's reset and
# clock timing (doc/stream_map.rst).
BIT_OFFSET = 4


def serial_bit(index):
    """Serial bit b(index) of the bench, PRBS7 repeated in both directions."""
    return PRBS7_PERIOD[index % 127]


def interval_of(even_bit):
    """Bench interval (8 GHz period) whose even output carries serial bit even_bit."""
    if even_bit % 2:
        raise ValueError(f"b({even_bit}) is an odd bit")
    return (even_bit + BIT_OFFSET) // 2


def even_bits(count):
    return [serial_bit(2 * k - BIT_OFFSET) for k in range(count)]


def odd_bits(count):
    """The odd sampler's bit in the same interval is one earlier than the even one."""
    return [serial_bit(2 * k - 1 - BIT_OFFSET) for k in range(count)]


def error_sample(k):
    """Error sample e(k) of interval k, the error of even bit b(2k - 4); PRBS9 repeated."""
    return PRBS9_PERIOD[k % 511]


def error_bits(count):
    return [error_sample(k) for k in range(count)]


def pwl_points(bits, start, period, edge, amplitude):
    """PWL (time, value) points of a +-amplitude NRZ pattern whose bit k starts at start + k period."""
    level = amplitude if bits[0] else -amplitude
    points = [(0.0, level)]
    for index in range(1, len(bits)):
        new = amplitude if bits[index] else -amplitude
        if new != level:
            time = start + index * period
            points.append((time, level))
            points.append((time + edge, new))
            level = new
    return points


def pwl_text(points, sign=1):
    return " ".join(f"{time * 1e12:.2f}p {sign * value:.3f}" for time, value in points)


PRBS7_PERIOD = prbs7(127)
PRBS9_PERIOD = prbs9(511)
