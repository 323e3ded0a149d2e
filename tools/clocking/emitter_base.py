#!/usr/bin/env python3
"""Largest reverse emitter-base voltage of the dividers' HBTs in the clocks bench."""

import argparse
import math
import sys

# Divider instances of the clocks bench and the bench nets on their ports
BENCH_RANKS = {
    "xrank1": ("divider_rank1", ["clk_p", "clk_n", "i1_p", "i1_n", "q1_p", "q1_n", "reset",
                                 "vcc_rank1", "vdd_rank1", "0", "bias_tail"]),
    "xrank2": ("divider_rank2", ["q1_p", "q1_n", "i2_p", "i2_n", "q2_p", "q2_n", "reset",
                                 "vcc_rank2", "vdd_rank2", "0", "bias_tail"]),
    "xrank3": ("divider_rank3", ["q2_p", "q2_n", "i3_p", "i3_n", "q3_p", "q3_n", "reset",
                                 "vcc_rank3", "vdd_rank3", "0", "bias_tail"]),
}

# Kit devices that hold no HBT
KIT_PRIMITIVES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
                  "rppd", "rsil", "rhigh", "cap_cmim")


class MeasureError(Exception):
    pass


def netlist_lines(text):
    """Logical lines of a SPICE netlist, lower case, comments dropped, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subcircuits(text):
    """Subcircuits of a netlist as {name: (ports, instances)}, each instance (name, nodes, model)."""
    subcircuits = {}
    current = None
    for line in netlist_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {fields[1]} opens inside {current}")
            current = fields[1]
            ports = [f for f in fields[2:] if "=" not in f and f != "params:"]
            subcircuits[current] = (ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise MeasureError(".ends outside a subcircuit")
            current = None
        elif current is not None and fields[0].startswith("x"):
            positional = [f for f in fields if "=" not in f]
            if len(positional) < 3:
                raise MeasureError(f"instance too short: {line}")
            subcircuits[current][1].append((positional[0], positional[1:-1], positional[-1]))
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return subcircuits


def divider_hbts(text, top):
    """Every HBT below subcircuit top as (device, base, emitter), in top's own node names.
    A node inside an instance is named as ngspice names it, for example xlatch_q.sample."""
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top}")
    found = []

    def walk(name, nodes, prefix):
        ports, instances = subcircuits[name]
        for instance, pins, model in instances:
            local = [nodes.get(pin, prefix + pin) for pin in pins]
            if model.startswith("npn13g2"):
                if len(local) < 3:
                    raise MeasureError(f"{prefix}{instance} has too few pins")
                found.append((prefix + instance, local[1], local[2]))
            elif model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(local):
                    raise MeasureError(f"{prefix}{instance}: {len(local)} pins on "
                                       f"{len(inner_ports)} ports of {model}")
                walk(model, dict(zip(inner_ports, local)), prefix + instance + ".")
            elif model not in KIT_PRIMITIVES:
                raise MeasureError(f"{prefix}{instance}: unknown device {model}")

    top_ports = subcircuits[top][0]
    walk(top, {port: port for port in top_ports}, "")
    if not found:
        raise MeasureError(f"no HBT in {top}")
    return found


def bench_junctions(netlists):
    """(device, base vector, emitter vector) for every HBT of the three dividers, in the
    bench's vector names; ground is None. netlists maps each divider name to its text."""
    junctions = []
    for rank, (cell, nets) in BENCH_RANKS.items():
        if cell not in netlists:
            raise MeasureError(f"no netlist for {cell}")
        subcircuits = read_subcircuits(netlists[cell])
        ports = subcircuits[cell][0]
        if len(ports) != len(nets):
            raise MeasureError(f"{cell} has {len(ports)} ports, the bench joins {len(nets)}")
        outside = dict(zip(ports, nets))

        def vector(node):
            node = outside.get(node, f"{rank}.{node}")
            return None if node == "0" else node

        for device, base, emitter in divider_hbts(netlists[cell], cell):
            junctions.append((f"{rank}.{device}", vector(base), vector(emitter)))
    return junctions


def load_named(path):
    """ngspice wrdata written with wr_vecnames and wr_singlescale: a header of names, then
    one time column and one column per vector."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise MeasureError(f"{path}: header does not start with time")
    names = []
    for name in header[1:]:
        if not (name.startswith("v(") and name.endswith(")")):
            raise MeasureError(f"{path}: column {name} is not a node voltage")
        names.append(name[2:-1])
    time = []
    values = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        time.append(row[0])
        for name, value in zip(names, row[1:]):
            values[name].append(value)
    if len(time) < 2:
        raise MeasureError(f"{path}: no data")
    return time, values


def reverse_veb(time, values, junctions):
    """Largest emitter-above-base voltage of each device, as {device: (volts, time)}."""
    missing = sorted({node for _, base, emitter in junctions for node in (base, emitter)
                      if node is not None and node not in values})
    if missing:
        raise MeasureError(f"no vector for {', '.join(missing)}")
    ground = [0.0] * len(time)
    worst = {}
    for device, base, emitter in junctions:
        base_values = ground if base is None else values[base]
        emitter_values = ground if emitter is None else values[emitter]
        reverse = [e - b for e, b in zip(emitter_values, base_values)]
        k = max(range(len(reverse)), key=reverse.__getitem__)
        worst[device] = (reverse[k], time[k])
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="node voltages, wrdata with wr_vecnames")
    parser.add_argument("netlists", nargs="+", help="divider netlists, one per rank")
    parser.add_argument("--list", type=int, default=6, help="devices to list, worst first")
    args = parser.parse_args(argv)
    try:
        netlists = {}
        for path in args.netlists:
            with open(path) as handle:
                text = handle.read()
            for name in read_subcircuits(text):
                netlists[name] = text
        junctions = bench_junctions(netlists)
        time, values = load_named(args.wrdata)
        worst = reverse_veb(time, values, junctions)
    except (OSError, MeasureError) as error:
        # No figure at all, so the row fails as unmeasured
        print(f"emitter_base: {error}", file=sys.stderr)
        return 1

    ranked = sorted(worst.items(), key=lambda item: -item[1][0])
    print(f"reverse Veb of {len(ranked)} divider HBTs, worst first")
    for device, (volts, moment) in ranked[:args.list]:
        print(f"  {device:32s} {volts:7.3f} V at {1e9 * moment:6.3f} ns")
    print(f"veb_reverse_max_v = {ranked[0][1][0]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
