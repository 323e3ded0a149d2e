"""Bit comparison and timing margins of the demux testbench, from its wrdata file."""

import argparse
import sys

import numpy as np

from sources import error_sample, serial_bit

# stream J carries serial bit 16 n + J, and e carries the error of 16 n + 14 (doc/stream_map.rst).
# One rank 3 edge presents b(16 n - 1) to b(16 n + 14), so s15 is a word behind the rest.
STREAMS = 16
ERROR_STREAM_BIT = 14
WORD_SHIFT = {15: -1}

UNIT = 62.5e-12
STREAM_BIT = 1e-9

RANKS = {
    1: ("clock4", 125e-12, ["in1_even", "in1_odd"]),
    2: ("clock2", 250e-12, [f"in2_{side}_{r1}" for side in ("even", "odd") for r1 in "ab"]),
    3: ("clock1", 500e-12,
        [f"in3_{side}_{r1}{r2}" for side in ("even", "odd") for r1 in "ab" for r2 in "ab"]),
}

# CML streams and their converters' outputs, CMOS written less vdd/2
CML_STREAMS = [f"s{j}" for j in range(STREAMS)] + ["e_stream"]
CONVERTED = [f"cmos_d{j}" for j in range(STREAMS)] + ["cmos_derr"]


class CheckError(Exception):
    pass


def read_waves(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) < 2:
        raise CheckError(f"{path}: no vector names in the first line")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(header):
        raise CheckError(f"{path}: {len(header)} names but {table.shape[1]} columns")
    waves = {name: table[:, index] for index, name in enumerate(header)}
    if not np.all(np.isfinite(table)):
        raise CheckError(f"{path}: values that are not numbers")
    return waves


def need(waves, name):
    if name not in waves:
        raise CheckError(f"vector {name} is missing")
    return waves[name]


def crossings(time, values, level=0.0, direction=0):
    """Times at which values cross level, linearly interpolated; direction +1 rising, -1 falling."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    first, second = values[index], values[index + 1]
    return time[index] + (level - first) / (second - first) * (time[index + 1] - time[index])


def least_margin(clock_edges, data_edge_lists, bit):
    """Least distance from a clock edge to a data edge of the same bit, as a share of the bit.

    Only data edges within one bit of a clock edge count, so a run of equal bits does not read
    as extra margin.
    """
    least = None
    for data_edges in data_edge_lists:
        data_edges = np.sort(np.asarray(data_edges))
        if len(data_edges) == 0:
            continue
        for edge in clock_edges:
            position = np.searchsorted(data_edges, edge)
            if position > 0 and edge - data_edges[position - 1] < bit:
                distance = edge - data_edges[position - 1]
                least = distance if least is None else min(least, distance)
            if position < len(data_edges) and data_edges[position] - edge < bit:
                distance = data_edges[position] - edge
                least = distance if least is None else min(least, distance)
    if least is None:
        raise CheckError("no data edge within one bit of any clock edge")
    return least / bit


def rank_margin(waves, rank, start):
    clock_name, bit, inputs = RANKS[rank]
    time = need(waves, "time")
    window = time >= start
    edges = crossings(time[window], need(waves, clock_name)[window])
    if len(edges) < 2:
        raise CheckError(f"rank {rank}: clock {clock_name} has no edges after {start:g} s")
    data = [crossings(time[window], need(waves, name)[window]) for name in inputs]
    return least_margin(edges, data, bit)


def capture_edges(waves, start):
    """Rising crossings of the TSPC clock clk1 from start on, where the flops take the streams."""
    time = need(waves, "time")
    edges = crossings(time, need(waves, "cmos_clk1"), direction=1)
    edges = edges[edges >= start]
    if len(edges) < 8:
        raise CheckError(f"only {len(edges)} rising clk1 crossings after {start:g} s, 8 needed")
    return edges


def sample_converters(waves, edges):
    """The converters' outputs at the given clk1 edges, as 0/1 per stream and for e."""
    time = need(waves, "time")

    def bits(name):
        return (np.interp(edges, time, need(waves, name)) > 0).astype(int)

    samples = {j: bits(f"cmos_d{j}") for j in range(STREAMS)}
    return samples, bits("cmos_derr")


