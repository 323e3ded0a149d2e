#!/usr/bin/env python3
"""Clock at the latches and tail headroom of the slicer bank, from its bench's waveforms."""

import argparse
import re
import sys

import numpy as np

from slicer_check import MeasureError, crossings, load

# Slopes are taken as the chord between the instants where the clock passes +BAND and -BAND
# around its zero crossing, which does not depend on where ngspice put its time points.
BAND = 0.010

CARD = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")


def listing_devices(path):
    """Device cards of an ngspice 'listing expand' file as (name, nodes and model words).

    Model cards are skipped. ngspice cuts lines over 4096 characters, which are model cards.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    devices = []
    for line in text.splitlines():
        match = CARD.match(line)
        if not match:
            continue
        words = match[1].lower().split()
        if words[0].startswith((".", "*")):
            continue
        devices.append((words[0], [word for word in words[1:] if "=" not in word]))
    if not devices:
        raise MeasureError(f"{path}: no device cards")
    return devices


def tails(devices, instance, bias):
    """Tail devices under instance as {device: tail node}.

    A tail is an sg13_hv_nmos with its gate on the bias line, one of drain and source on
    ground, and the other on the emitter of an npn13G2 that conducts (its emitter is not on its
    own base). That leaves out the clock followers' sinks and the DAC mirror's reference.
    """
    prefix = instance + "."
    emitters = set()
    for name, words in devices:
        if name.startswith("q." + prefix) and len(words) >= 4 and words[1] != words[2]:
            emitters.add(words[2])
    found = {}
    for name, words in devices:
        if not name.startswith("n." + prefix) or len(words) < 5:
            continue
        drain, gate, source, _, model = words[:5]
        if model.split(":")[-1].startswith("sg13g2_hv_nmos") and gate == bias:
            if source == "0" and drain in emitters:
                found[device_name(name)] = drain
            elif drain == "0" and source in emitters:
                found[device_name(name)] = source
    if not found:
        raise MeasureError(f"no tail under {instance}: no sg13_hv_nmos with its gate on {bias} "
                           f"and an HBT emitter on its drain")
    return found


def device_name(name):
    """The instance as the netlist wrote it, from ngspice's name of the device inside it."""
    return name.split(".", 1)[1].rsplit(".", 1)[0]


def clock_nodes(devices, instance):
    nodes = {f"{instance}.ck_p", f"{instance}.ck_n"}
    present = {node for _, words in devices for node in words}
    missing = sorted(nodes - present)
    if missing:
        raise MeasureError(f"no device on {', '.join(missing)}")
    return [f"{instance}.ck_p", f"{instance}.ck_n"]


def probe_script(path, listing, instance, bias, variable):
    """Writes an ngspice script that sets variable to the clock and tail nodes, in groups
    short enough for ngspice's line limit."""
    devices = listing_devices(listing)
    nodes = clock_nodes(devices, instance) + sorted(set(tails(devices, instance, bias).values()))
    lines = ["*ng_script", f"set {variable} = ( )"]
    for first in range(0, len(nodes), 8):
        lines.append(f"set {variable} = ( ${variable} {' '.join(nodes[first:first + 8])} )")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return nodes


def edge_slopes(time, values, direction):
    """Slope magnitude in V/s of each zero crossing in the direction, +1 rising or -1 falling,
    as the chord from -direction * BAND to +direction * BAND. Returns (crossing, slope, start,
    stop) for each crossing that has both band instants in the data."""
    zeros = crossings(time, values, direction)
    before = crossings(time, values + direction * BAND, direction)
    after = crossings(time, values - direction * BAND, direction)
    edges = []
    for zero in zeros:
        earlier = before[before <= zero]
        later = after[after >= zero]
        if len(earlier) == 0 or len(later) == 0:
            continue
        start, stop = earlier[-1], later[0]
        edges.append((zero, 2 * BAND / (stop - start), start, stop))
    return edges


def side_slope(time, values, start, stop):
    return (np.interp(stop, time, values) - np.interp(start, time, values)) / (stop - start)


def measure(data, instance, tail_nodes, after):
    """Clock swing and slopes at the latches, and the least tail Vds, from after on."""
    time = data["time"]
    late = time >= after
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"no data after {after * 1e9:g} ns")
    columns = {}
    for node in [f"{instance}.ck_p", f"{instance}.ck_n"] + sorted(set(tail_nodes.values())):
        if node not in data:
            raise MeasureError(f"no column {node}")
        columns[node] = data[node]
    positive, negative = columns[f"{instance}.ck_p"], columns[f"{instance}.ck_n"]
    clock = positive - negative
    figures = {"clock_swing_latch_mv": float(np.ptp(clock[late])) * 1e3}

    # each side's own least slope across the differential edges, in its own direction there
    sides = {}
    for label, direction in (("fall", -1), ("rise", +1)):
        edges = [edge for edge in edge_slopes(time, clock, direction) if edge[2] >= after]
        if len(edges) < 3:
            raise MeasureError(f"fewer than three clock edges of direction {direction:+d} after "
                               f"{after * 1e9:g} ns")
        figures[f"clock_{label}_slope_mv_ps"] = min(slope for _, slope, _, _ in edges) * 1e-9
        sides[label] = [min(sign * side_slope(time, values, start, stop) for _, _, start, stop in edges)
                        for sign, values in ((direction, positive), (-direction, negative))]

    least = {device: float(np.min(columns[node][late])) for device, node in tail_nodes.items()}
    device = min(least, key=least.get)
    figures["tail_vds_min_v"] = least[device]
    return figures, device, tail_nodes[device], sides


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # ngspice copies this line into the run's log, where it voids the run
        print(f"Error: bank_headroom: {message}")
        sys.exit(2)


def main(argv=None):
    parser = Parser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    probes = commands.add_parser("probes", help="ngspice script naming the nodes to save")
    probes.add_argument("listing", help="ngspice 'listing expand' of the bench")
    probes.add_argument("--script", required=True)
    probes.add_argument("--variable", default="bank_probes")
    check = commands.add_parser("check", help="clock and tail figures from a wrdata file")
    check.add_argument("file", help="wrdata of the probes with wr_vecnames and wr_singlescale")
    check.add_argument("listing", help="the same listing that named the probes")
    check.add_argument("--after", type=float, required=True, help="s, first compared bit")
    for command in (probes, check):
        command.add_argument("--instance", default="xdut", help="the slicer bank in the bench")
        command.add_argument("--bias", default="bias_tail", help="bench net on the tail gates")
    args = parser.parse_args(argv)
    try:
        if args.command == "probes":
            nodes = probe_script(args.script, args.listing, args.instance, args.bias, args.variable)
            print(f"bank_headroom: {len(nodes) - 2} tail nodes and the two ck lines")
            return 0
        tail_nodes = tails(listing_devices(args.listing), args.instance, args.bias)
        figures, device, node, sides = measure(load(args.file), args.instance, tail_nodes, args.after)
    except MeasureError as error:
        print(f"Error: bank_headroom {args.command}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"least tail Vds on {device} ({node}), of {len(tail_nodes)} tails")
    for label, (positive, negative) in sides.items():
        edge, other = ("falling", "rises") if label == "fall" else ("rising", "falls")
        print(f"at the {edge} crossings ck_p {label}s by {positive * 1e-9:.2f} mV/ps or more, "
              f"ck_n {other} by {negative * 1e-9:.2f} mV/ps or more")
    return 0


if __name__ == "__main__":
    sys.exit(main())
