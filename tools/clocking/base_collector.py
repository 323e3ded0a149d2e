#!/usr/bin/env python3
"""Largest forward base-collector voltage of the conducting HBTs in a bench, from its raw file."""

import argparse
import sys
from pathlib import Path

import numpy as np

from emitter_base import KIT_PRIMITIVES, MeasureError, netlist_lines, read_subcircuits

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "slicer"))
import slicer_check  # noqa: E402

# A device conducts while its collector current is above CONDUCTING times its own largest over
# the window. One that never carries more than LEAKAGE is a capacitor or a dummy and never does.
CONDUCTING = 0.1
LEAKAGE = 1e-6


def deck_instances(text):
    """Top-level subcircuit instances of a deck as {name: (nets, cell)}. The first line is the
    title."""
    found, depth, control = {}, 0, False
    for line in netlist_lines(text.split("\n", 1)[-1]):
        fields = line.split()
        if fields[0] in (".control", ".endc"):
            control = fields[0] == ".control"
        elif fields[0] == ".subckt":
            depth += 1
        elif fields[0] == ".ends":
            depth -= 1
        elif depth == 0 and not control and fields[0].startswith("x"):
            positional = [field for field in fields if "=" not in field]
            found[positional[0]] = (positional[1:-1], positional[-1])
    return found


def hbts(subcircuits, instance, cell, nets):
    """Every HBT under instance as (device, model, collector, base, cells), in the bench's vector
    names, with ground as None. cells lists the subcircuit of each level of the device's path."""
    if cell not in subcircuits:
        raise MeasureError(f"no subcircuit {cell}")
    ports = subcircuits[cell][0]
    if len(ports) != len(nets):
        raise MeasureError(f"{cell} has {len(ports)} ports, {instance} joins {len(nets)}")
    found = []

    def walk(name, path, nodes, cells):
        for child, pins, model in subcircuits[name][1]:
            local = [nodes.get(pin, f"{path}.{pin}") for pin in pins]
            if model.startswith("npn13g2"):
                if len(local) < 3:
                    raise MeasureError(f"{path}.{child} has too few pins")
                found.append((f"{path}.{child}", model, local[0], local[1], cells))
            elif model in subcircuits:
                inner = subcircuits[model][0]
                if len(inner) != len(local):
                    raise MeasureError(f"{path}.{child}: {len(local)} pins on {len(inner)} ports "
                                       f"of {model}")
                walk(model, f"{path}.{child}", dict(zip(inner, local)), cells + [model])
            elif model not in KIT_PRIMITIVES:
                raise MeasureError(f"{path}.{child}: unknown device {model}")

    walk(cell, instance, dict(zip(ports, nets)), [cell])
    if not found:
        raise MeasureError(f"no HBT in {instance}")
    return [(device, model, None if collector == "0" else collector, None if base == "0" else base, cells)
            for device, model, collector, base, cells in found]


def bench_hbts(deck_text, netlist_texts, instances):
    """HBTs of the named instances of a deck, with the cells from the netlists."""
    subcircuits = {}
    for text in netlist_texts:
        subcircuits.update(read_subcircuits(text))
    placed = deck_instances(deck_text)
    found = []
    for instance in instances:
        if instance not in placed:
            raise MeasureError(f"the deck has no instance {instance}")
        nets, cell = placed[instance]
        found += hbts(subcircuits, instance, cell, nets)
    return found


def current_vector(device, model):
    """ngspice's name of a kit HBT's collector current. The kit's cell holds one Q named after
    the cell (Qnpn13G2 in npn13G2)."""
    return f"@q.{device}.q{model}[ic]"


def vectors(devices):
    """Vectors the measurement needs, nodes as v(node), in a fixed order."""
    nodes = sorted({node for _, _, collector, base, _ in devices for node in (collector, base) if node})
    return [f"v({node})" for node in nodes] + [current_vector(device, model) for device, model, *_ in devices]


def read_raw(path):
    """(time, {vector name in lower case: values}) of an ngspice binary raw file of real data."""
    try:
        values = slicer_check.read_raw(path)
    except slicer_check.MeasureError as error:
        raise MeasureError(str(error)) from None
    if next(iter(values)) != "time":
        raise MeasureError(f"{path}: no time in the first column")
    return values["time"], values


def vector(values, name):
    for key in (name, f"v({name})", f"i({name})"):
        if key in values:
            return values[key]
    raise MeasureError(f"no vector {name}")


def forward_vbc(time, values, devices, start):
    """Largest base-above-collector voltage of each device while it conducts, from start on, as
    {device: (volts, time)}. Devices that never conduct are left out."""
    late = time >= start
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"no data after {start * 1e9:g} ns")
    ground = np.zeros(np.count_nonzero(late))
    worst = {}
    for device, model, collector, base, _ in devices:
        current = vector(values, current_vector(device, model))[late]
        base_values = ground if base is None else vector(values, base)[late]
        collector_values = ground if collector is None else vector(values, collector)[late]
        largest = float(np.max(current))
        if largest <= LEAKAGE:
            continue
        conducting = current > CONDUCTING * largest
        forward = np.where(conducting, base_values - collector_values, -np.inf)
        k = int(np.argmax(forward))
        worst[device] = (float(forward[k]), float(time[late][k]))
    if not worst:
        raise MeasureError("no HBT conducts")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="largest forward Vbc from a raw file")
    check.add_argument("raw", help="ngspice binary raw file holding the vectors")
    check.add_argument("--start", type=float, default=0.0, help="s, start of the measured part")
    check.add_argument("--depth", type=int, default=1,
                       help="level of the device path whose cell names the block")
    listed = commands.add_parser("vectors", help="the vectors to save, one a line")
    for command in (check, listed):
        command.add_argument("--deck", required=True, help="the bench deck, for its instances")
        command.add_argument("--instance", action="append", required=True,
                             help="a measured instance of the deck")
        command.add_argument("netlists", nargs="+", help="netlists holding the cells")
    args = parser.parse_args(argv)
    try:
        texts = []
        for path in [args.deck] + args.netlists:
            with open(path) as handle:
                texts.append(handle.read())
        devices = bench_hbts(texts[0], texts[1:], args.instance)
        if args.command == "vectors":
            print("\n".join(vectors(devices)))
            return 0
        time, values = read_raw(args.raw)
        worst = forward_vbc(time, values, devices, args.start)
    except (OSError, MeasureError) as error:
        # no figure at all, so a row on it fails as unmeasured
        print(f"base_collector: {error}", file=sys.stderr)
        return 1

    blocks = {}
    for device, model, collector, base, cells in devices:
        if device in worst:
            block = cells[min(args.depth, len(cells)) - 1]
            if block not in blocks or worst[device][0] > worst[blocks[block]][0]:
                blocks[block] = device
    print(f"forward Vbc of {len(worst)} conducting HBTs, largest in each block "
          f"(collector current above {CONDUCTING:.0%} of the device's own largest)")
    for block, device in sorted(blocks.items()):
        volts, moment = worst[device]
        print(f"  {block:16s} {device:40s} {volts:7.3f} V at {moment * 1e9:7.3f} ns")
    device = max(worst, key=lambda name: worst[name][0])
    print(f"largest on {device}")
    print(f"vbc_forward_max_v = {worst[device][0]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
