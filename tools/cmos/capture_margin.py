"""Capture margin of the 1 GHz TSPC shift stage, from the tspc bench's wrdata file."""

import argparse
import sys

import numpy as np

BIT = 1e-9
CLOCK = "clk1"
DATA_INPUTS = ("data_out", "stream_out")
LEAST_CLOCK_EDGES = 8


class CheckError(Exception):
    pass


def read_waves(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) < 2 or header[0] != "time":
        raise CheckError(f"{path}: no time column and vector names in the first line")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(header):
        raise CheckError(f"{path}: {len(header)} names but {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise CheckError(f"{path}: values that are not numbers")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, values, level, direction=0):
    """Times at which values cross level, linearly interpolated; direction +1 rising, -1 falling."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    first, second = values[index], values[index + 1]
    return time[index] + (level - first) / (second - first) * (time[index + 1] - time[index])


def capture_distances(clock_edges, data_edge_lists, bit=BIT):
    """Least time from a data edge to the clock edge after it (setup side) and from a clock edge
    to the data edge after it (hold side). Data edges more than one bit away do not count, so a
    run of equal bits does not read as extra margin. Returns (setup, hold) in seconds."""
    setup, hold = [], []
    for data_edges in data_edge_lists:
        data_edges = np.sort(np.asarray(data_edges))
        if len(data_edges) == 0:
            continue
        for edge in clock_edges:
            position = np.searchsorted(data_edges, edge)
            if position > 0 and edge - data_edges[position - 1] < bit:
                setup.append(edge - data_edges[position - 1])
            if position < len(data_edges) and data_edges[position] - edge < bit:
                hold.append(data_edges[position] - edge)
    if not setup or not hold:
        raise CheckError("no data edge within one bit on both sides of the clock edges")
    return min(setup), min(hold)


def capture_margin(waves, start, stop, level, bit=BIT):
    if stop <= start:
        raise CheckError(f"empty window from {start:g} to {stop:g} s")
    for name in ("time", CLOCK) + DATA_INPUTS:
        if name not in waves:
            raise CheckError(f"vector {name} is missing")
    time = waves["time"]
    clock_edges = crossings(time, waves[CLOCK], level, direction=1)
    clock_edges = clock_edges[(clock_edges >= start) & (clock_edges <= stop)]
    if len(clock_edges) < LEAST_CLOCK_EDGES:
        raise CheckError(f"only {len(clock_edges)} rising {CLOCK} edges in the window, "
                         f"{LEAST_CLOCK_EDGES} needed")
    data = [crossings(time, waves[name], level) for name in DATA_INPUTS]
    setup, hold = capture_distances(clock_edges, data, bit)
    return min(setup, hold) / bit, setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window end, s")
    parser.add_argument("--level", type=float, required=True, help="crossing level, V")
    arguments = parser.parse_args(argv)
    try:
        margin, setup, hold = capture_margin(read_waves(arguments.waves), arguments.start,
                                             arguments.stop, arguments.level)
    except (CheckError, OSError, ValueError) as problem:
        # ngspice's own error prefix, so that the run is voided
        print(f"Error: capture_margin failed: {problem}")
        return 1
    print(f"capture_margin = {margin:.4f}")
    print(f"capture_setup_ps = {setup * 1e12:.1f}")
    print(f"capture_hold_ps = {hold * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