def delays_to_clock(data_edges, clock_rises, period):
    """Delay from each data edge to the next clock edge, which must come within period. Data
    edges with no clock edge after them at all are left out."""
    clock_rises = np.sort(np.asarray(clock_rises))
    delays = []
    for edge in np.asarray(data_edges):
        position = np.searchsorted(clock_rises, edge, side="right")
        if position == len(clock_rises):
            continue
        delay = clock_rises[position] - edge
        if delay > period:
            raise CheckError(f"no clock edge within {period:g} s after the edge at {edge:g} s")
        delays.append(delay)
    return delays


def clock_delay(waves, start, period=STREAM_BIT):
    """Data change at a stream or e to the next rising crossing of c1: median, least and most."""
    time = need(waves, "time")
    rises = crossings(time, need(waves, "c1"), direction=1)
    delays = []
    for name in CML_STREAMS:
        edges = crossings(time, need(waves, name))
        delays += delays_to_clock(edges[edges >= start], rises, period)
    if not delays:
        raise CheckError(f"no stream edge followed by a rising c1 crossing after {start:g} s")
    return float(np.median(delays)), float(np.min(delays)), float(np.max(delays))


def path_delays(waves, start):
    """Median delays of the clock path (c1 rising to clk1 rising) and of the data converters
    (a stream's change to its converter's next change), from start on. A converter change more
    than half a stream bit after the stream's is not paired, so a misconnected converter shows
    as bit errors."""
    time = need(waves, "time")
    late = time >= start

    def moves(name, direction=0):
        return crossings(time[late], need(waves, name)[late], direction=direction)

    clock = delays_to_clock(moves("c1", 1), moves("cmos_clk1", 1), STREAM_BIT)
    data = []
    for cml, cmos in zip(CML_STREAMS, CONVERTED):
        after = moves(cmos)
        for edge in moves(cml):
            later = after[(after > edge) & (after <= edge + STREAM_BIT / 2)]
            if len(later):
                data.append(later[0] - edge)
    if not clock or not data:
        raise CheckError(f"no clock or converter edge after {start:g} s")
    return float(np.median(clock)), float(np.median(data))


def capture_margin(waves, edges):
    """Least distance from a rising clk1 crossing to a change at a flop's d input, in 1 ns bits."""
    time = need(waves, "time")
    data = [crossings(time, need(waves, name)) for name in CONVERTED]
    return least_margin(edges, data, STREAM_BIT)


def settle_time(time, values, start, tolerance=0.01, window=1e-9, step=10e-12):
    """Last time at which a bias line's mean over the window before it lies further than
    tolerance from the line's mean from start on. The trailing mean removes clock ripple and
    lags the line, so the figure errs late."""
    if time[-1] - start < window:
        raise CheckError(f"less than {window:g} s of run after {start:g} s")
    grid = np.arange(time[0], time[-1], step)
    line = np.interp(grid, time, values)
    final = float(np.mean(line[grid >= start]))
    if final <= 0:
        raise CheckError(f"a bias line ends at {final:g} V")
    width = int(round(window / step))
    total = np.concatenate([[0.0], np.cumsum(line)])
    mean = (total[width:] - total[:-width]) / width
    outside = np.nonzero(np.abs(mean - final) > tolerance * final)[0]
    if len(outside) == 0:
        return float(grid[width - 1])
    if outside[-1] + width >= len(grid):
        raise CheckError("a bias line is still moving at the end of the run")
    return float(grid[outside[-1] + width])


BIAS_LINES = ("line_tail", "line_cmos")


def bias_settling(waves, start):
    """Latest settling time of the bias lines, which must come before start."""
    time = need(waves, "time")
    settled = max(settle_time(time, need(waves, name), start) for name in BIAS_LINES)
    if settled > start:
        raise CheckError(f"the bias lines settle at {settled * 1e9:.2f} ns, after the compared "
                         f"part starts at {start * 1e9:.2f} ns")
    return settled


