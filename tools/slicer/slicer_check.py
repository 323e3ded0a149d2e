#!/usr/bin/env python3
"""Figures of the slicer bank from the wrdata files of the offset and slicer benches."""

import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def load(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not header or scale and header[0] != scale:
        raise MeasureError(f"{path}: no header line starting with {scale}")
    if len(rows) < (2 if scale else 1):
        raise MeasureError(f"{path}: no data")
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    if scale and np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, k] for k, name in enumerate(header)}


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column {name}; there are {', '.join(sorted(data))}")
    return data[name]


def crossings(time, values, direction):
    """Times where values cross zero, +1 rising, -1 falling, interpolated linearly."""
    sign = np.sign(values)
    # A sample sitting exactly on zero takes the sign of the sample before it
    for k in range(1, len(sign)):
        if sign[k] == 0:
            sign[k] = sign[k - 1]
    found = np.nonzero(sign[1:] * sign[:-1] < 0)[0]
    found = found[np.sign(values[found + 1] - values[found]) == direction]
    fraction = values[found] / (values[found] - values[found + 1])
    return time[found] + fraction * (time[found + 1] - time[found])


def clock_edges(data):
    time, clock = data["time"], column(data, "clock")
    rising, falling = crossings(time, clock, +1), crossings(time, clock, -1)
    if len(rising) < 3 or len(falling) < 3:
        raise MeasureError("the clock has fewer than three edges")
    return rising, falling


def decisions(data, output, phase, after):
    """Each decision of a sampler with the input at the clock edge that took it.

    The output of a decision taken at a rising edge is read half a period after its mean
    clock-to-output delay. For the falling phase the deciding edge is the falling edge half a
    period before the rising edge that moves the output.
    """
    time = data["time"]
    rising, _ = clock_edges(data)
    period = float(np.median(np.diff(rising)))
    lag = delay(data, output) + period / 2
    signal, ramp = column(data, output), column(data, "input")
    taken = []
    for edge in rising[rising >= after]:
        if edge + lag > time[-1]:
            break
        deciding = edge - period / 2 if phase == "falling" else edge
        taken.append((float(np.interp(deciding, time, ramp)),
                      int(np.interp(edge + lag, time, signal) > 0)))
    return taken


def trip(data, output, phase, after):
    """Inputs at which a sampler's decision turns, in a slow input ramp up and back down.

    We count the decisions rather than look for the one edge where they change, so that a few
    decisions that toggle near the trip point give their median. Returns the trip going up and
    the trip coming down.
    """
    taken = decisions(data, output, phase, after)
    inputs = np.array([level for level, _ in taken])
    steps = np.diff(inputs)
    if len(steps) < 4:
        raise MeasureError(f"{output}: only {len(taken)} decisions after {after * 1e9:g} ns")
    peak = int(np.argmax(inputs))
    parts = {+1: taken[:peak + 1], -1: taken[peak:]}
    points = {}
    for direction, part in parts.items():
        levels = np.array([level for level, _ in part])
        step = np.diff(levels)
        if len(part) < 4 or not np.all(direction * step > 0):
            raise MeasureError(f"{output}: the input does not ramp up and then down")
        start, stop = (0, 1) if direction > 0 else (1, 0)
        if part[0][1] != start or part[-1][1] != stop:
            raise MeasureError(f"{output}: the decision does not change within the "
                               f"{'rising' if direction > 0 else 'falling'} ramp")
        before = sum(1 for _, bit in part if bit == start)
        points[direction] = levels[0] + (before - 0.5) * float(np.mean(step))
    return points[+1], points[-1]


def worse(offsets):
    """Signed offset of the sampler with the larger magnitude, from {sampler: offset}.

    A tie in magnitude with opposite signs gives the positive one, so the pick never depends on
    the order in which the samplers are listed.
    """
    if len(offsets) < 2:
        raise MeasureError(f"the worse offset needs two samplers, got {', '.join(offsets) or 'none'}")
    for name, value in offsets.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name}: no offset")
    return max(offsets.items(), key=lambda item: (abs(item[1]), item[1]))


def prbs7(count):
    """PRBS7, x^7 + x^6 + 1, from the all-ones state."""
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pattern_pwl(count, start, unit, edge, high, low):
    """PWL points of count PRBS7 bits from start, one unit interval each, edges centred on the
    bit boundaries."""
    bits = prbs7(count)
    points = [(0.0, low)]
    level = low
    for k, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            boundary = start + k * unit
            points += [(boundary - edge / 2, level), (boundary + edge / 2, target)]
            level = target
    return points


