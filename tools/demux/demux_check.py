"""Bit comparison and timing margins of the demux testbench, from its wrdata file."""

import argparse
import sys

import numpy as np

from sources import error_sample, interval_of, serial_bit

# stream J carries serial bit 16 n + J, and e carries the error of 16 n + 14 (doc/stream_map.rst).
# One rank 3 edge presents b(16 n - 1) to b(16 n + 14), so s15 is a word behind the rest.
STREAMS = 16
ERROR_STREAM_BIT = 14
WORD_SHIFT = {15: -1}

# The streams are read this long after c1 rises. It is the clock converter and driver (364 ps)
# less a data converter (140 ps) at typical, from the tspc bench (doc/cmos.rst).
READ_DELAY = 224e-12

RANKS = {
    1: ("clock4", 125e-12, ["in1_even", "in1_odd"]),
    2: ("clock2", 250e-12, [f"in2_{side}_{r1}" for side in ("even", "odd") for r1 in "ab"]),
    3: ("clock1", 500e-12,
        [f"in3_{side}_{r1}{r2}" for side in ("even", "odd") for r1 in "ab" for r2 in "ab"]),
}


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


def sample_instants(waves, start):
    """Times at which the TSPC flops take the streams, referred to the CML streams."""
    time = need(waves, "time")
    edges = crossings(time, need(waves, "c1"), direction=1) + READ_DELAY
    edges = edges[(edges >= start) & (edges <= time[-1])]
    if len(edges) < 8:
        raise CheckError(f"only {len(edges)} TSPC clock edges after {start:g} s, 8 needed")
    return edges


def sample_streams(waves, edges):
    """Stream levels at the given instants, as 0/1 per stream and for e."""
    time = need(waves, "time")
    samples = {j: (np.interp(edges, time, need(waves, f"s{j}")) > 0).astype(int)
               for j in range(STREAMS)}
    error_samples = (np.interp(edges, time, need(waves, "e_stream")) > 0).astype(int)
    return samples, error_samples


def delays_to_clock(data_edges, clock_rises, period):
    """Delay from each data edge to the next rising clock crossing, which must come within one
    clock period."""
    clock_rises = np.sort(np.asarray(clock_rises))
    delays = []
    for edge in np.asarray(data_edges):
        position = np.searchsorted(clock_rises, edge, side="right")
        if position == len(clock_rises):
            continue
        delay = clock_rises[position] - edge
        if delay > period:
            raise CheckError(f"no rising c1 crossing within {period:g} s of a data edge at {edge:g} s")
        delays.append(delay)
    return delays


def clock_delay(waves, start, period=1e-9):
    """Data change at a stream or e to the next rising crossing of c1: median, least and most."""
    time = need(waves, "time")
    rises = crossings(time, need(waves, "c1"), direction=1)
    delays = []
    for name in [f"s{j}" for j in range(STREAMS)] + ["e_stream"]:
        edges = crossings(time, need(waves, name))
        delays += delays_to_clock(edges[edges >= start], rises, period)
    if not delays:
        raise CheckError(f"no stream edge followed by a rising c1 crossing after {start:g} s")
    return float(np.median(delays)), float(np.min(delays)), float(np.max(delays))


def compare(samples, bit_of, error_samples, error_of, words_back=64):
    """Bit errors of the streams and of e at the best word alignment.

    Sample w of stream J must carry bit_of(16 (w + n0 + shift) + J), one n0 for all streams and
    shift from WORD_SHIFT, and e the error of bit 16 (w + n0) + 14. The PRBS7 period is one
    less than eight words, so relabelled streams can match again eight words later; e, from its
    own pattern, rules those alignments out. Returns (errors, bits, errors_e, bits_e, n0).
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


def latency(waves, n0, word_edges, data_start, slicer_delay):
    """Slicer sampling edge of a word's latest bit (s14) to the change of s14 at the tree.

    Only words whose s14 bit differs from the word before count, and the change is looked for
    in the word period that ends at the word's TSPC clock edge.
    """
    time = need(waves, "time")
    changes = crossings(time, need(waves, "s14"))
    delays = []
    for w in range(1, len(word_edges)):
        bit = 16 * (w + n0) + ERROR_STREAM_BIT
        if serial_bit(bit) == serial_bit(bit - 16):
            continue
        # the slicer takes the bit one slicer delay before its interval starts
        sampled = data_start + interval_of(bit) * 125e-12 - slicer_delay
        inside = changes[(changes > word_edges[w - 1]) & (changes < word_edges[w])]
        if len(inside) != 1:
            raise CheckError(f"s14 changes {len(inside)} times in word {w}, once expected")
        delays.append(inside[0] - sampled)
    if not delays:
        raise CheckError("s14 never changes inside the compared words")
    return float(np.median(delays))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("--data-start", type=float, required=True,
                        help="crossing time of the first data interval's edge, s")
    parser.add_argument("--slicer-delay", type=float, required=True)
    parser.add_argument("--compare-from", type=float, required=True)
    arguments = parser.parse_args(argv)
    try:
        waves = read_waves(arguments.waves)
        edges = sample_instants(waves, arguments.compare_from)
        samples, error_samples = sample_streams(waves, edges)
        errors, bits, errors_e, bits_e, n0 = compare(
            samples, serial_bit, error_samples, lambda bit: error_sample(interval_of(bit)))
        margins = {rank: rank_margin(waves, rank, arguments.compare_from - 1e-9) for rank in RANKS}
        to_clock = clock_delay(waves, arguments.compare_from)
        delay = latency(waves, n0, edges, arguments.data_start, arguments.slicer_delay)
    except (CheckError, OSError, ValueError, IndexError) as problem:
        print(f"demux_check failed: {problem}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"bits_compared = {bits}")
    print(f"errors_e = {errors_e}")
    print(f"bits_compared_e = {bits_e}")
    for rank, value in margins.items():
        print(f"margin_rank{rank} = {value:.4f}")
    for suffix, value in zip(("", "_min", "_max"), to_clock):
        print(f"clock_delay{suffix}_ps = {value * 1e12:.1f}")
    print(f"latency_ps = {delay * 1e12:.1f}")
    print(f"first_word = {n0}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
