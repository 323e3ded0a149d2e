"""Bit patterns and the slicer-input source of the demux testbench."""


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
    """PRBS9, x^9 + x^5 + 1, used for the amplitude so the error bits never track the data."""
    return lfsr(count, (9, 5), 9, seed)


def serial_bit(index):
    """Serial bit b(index) of the bench, PRBS7 repeated in both directions."""
    return PRBS7_PERIOD[index % 127]


def tall(index):
    """True where b(index) is sent at the larger amplitude, three bits in four.

    The error sampler decides 1 only on a tall 1, so more tall bits give its stream more ones
    to tell a wrong alignment by. PRBS9 repeated, tall unless it holds 0 at index and index + 1.
    """
    return bool(PRBS9_PERIOD[index % 511] or PRBS9_PERIOD[(index + 1) % 511])


def error_sample(index):
    """Error sampler's decision on b(index): above the threshold only for a tall 1."""
    return int(serial_bit(index) and tall(index))


def slicer_input(first, last, centre, unit, edge, short, high):
    """PWL (time, differential volts) of bits first to last, bit n centred on centre + n unit.

    A 1 is +short or +high and a 0 the same negative, by tall(n). Every level change ramps over
    edge, centred on the bit boundary, and the first bit's level holds from time 0.
    """
    if centre + (first + 0.5) * unit - edge / 2 <= 0:
        raise ValueError(f"bit {first} ends before time 0")

    def level(index):
        size = high if tall(index) else short
        return size if serial_bit(index) else -size

    points = [(0.0, level(first))]
    for index in range(first + 1, last + 1):
        before, after = level(index - 1), level(index)
        if after != before:
            boundary = centre + (index - 0.5) * unit
            points += [(boundary - edge / 2, before), (boundary + edge / 2, after)]
    return points


def pwl_text(points, scale=1.0):
    return " ".join(f"{time * 1e12:.2f}p {scale * value + 0.0:.4f}" for time, value in points)


PRBS7_PERIOD = prbs7(127)
PRBS9_PERIOD = prbs9(511)
