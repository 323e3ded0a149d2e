#!/usr/bin/env python3
"""Least-eye PRBS7 source for the slicer bank bench, and its eye and error checks."""

import argparse
import math
import sys

import numpy as np

from slicer_check import MeasureError, clock_edges, column, delay, load, prbs7

UI = 62.5e-12
LEVEL = 0.025
BOUND = 0.35
EDGE = 15e-12
SEED = 2718
FIRST_FORCED = 16


def crossing_offsets(bits, bound=BOUND, seed=SEED, first=FIRST_FORCED, pulses=False):
    """Offset of each bit boundary's crossing, in UI, for boundary k between bits k - 1 and k.

    Draws from a fixed seed are stretched so that the rising transitions from bit first on
    span exactly [-bound, +bound], and so do the falling ones. A rising and a falling crossing
    then meet at zero at each edge of the eye, which makes its inner width exactly 1 - 2 bound
    UI. The boundaries before bit first stay on time. With pulses, the first isolated 1 and the first
    isolated 0 from bit first on then get their leading crossing at +bound and their trailing
    one at -bound, so each sign also has one bit of exactly 1 - 2 bound UI.
    """
    if not 0 <= bound < 0.5:
        raise MeasureError(f"the crossing bound must lie in [0, 0.5) UI, got {bound}")
    count = len(bits)
    first = max(first, 1)
    draws = np.random.default_rng(seed).uniform(-1.0, 1.0, count)
    offsets = np.zeros(count)
    for value in (1, 0):
        moving = [k for k in range(first, count) if bits[k] == value and bits[k - 1] != value]
        if len(moving) < 2:
            raise MeasureError(f"fewer than two transitions to {value} from bit {first} on")
        low, high = draws[moving].min(), draws[moving].max()
        offsets[moving] = bound * (2 * (draws[moving] - low) / (high - low) - 1)
    if not pulses:
        return offsets

    # The second pulse starts after the first one's trailing crossing, so neither overwrites
    # the other.
    begin = first
    for value in (1, 0):
        for k in range(begin, count - 1):
            if bits[k] == value and bits[k - 1] != value and bits[k + 1] != value:
                offsets[k], offsets[k + 1] = bound, -bound
                begin = k + 2
                break
        else:
            raise MeasureError(f"the pattern holds no isolated {value} from bit {begin} on")
    return offsets


def source_points(bits, offsets, start, unit=UI, level=LEVEL, edge=EDGE):
    """PWL (time, differential volts) of the bits from start, -level before bit 0.

    A 1 is +level and a 0 is -level. Every level change ramps linearly over edge, centred on
    its crossing, which lies offsets[k] UI from the nominal boundary start + k unit.
    """
    if len(offsets) != len(bits):
        raise MeasureError(f"{len(offsets)} offsets for {len(bits)} bits")
    moving = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    shortest = (1 - 2 * float(np.max(np.abs(offsets[moving])))) * unit
    if edge > shortest:
        raise MeasureError(f"{edge * 1e12:g} ps edges overlap in a {shortest * 1e12:g} ps bit")
    if start - edge / 2 - abs(offsets[0]) * unit <= 0:
        raise MeasureError("the first bit starts before time 0")
    points = [(0.0, -level)]
    previous = -level
    for k, bit in enumerate(bits):
        target = level if bit else -level
        if target != previous:
            crossing = start + (k + offsets[k]) * unit
            points += [(crossing - edge / 2, previous), (crossing + edge / 2, target)]
            previous = target
    return points


def pattern(count, start, seed=SEED, bound=BOUND, unit=UI, level=LEVEL, edge=EDGE, pulses=False):
    bits = prbs7(count)
    offsets = crossing_offsets(bits, bound, seed, pulses=pulses)
    return bits, source_points(bits, offsets, start, unit, level, edge)