def compare(data, start, unit, count, skip):
    """Bit errors of the even and odd outputs against PRBS7 sent from start.

    After each rising edge the even output carries the bit sampled at that edge and the odd
    output the bit sampled at the falling edge before it. Each decision is read half a clock
    period after the output's mean delay.
    """
    time = data["time"]
    rising, _ = clock_edges(data)
    period = float(np.median(np.diff(rising)))
    delays = {name: delay(data, name) for name in ("even", "odd")}
    bits = prbs7(count)
    errors = compared = 0
    least = math.inf
    for edge in rising:
        index = math.floor((edge - start) / unit)
        if index - 1 < skip or index >= count:
            continue
        for name, sampled in (("even", index), ("odd", index - 1)):
            moment = edge + delays[name] + period / 2
            if moment > time[-1]:
                continue
            value = float(np.interp(moment, time, column(data, name)))
            least = min(least, abs(value))
            errors += int((value > 0) != bool(bits[sampled]))
            compared += 1
    if compared == 0:
        raise MeasureError("no bit could be compared")
    return errors, compared, least, delays


def delay(data, output):
    """Mean time from a rising clock edge to the output's next zero crossing."""
    time = data["time"]
    rising, _ = clock_edges(data)
    signal = column(data, output)
    moves = np.sort(np.concatenate([crossings(time, signal, +1), crossings(time, signal, -1)]))
    moves = moves[moves > rising[0]]
    if len(moves) == 0:
        raise MeasureError(f"{output} never changes")
    edges = rising[np.searchsorted(rising, moves) - 1]
    return float(np.mean(moves - edges))


def power(data, supplies, after):
    """Mean power into the block from after to the end of the data.

    supplies maps each current column, positive into the block, to its voltage column.
    """
    time = data["time"]
    late = time >= after
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"no data after {after * 1e9:g} ns")
    span = time[late][-1] - time[late][0]
    total = 0.0
    for current, voltage in supplies.items():
        watts = column(data, current)[late] * column(data, voltage)[late]
        total += np.trapezoid(watts, time[late]) / span
    if total <= 0:
        raise MeasureError(f"power is {total} W; a current column has the wrong sign")
    return total


def sensitivity(runs, start, unit, count, skip):
    """Least amplitude from which every larger amplitude in runs is free of errors.

    runs maps an amplitude to its wrdata file. The largest amplitude must itself pass.
    """
    passed = None
    for amplitude in sorted(runs, reverse=True):
        errors, _, _, _ = compare(load(runs[amplitude]), start, unit, count, skip)
        if errors:
            break
        passed = amplitude
    if passed is None:
        raise MeasureError(f"errors at the largest amplitude, {max(runs) * 1e3:g} mV")
    return passed


def dac_steps(prefix, codes):
    """Steps of the preamplifier output between codes, from one operating-point file a code.

    The DAC pulls a_p down, so the column preamp (a_p - a_n) falls as the code rises, and we
    return the falls, which are all positive for a monotonic DAC.
    """
    levels = []
    for code in range(codes):
        data = load(f"{prefix}{code}", scale=None)
        levels.append(column(data, "preamp")[-1])
    return -np.diff(levels)