def compare(samples, bit_of, error_samples, error_of, words_back=64):
    """Bit errors of the streams and of e at the best word alignment.

    Sample w of stream J must carry bit_of(16 (w + n0 + shift) + J), one n0 for all streams and
    shift from WORD_SHIFT, and e the error of bit 16 (w + n0) + 14. The PRBS7 period is one
    less than eight words, so relabelled streams can match again eight words later; e, whose
    error samples also follow PRBS9, rules those alignments out. Returns (errors, bits,
    errors_e, bits_e, n0).
    """
    count = len(samples[0])
    best = None
    for n0 in range(-words_back, words_back + 1):
        errors = 0
        for j in range(STREAMS):
            shift = WORD_SHIFT.get(j, 0)
            expected = [bit_of(16 * (w + n0 + shift) + j) for w in range(count)]
            errors += int(np.sum(np.asarray(samples[j]) != np.asarray(expected)))
        expected = [error_of(16 * (w + n0) + ERROR_STREAM_BIT) for w in range(len(error_samples))]
        errors_e = int(np.sum(np.asarray(error_samples) != np.asarray(expected)))
        if best is None or errors + errors_e < best[0] + best[2]:
            best = (errors, STREAMS * count, errors_e, len(error_samples), n0)
    return best


def latency(waves, n0, edges, bit_zero):
    """Slicer sampling edge of a word's latest bit (s14) to the change of s14 at the tree.

    The sampling edge is the rising crossing of the buffered 8 GHz clock nearest the bit's
    centre at the source. Only words whose s14 bit differs from the word before count, and the
    change is looked for in the word period that ends at the edge where the flops take the word.
    """
    time = need(waves, "time")
    changes = crossings(time, need(waves, "s14"))
    rises = crossings(time, need(waves, "clock8"), direction=1)
    if len(rises) == 0:
        raise CheckError("the 8 GHz clock never rises")
    delays = []
    for w in range(1, len(edges)):
        bit = 16 * (w + n0) + ERROR_STREAM_BIT
        if serial_bit(bit) == serial_bit(bit - 16):
            continue
        centre = bit_zero + bit * UNIT
        sampled = rises[np.argmin(np.abs(rises - centre))]
        if abs(sampled - centre) > UNIT:
            raise CheckError(f"no rising 8 GHz crossing near the centre of b({bit})")
        inside = changes[(changes > edges[w - 1]) & (changes < edges[w])]
        if len(inside) != 1:
            raise CheckError(f"s14 changes {len(inside)} times in word {w}, once expected")
        delays.append(inside[0] - sampled)
    if not delays:
        raise CheckError("s14 never changes inside the compared words")
    return float(np.median(delays))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("--bit-zero", type=float, required=True,
                        help="centre of serial bit 0 at the slicer-input source, s")
    parser.add_argument("--compare-from", type=float, required=True)
    arguments = parser.parse_args(argv)
    try:
        waves = read_waves(arguments.waves)
        edges = capture_edges(waves, arguments.compare_from)
        samples, error_samples = sample_converters(waves, edges)
        errors, bits, errors_e, bits_e, n0 = compare(samples, serial_bit, error_samples,
                                                     error_sample)
        margins = {rank: rank_margin(waves, rank, arguments.compare_from - 1e-9) for rank in RANKS}
        to_clock = clock_delay(waves, arguments.compare_from)
        clock_path, converter = path_delays(waves, arguments.compare_from)
        capture = capture_margin(waves, edges)
        delay = latency(waves, n0, edges, arguments.bit_zero)
        settled = bias_settling(waves, arguments.compare_from)
    except (CheckError, OSError, ValueError, IndexError) as problem:
        # ngspice copies this line into the run's log, where it voids the run
        print(f"Error: demux_check: {problem}")
        return 1
    print(f"errors = {errors}")
    print(f"bits_compared = {bits}")
    print(f"errors_e = {errors_e}")
    print(f"bits_compared_e = {bits_e}")
    for rank, value in margins.items():
        print(f"margin_rank{rank} = {value:.4f}")
    for suffix, value in zip(("", "_min", "_max"), to_clock):
        print(f"clock_delay{suffix}_ps = {value * 1e12:.1f}")
    print(f"clock_path_ps = {clock_path * 1e12:.1f}")
    print(f"converter_delay_ps = {converter * 1e12:.1f}")
    print(f"capture_margin = {capture:.4f}")
    print(f"latency_ps = {delay * 1e12:.1f}")
    print(f"first_word = {n0}")
    print(f"bias_settle_ns = {settled * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