def eye(time, values, bits, start, window, scan, unit=UI, step=0.25e-12):
    """Inner eye of a waveform carrying bits from start.

    Bit k is sampled at start + k unit + d for each delay d in scan, over the bits whose sample
    lies in window. The opening at d is the least sample of the 1 bits less the largest of the
    0 bits. Returns the height (largest opening), the delays of the left and right edges where
    the opening around the best delay crosses zero, interpolated, and the best delay.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    delays = np.arange(scan[0], scan[1] + step / 2, step)
    openings = []
    for offset in delays:
        moments = start + np.arange(len(bits)) * unit + offset
        inside = (moments >= window[0]) & (moments <= window[1])
        ones, zeros = inside & (bits == 1), inside & (bits == 0)
        if not ones.any() or not zeros.any():
            raise MeasureError("the eye window holds no 1 or no 0 bit")
        if moments[inside][0] < time[0] or moments[inside][-1] > time[-1]:
            raise MeasureError("the eye window reaches outside the waveform")
        samples = np.interp(moments, time, values)
        openings.append(samples[ones].min() - samples[zeros].max())
    openings = np.array(openings)
    best = int(np.argmax(openings))
    if openings[best] <= 0:
        raise MeasureError("the eye is closed")
    left = best
    while left > 0 and openings[left - 1] > 0:
        left -= 1
    right = best
    while right < len(openings) - 1 and openings[right + 1] > 0:
        right += 1
    if left == 0 or right == len(openings) - 1:
        raise MeasureError("the eye reaches the end of the delay scan")

    def edge_at(inner, outer):
        fraction = openings[inner] / (openings[inner] - openings[outer])
        return delays[inner] + fraction * (delays[outer] - delays[inner])

    return float(openings[best]), edge_at(left, left - 1), edge_at(right, right + 1), float(delays[best])


def decisions(data, bits, start, skip, unit=UI):
    """Errors and bits compared for the even, odd and error outputs against the sent bits.

    After each rising clock edge the even output carries the bit sampled at that edge, the odd
    output the bit sampled at the falling edge before it, and the error output its decision on
    the even bit. Each output is read half a clock period after its mean delay from the rising
    edge, as slicer_check does. The error sampler's threshold must lie between the two levels,
    so its decisions equal the even bits.
    """
    time = data["time"]
    rising, _ = clock_edges(data)
    period = float(np.median(np.diff(rising)))
    if not 1.5 * unit < period < 2.5 * unit:
        raise MeasureError(f"the clock period is {period * 1e12:.1f} ps, expected two UI")
    counts = {}
    for name, lag in (("even", 0), ("odd", 1), ("error", 0)):
        signal = column(data, name)
        late = delay(data, name) + period / 2
        errors = compared = 0
        for edge in rising:
            index = math.floor((edge - start) / unit) - lag
            if index < skip or index >= len(bits) or edge + late > time[-1]:
                continue
            value = float(np.interp(edge + late, time, signal))
            errors += int((value > 0) != bool(bits[index]))
            compared += 1
        counts[name] = (errors, compared)
    return counts


def clock_less_centre(data, centre, start, unit=UI):
    """Circular mean of the clock's crossings, rising and falling, less the eye centre, both
    after the start of a bit, folded into half a UI either side."""
    rising, falling = clock_edges(data)
    edges = np.concatenate([rising, falling]) - start
    angles = 2 * math.pi * edges / unit
    mean = math.atan2(np.sin(angles).mean(), np.cos(angles).mean()) * unit / (2 * math.pi)
    offset = (mean - centre) % unit
    return offset - unit if offset > unit / 2 else offset


def check(path, count, start, skip, seed=SEED, bound=BOUND, unit=UI, pulses=False):
    data = load(path)
    bits, _ = pattern(count, start, seed, bound, unit, pulses=pulses)
    counts = decisions(data, bits, start, skip, unit)
    time = data["time"]
    window = (start + (skip - 0.5) * unit, min(start + count * unit, time[-1]) - unit)
    height, left, right, _ = eye(time, column(data, "input"), bits, start, window, (-0.25 * unit, 1.25 * unit), unit)
    centre = (left + right) / 2
    return {
        "errors": counts["even"][0] + counts["odd"][0],
        "bits_compared": counts["even"][1] + counts["odd"][1],
        "errors_even": counts["even"][0],
        "errors_odd": counts["odd"][0],
        "errors_error_sampler": counts["error"][0],
        "bits_error_sampler": counts["error"][1],
        "eye_height_mv": height * 1e3,
        "eye_width_ui": (right - left) / unit,
        "eye_centre_ps": centre * 1e12,
        "clock_less_centre_ps": clock_less_centre(data, centre, start, unit) * 1e12,
    }


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # ngspice copies this line into the run's log, where it voids the run
        print(f"Error: bank_eye: {message}")
        sys.exit(2)


def main(argv=None):
    parser = Parser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    check_command = commands.add_parser("check", help="errors and input eye from a wrdata file")
    check_command.add_argument("file", help="columns time clock even odd error input")
    check_command.add_argument("--bits", type=int, required=True, help="bits sent")
    check_command.add_argument("--start", type=float, required=True, help="s, start of bit 0")
    check_command.add_argument("--skip", type=int, default=8, help="bits settling before compare")
    check_command.add_argument("--seed", type=int, default=SEED)
    check_command.add_argument("--pulses", action="store_true", help="the pattern with isolated short bits")
    check_command.add_argument("--bound", type=float, default=BOUND, help="UI, largest crossing offset")
    args = parser.parse_args(argv)
    try:
        figures = check(args.file, args.bits, args.start, args.skip, args.seed, args.bound, pulses=args.pulses)
    except MeasureError as error:
        print(f"Error: bank_eye {args.command}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
