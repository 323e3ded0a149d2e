"""Release phase of the 250 MHz clock and charge per edge of the TSPC clock pins, from the tspc
bench's wrdata file."""

import argparse
import sys

import numpy as np

from capture_margin import CheckError, crossings, read_waves

RESET = "reset"
CLOCK1 = "clk1"
CLOCK250 = "clk250"
LEAST_EDGES = 8

# ammeter, clock net, and the tspc_flop clock pins behind the ammeter
FLOP_PINS = {
    "i(vpin_flop)": (CLOCK1, 1),
    "i(vpin_shift)": (CLOCK1, 4),
    "i(vpin_load)": (CLOCK250, 4),
}
DIVIDER_PIN = ("i(vpin_divider)", CLOCK1, 1)


def require(waves, names):
    for name in names:
        if name not in waves:
            raise CheckError(f"vector {name} is missing")


def release_edges(waves, level):
    """Rising clk1 edges from the fall of reset up to the first rising clk250 edge after it.
    The clock must stand still while reset is asserted, as it does in the slice."""
    require(waves, ("time", RESET, CLOCK1, CLOCK250))
    time = waves["time"]
    if waves[RESET][0] <= level:
        raise CheckError("reset is not asserted at the start")
    releases = crossings(time, waves[RESET], level, direction=-1)
    if len(releases) == 0:
        raise CheckError("reset is never released")
    release = releases[0]
    clock1 = crossings(time, waves[CLOCK1], level)
    if np.any(clock1 < release):
        raise CheckError(f"{CLOCK1} moved while reset was asserted")
    rising250 = crossings(time, waves[CLOCK250], level, direction=1)
    rising250 = rising250[rising250 > release]
    if len(rising250) == 0:
        raise CheckError(f"no rising {CLOCK250} edge after the release")
    rising1 = crossings(time, waves[CLOCK1], level, direction=1)
    return int(np.count_nonzero((rising1 > release) & (rising1 < rising250[0])))


def edge_charges(time, current, clock, level, start, stop):
    """Charge into a pin over each clock edge in the window, as (edge time, rising, charge).
    Each edge owns the time from halfway after the previous crossing to halfway before the
    next, so the charges of a whole period add up to the pin's net charge."""
    rises = crossings(time, clock, level, direction=1)
    falls = crossings(time, clock, level, direction=-1)
    edges = np.concatenate((rises, falls))
    order = np.argsort(edges)
    edges = edges[order]
    rising = (np.arange(len(order)) < len(rises))[order]
    if len(edges) < 3:
        raise CheckError("fewer than three clock crossings")
    bounds = (edges[1:] + edges[:-1]) / 2
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    total = np.interp(bounds, time, np.concatenate(([0.0], np.cumsum(steps))))
    charges = np.diff(total)
    inner = edges[1:-1]
    keep = (inner >= start) & (inner <= stop)
    return inner[keep], rising[1:-1][keep], charges[keep]


def pin_capacitances(waves, ammeter, clock, pins, level, supply, start, stop):
    """Charge per edge of one clock pin over the supply, for every edge in the window."""
    require(waves, ("time", ammeter, clock))
    times, rising, charges = edge_charges(waves["time"], waves[ammeter], waves[clock], level,
                                          start, stop)
    if len(charges) < LEAST_EDGES:
        raise CheckError(f"only {len(charges)} {clock} edges in the window for {ammeter}, "
                         f"{LEAST_EDGES} needed")
    signed = np.where(rising, charges, -charges)
    if np.any(signed <= 0):
        raise CheckError(f"{ammeter} carries charge against the clock edge (ammeter reversed?)")
    return signed / (pins * supply)


def clock_figures(waves, level, supply, start, stop, pin_cap):
    if not start < stop:
        raise CheckError(f"empty window from {start:g} to {stop:g} s")
    if not supply > 0 or not pin_cap > 0:
        raise CheckError("the supply and clock_pin_cap must be positive")
    figures = {"release_clk1_edges": release_edges(waves, level)}
    flop = np.concatenate([pin_capacitances(waves, ammeter, clock, pins, level, supply, start, stop)
                           for ammeter, (clock, pins) in FLOP_PINS.items()])
    divider = pin_capacitances(waves, *DIVIDER_PIN, level, supply, start, stop)
    figures["clock_pin_ff"] = flop.max() * 1e15
    figures["clock_pin_mean_ff"] = flop.mean() * 1e15
    figures["divider_clock_pin_ff"] = divider.max() * 1e15
    figures["clock_pin_spare_ff"] = pin_cap * 1e15 - figures["clock_pin_ff"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window end, s")
    parser.add_argument("--level", type=float, required=True, help="crossing level, V")
    parser.add_argument("--supply", type=float, required=True, help="clock swing, V")
    parser.add_argument("--pin-cap", type=float, required=True, help="clock_pin_cap, F")
    arguments = parser.parse_args(argv)
    try:
        figures = clock_figures(read_waves(arguments.waves), arguments.level, arguments.supply,
                                arguments.start, arguments.stop, arguments.pin_cap)
    except (CheckError, OSError, ValueError) as problem:
        # ngspice's own error prefix, so that the run is voided
        print(f"Error: clock_checks failed: {problem}")
        return 1
    print(f"release_clk1_edges = {figures['release_clk1_edges']}")
    for name in ("clock_pin_ff", "clock_pin_mean_ff", "divider_clock_pin_ff", "clock_pin_spare_ff"):
        print(f"{name} = {figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