def read_raw(path):
    """{name in lower case: values} of an ngspice binary raw file of real data, in the file's
    order. A time vector in the first column must increase."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:mark].decode(errors="replace").split("\n")
    fields = {line.split(":")[0].strip().lower(): line.split(":", 1)[1].strip()
              for line in header if ":" in line}
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
        start = header.index("Variables:") + 1
        names = [header[start + k].split()[1].lower() for k in range(count)]
    except (KeyError, ValueError, IndexError):
        raise MeasureError(f"{path}: unreadable header") from None
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data")
    if (len(blob) - mark - 8) % 8:
        raise MeasureError(f"{path}: the data is not a whole number of values")
    values = np.frombuffer(blob[mark + 8:], dtype=np.float64)
    if len(values) != count * points or points < 2:
        raise MeasureError(f"{path}: {len(values)} values, expected {count * points}")
    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    if names[0] == "time" and np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, k] for k, name in enumerate(names)}


def netlist_cards(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    cards = []
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for line in text.lower().split("\n"):
        line = line.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def npn_terminals(path, top, nets):
    """(instance, collector, emitter) of every npn13G2 under subcircuit top, as ngspice names
    the nodes once top is instantiated with its ports on nets (a list, in port order). A device
    with its emitter on its base is a junction capacitor and is left out."""
    cells, current = {}, None
    for card in netlist_cards(path):
        words = card.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = cells[words[1]] = {"ports": ports, "parts": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            plain = [word for word in words if "=" not in word]
            current["parts"].append((plain[0], plain[1:-1], plain[-1]))
    if top not in cells:
        raise MeasureError(f"{path}: no subcircuit {top}")
    found = []

    def walk(cell, prefix, mapping):
        for name, nodes, model in cells[cell]["parts"]:
            local = [mapping.get(node, f"{prefix}.{node}") for node in nodes]
            if model == "npn13g2" and local[1] != local[2]:
                found.append((f"{prefix}.{name}", local[0], local[2]))
            elif model in cells:
                walk(model, f"{prefix}.{name}", dict(zip(cells[model]["ports"], local)))

    if len(nets) != len(cells[top]["ports"]):
        raise MeasureError(f"{top} has {len(cells[top]['ports'])} ports, {len(nets)} nets given")
    walk(top, "xdut", dict(zip(cells[top]["ports"], nets)))
    return found


def collector_emitter(raw, terminals, after):
    """Least and largest Vce of each device, over the raw data from after on."""
    time = raw.get("time")
    if time is None:
        raise MeasureError("the raw file has no time")
    late = time >= after

    def volts(node):
        if node in ("0", "gnd"):
            return np.zeros(np.count_nonzero(late))
        top, _, inner = node.partition(".")
        flat = f"{top}.{inner.replace('.', '_')}" if inner else node
        for name in (node, f"v({node})", flat, f"v({flat})"):
            if name in raw:
                return raw[name][late]
        raise MeasureError(f"the raw file has no node {node}")

    return {name: (float(np.min(volts(c) - volts(e))), float(np.max(volts(c) - volts(e))))
            for name, c, e in terminals}


def pairs(text, convert=str):
    """{name: value} of a comma-separated list of name=value."""
    found = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        try:
            found[name] = convert(value)
        except ValueError:
            raise MeasureError(f"wanted name=value pairs, got {item!r}") from None
        if not name or not value:
            raise MeasureError(f"wanted name=value pairs, got {item!r}")
    return found


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # ngspice copies this line into the run's log, where it voids the run
        print(f"Error: slicer_check: {message}")
        sys.exit(2)


def main(argv=None):
    parser = Parser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    trip_command = commands.add_parser("trip", help="trip point of one output in an up and down ramp")
    trip_command.add_argument("file")
    trip_command.add_argument("--output", required=True)
    trip_command.add_argument("--phase", choices=["rising", "falling"], default="rising")
    trip_command.add_argument("--after", type=float, default=0.0, help="s, start of the ramp")
    trip_command.add_argument("--name", required=True, help="figure name, printed in mV")
    trip_command.add_argument("--hysteresis", help="figure name of the up trip less the down trip")

    offset_command = commands.add_parser("offset", help="trip points of the data samplers and "
                                                        "the worse offset")
    offset_command.add_argument("file")
    offset_command.add_argument("--sampler", action="append", required=True,
                                help="output:phase, once for each sampler")
    offset_command.add_argument("--after", type=float, default=0.0, help="s, start of the ramp")

    prbs_command = commands.add_parser("prbs", help="errors, delay and swing against PRBS7")
    prbs_command.add_argument("file")
    prbs_command.add_argument("--start", type=float, required=True, help="s, start of bit 0")
    prbs_command.add_argument("--unit", type=float, required=True, help="s, unit interval")
    prbs_command.add_argument("--bits", type=int, required=True)
    prbs_command.add_argument("--skip", type=int, default=4, help="bits settling before compare")
    prbs_command.add_argument("--suffix", default="", help="added to every figure name")
    prbs_command.add_argument("--supply", action="append", default=[],
                              help="current=voltage, two columns of one supply")

    sense_command = commands.add_parser("sensitivity", help="least error-free amplitude")
    sense_command.add_argument("runs", nargs="+", help="file=amplitude in volts")
    sense_command.add_argument("--start", type=float, required=True)
    sense_command.add_argument("--unit", type=float, required=True)
    sense_command.add_argument("--bits", type=int, required=True)
    sense_command.add_argument("--skip", type=int, default=4)

    dac_command = commands.add_parser("dac", help="threshold DAC steps, one file a code")
    dac_command.add_argument("--prefix", required=True, help="files are PREFIX0, PREFIX1 ...")
    dac_command.add_argument("--codes", type=int, default=64)

    vce_command = commands.add_parser("vce", help="least and largest npn13G2 Vce in a raw file")
    vce_command.add_argument("file")
    vce_command.add_argument("--netlist", required=True)
    vce_command.add_argument("--top", default="slicer_bank")
    vce_command.add_argument("--nets", required=True, help="the top's nets, in port order")
    vce_command.add_argument("--after", type=float, default=0.0)

    pwl_command = commands.add_parser("pwl", help="PWL points of the PRBS7 stimulus")
    pwl_command.add_argument("--bits", type=int, default=127)
    pwl_command.add_argument("--start", type=float, required=True)
    pwl_command.add_argument("--unit", type=float, required=True)
    pwl_command.add_argument("--edge", type=float, required=True)
    pwl_command.add_argument("--high", default="{high}", help="value for a 1")
    pwl_command.add_argument("--low", default="{low}", help="value for a 0")

    args = parser.parse_args(argv)
    try:
        if args.command == "pwl":
            points = pattern_pwl(args.bits, args.start, args.unit, args.edge, args.high, args.low)
            words = [f"{moment * 1e12:.2f}p {value}" for moment, value in points]
            for k in range(0, len(words), 4):
                print("+ " + " ".join(words[k:k + 4]))
            return 0
        if args.command == "sensitivity":
            runs = pairs(",".join(args.runs), float)
            least = sensitivity({volts: name for name, volts in runs.items()}, args.start,
                                args.unit, args.bits, args.skip)
            print(f"sensitivity_mv = {least * 1e3:g}")
            return 0
        if args.command == "vce":
            terminals = npn_terminals(args.netlist, args.top, args.nets.lower().split())
            ranges = collector_emitter(read_raw(args.file), terminals, args.after)
            least = min(ranges, key=lambda name: ranges[name][0])
            largest = max(ranges, key=lambda name: ranges[name][1])
            print(f"vce_least_v = {ranges[least][0]:.3f}")
            print(f"vce_largest_v = {ranges[largest][1]:.3f}")
            print(f"vce least at {least}, largest at {largest}")
            return 0
        if args.command == "dac":
            steps = dac_steps(args.prefix, args.codes)
            print(f"dac_nonmonotonic_steps = {int(np.count_nonzero(steps <= 0))}")
            print(f"dac_least_step_ratio = {steps.min() / steps.mean():.3f}")
            print(f"dac_largest_step_ratio = {steps.max() / steps.mean():.3f}")
            return 0
        data = load(args.file)
        if args.command == "trip":
            up, down = trip(data, args.output, args.phase, args.after)
            print(f"{args.name} = {(up + down) / 2 * 1e3:.4f}")
            if args.hysteresis:
                print(f"{args.hysteresis} = {(up - down) * 1e3:.4f}")
        elif args.command == "offset":
            offsets, lines = {}, []
            for sampler in args.sampler:
                output, _, phase = sampler.partition(":")
                if phase not in ("rising", "falling") or not output or output in offsets:
                    raise MeasureError(f"wanted a new output:rising or output:falling, "
                                       f"got {sampler!r}")
                up, down = trip(data, output, phase, args.after)
                offsets[output] = (up + down) / 2
                lines += [f"offset_{output}_mv = {offsets[output] * 1e3:.4f}",
                          f"hysteresis_{output}_mv = {(up - down) * 1e3:.4f}"]
            name, value = worse(offsets)
            print("\n".join(lines))
            print(f"offset_mv = {value * 1e3:.4f}")
            print(f"worse sampler: {name}")
        else:
            errors, compared, least, delays = compare(data, args.start, args.unit, args.bits,
                                                      args.skip)
            suffix = args.suffix
            print(f"errors{suffix} = {errors}")
            print(f"bits_compared{suffix} = {compared}")
            print(f"output_least_mv{suffix} = {least * 1e3:.2f}")
            print(f"clock_to_output_ps{suffix} = {delays['even'] * 1e12:.2f}")
            print(f"clock_to_output_odd_ps{suffix} = {delays['odd'] * 1e12:.2f}")
            if args.supply:
                watts = power(data, pairs(",".join(args.supply)), args.start)
                print(f"power_mw{suffix} = {watts * 1e3:.3f}")
    except MeasureError as error:
        print(f"Error: slicer_check {args.command}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
