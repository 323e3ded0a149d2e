#!/usr/bin/env python3
"""Figures of the clock chain from the clocks bench's wrdata file."""

import argparse
import math
import sys

# Columns of the wrdata file, in the order the bench writes them. Clock and divider
# signals are differential; the _p columns are single-ended; currents are as ngspice
# gives them for a source, negative when the supply delivers power.
COLUMNS = [
    "clk", "i1", "q1", "i2", "q2", "i3", "q3", "reset",
    "clk_p", "i1_p", "q1_p", "i2_p", "q2_p", "i3_p", "q3_p",
    "vcc", "vdd",
    "current_vcc_buffer", "current_vcc_rank1", "current_vcc_rank2", "current_vcc_rank3",
    "current_vdd_rank1", "current_vdd_rank2", "current_vdd_rank3",
]

# Each divider output and the input edge that moves it; every rank is clocked from the q above
PARENT = {
    "i1": ("clk", +1), "q1": ("clk", -1),
    "i2": ("q1", +1), "q2": ("q1", -1),
    "i3": ("q2", +1), "q3": ("q2", -1),
}

BLOCKS = {
    "clock_buffer": ["current_vcc_buffer"],
    "divider_rank1": ["current_vcc_rank1", "current_vdd_rank1"],
    "divider_rank2": ["current_vcc_rank2", "current_vdd_rank2"],
    "divider_rank3": ["current_vcc_rank3", "current_vdd_rank3"],
}


class MeasureError(Exception):
    pass


def load_wrdata(path, columns=COLUMNS):
    """Read ngspice wrdata output (a time and a value column per vector)."""
    time = []
    values = {name: [] for name in columns}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(columns):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                                   f"expected {2 * len(columns)}")
            try:
                row = [float(field) for field in fields]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(value) for value in row):
                raise MeasureError(f"{path}:{number}: value that is not finite")
            time.append(row[0])
            for k, name in enumerate(columns):
                values[name].append(row[2 * k + 1])
    if len(time) < 2:
        raise MeasureError(f"{path}: no data")
    return time, values


def crossings(time, signal, level=0.0, direction=0):
    """Interpolated times where signal crosses level; direction +1 rising, -1 falling, 0 both."""
    found = []
    for k in range(1, len(time)):
        before = signal[k - 1] - level
        after = signal[k] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (rising and direction >= 0) or (falling and direction <= 0):
            fraction = before / (before - after)
            found.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return found


def window(time, signal, start, stop):
    picked = [v for t, v in zip(time, signal) if start <= t <= stop]
    if not picked:
        raise MeasureError(f"no samples between {start} and {stop}")
    return picked


def swing(time, signal, start, stop):
    picked = window(time, signal, start, stop)
    return max(picked) - min(picked)


def edge_time(time, signal, start, stop):
    """Worst 20 to 80 % time over the rising and falling edges inside the window."""
    picked = window(time, signal, start, stop)
    low, high = min(picked), max(picked)
    if high - low <= 0:
        raise MeasureError("flat signal has no edges")
    level_20 = low + 0.2 * (high - low)
    level_80 = low + 0.8 * (high - low)
    segment = [(t, v) for t, v in zip(time, signal) if start <= t <= stop]
    seg_time = [t for t, _ in segment]
    seg_value = [v for _, v in segment]
    worst = None
    for direction, first, second in ((+1, level_20, level_80), (-1, level_80, level_20)):
        starts = crossings(seg_time, seg_value, first, direction)
        ends = crossings(seg_time, seg_value, second, direction)
        for t_start in starts:
            later = [t for t in ends if t > t_start]
            if not later:
                continue
            duration = later[0] - t_start
            worst = duration if worst is None else max(worst, duration)
    if worst is None:
        raise MeasureError("no complete edge in the window")
    return worst


def latest_before(times, moment):
    earlier = [t for t in times if t < moment]
    if not earlier:
        raise MeasureError(f"no edge before {moment}")
    return earlier[-1]


def chain_delay(edges, name, moment):
    """Time from the 8 GHz rising edge that started the edge of name at moment."""
    current, source, direction = name, moment, +1
    while current != "clk":
        current, direction = PARENT[current]
        source = latest_before(edges[(current, direction)], source)
    if direction < 0:
        # q1 moves on the falling clock edge; count from the rising edge before it
        source = latest_before(edges[("clk", +1)], source)
    return moment - source


def stage_delay(edges, name, moment):
    parent, direction = PARENT[name]
    return moment - latest_before(edges[(parent, direction)], moment)


def reset_check(time, values, edges, first_edge, steady, hold=0.1, tolerance=8e-12):
    """1 when every rank rests at i = 0, q = 1 under reset, and after release each rank's
    q falls first and its i then rises on time at the expected rising input edge: the
    first_edge-th rising clock edge after reset crosses half its height for rank 1, and the
    first rising edge of the q above for ranks 2 and 3."""
    release = crossings(time, values["reset"], 0.5 * max(values["reset"]), -1)
    if not release:
        raise MeasureError("reset never falls")
    release = release[0]
    for rank in ("1", "2", "3"):
        rested_i = window(time, values["i" + rank], release - 300e-12, release)
        rested_q = window(time, values["q" + rank], release - 300e-12, release)
        if max(rested_i) > -hold or min(rested_q) < hold:
            return 0
    for rank in ("1", "2", "3"):
        name_i, name_q = "i" + rank, "q" + rank
        parent, _ = PARENT[name_i]
        parent_rising = [t for t in edges[(parent, +1)] if t > release]
        if parent == "clk":
            parent_rising = parent_rising[first_edge - 1:]
        first_i = [t for t in edges[(name_i, 0)] if t > release]
        first_q = [t for t in edges[(name_q, 0)] if t > release]
        if not parent_rising or not first_i or not first_q:
            return 0
        if first_i[0] not in edges[(name_i, +1)] or first_q[0] not in edges[(name_q, -1)]:
            return 0
        if first_q[0] > first_i[0]:
            return 0
        if latest_before(edges[(parent, +1)], first_i[0]) != parent_rising[0]:
            return 0
        if abs((first_i[0] - parent_rising[0]) - steady[name_i]) > tolerance:
            return 0
    return 1


def measure(time, values, start, stop, first_edge):
    figures = {}
    edges = {}
    for name in ("clk", "i1", "q1", "i2", "q2", "i3", "q3"):
        for direction in (+1, -1, 0):
            edges[(name, direction)] = crossings(time, values[name], 0.0, direction)

    for name in ("clk", "i1", "q1", "i2", "q2", "i3", "q3"):
        figures[f"swing_{name}_mv"] = 1e3 * swing(time, values[name + "_p"], start, stop)
        figures[f"edge_{name}_ps"] = 1e12 * edge_time(time, values[name], start, stop)

    for name in ("i1", "q1", "i2", "q2", "i3", "q3"):
        moments = [t for t in edges[(name, 0)] if start <= t <= stop]
        if not moments:
            raise MeasureError(f"{name} has no edge in the window")
        delays = [chain_delay(edges, name, t) for t in moments]
        stages = [stage_delay(edges, name, t) for t in moments]
        figures[f"delay_{name}_ps"] = 1e12 * sum(delays) / len(delays)
        figures[f"stage_delay_{name}_ps"] = 1e12 * sum(stages) / len(stages)

    steady = {name: 1e-12 * figures[f"stage_delay_{name}_ps"] for name in ("i1", "i2", "i3")}
    figures["reset_state_ok"] = reset_check(time, values, edges, first_edge, steady)

    for block, currents in BLOCKS.items():
        power = 0.0
        for current in currents:
            supply = values["vdd" if "vdd" in current else "vcc"]
            samples = [(t, -i * v) for t, i, v in zip(time, values[current], supply)
                       if start <= t <= stop]
            if len(samples) < 2:
                raise MeasureError(f"no samples of {current}")
            area = sum(0.5 * (a[1] + b[1]) * (b[0] - a[0])
                       for a, b in zip(samples, samples[1:]))
            power += area / (samples[-1][0] - samples[0][0])
        figures[f"power_mw_{block}"] = 1e3 * power
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata")
    parser.add_argument("--start", type=float, default=5e-9, help="window start, s")
    parser.add_argument("--stop", type=float, default=9e-9, help="window stop, s")
    parser.add_argument("--first-edge", type=int, default=2,
                        help="rising clock edge after reset release that rank 1 starts on")
    args = parser.parse_args(argv)
    try:
        time, values = load_wrdata(args.wrdata)
        figures = measure(time, values, args.start, args.stop, args.first_edge)
    except (OSError, MeasureError) as error:
        print(f"clock_chain: {error}", file=sys.stderr)
        print("reset_state_ok = 0")
        return 1
    broken = [name for name, value in figures.items() if not math.isfinite(value)]
    if broken:
        print(f"clock_chain: no finite value for {', '.join(broken)}", file=sys.stderr)
        print("reset_state_ok = 0")
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
