#!/usr/bin/env python3
"""Channel pulse at the pads from the block runs' AC sweep against the transient it replaced."""

import argparse
import concurrent.futures
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("block_runs", ROOT / "benches" / "model" / "block_runs.py")
block_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(block_runs)
BlockRunError = block_runs.BlockRunError

TEMPS = (25, 85)
POSTCURSORS = 10
SAMPLES_PER_UI = int(round(block_runs.UI / block_runs.STEP))

# 2e-4 per volt of EMF is 0.1 % of the peak at typical. At the lane's 0.8 V transition level
# and the front end's largest gain of 3.4 it is 0.55 mV at the slicer input, below the 1.27 mV
# rms of noise that the model adds there. Half a picosecond is a quarter of the time step and
# of the 2 ps within which the model's sampling instant must follow the transistor lane's.
SAMPLE_TOLERANCE = 2e-4
PEAK_TIME_TOLERANCE = 0.5e-12


def peak(pulse, step=block_runs.STEP):
    """Time and value of the pulse's largest sample, refined by a parabola through its neighbours."""
    pulse = np.asarray(pulse, dtype=float)
    if not np.all(np.isfinite(pulse)):
        raise BlockRunError("the pulse is not finite")
    index = int(np.argmax(pulse))
    if index == 0 or index == len(pulse) - 1:
        raise BlockRunError("the pulse peaks at the edge of its record")
    before, middle, after = pulse[index - 1:index + 2]
    curvature = before - 2 * middle + after
    shift = 0.5 * (before - after) / curvature
    return (index + shift) * step, middle - 0.25 * (before - after) * shift


def cursors(pulse, index, count=POSTCURSORS, spacing=SAMPLES_PER_UI):
    """Samples one UI apart after the one at index, the first count post-cursors."""
    positions = index + spacing * np.arange(1, count + 1)
    if positions[-1] >= len(pulse):
        raise BlockRunError("the record ends before the last post-cursor")
    return np.asarray(pulse, dtype=float)[positions]


def compare(reference, other, step=block_runs.STEP):
    """Rows (figure, reference, other, difference, tolerance) of two pulses. Both pulses' post-cursors
    are taken at the reference's peak sample plus whole UIs, so a peak that moves by one sample
    does not move the instants compared."""
    reference, other = np.asarray(reference, dtype=float), np.asarray(other, dtype=float)
    if len(reference) != len(other):
        raise BlockRunError(f"the pulses have {len(reference)} and {len(other)} samples")
    (time_reference, peak_reference), (time_other, peak_other) = peak(reference, step), peak(other, step)
    rows = [("peak time, ps", time_reference * 1e12, time_other * 1e12, (time_other - time_reference) * 1e12,
             PEAK_TIME_TOLERANCE * 1e12),
            ("peak", peak_reference, peak_other, peak_other - peak_reference, SAMPLE_TOLERANCE)]
    index = int(np.argmax(reference))
    for number, (a, b) in enumerate(zip(cursors(reference, index), cursors(other, index)), 1):
        rows.append((f"post-cursor {number}", a, b, b - a, SAMPLE_TOLERANCE))
    return rows


def misses(rows):
    """Rows whose difference exceeds their tolerance."""
    return [row for row in rows if not abs(row[3]) <= row[4]]


def format_rows(temp, rows):
    lines = [f"# {temp} C: figure, transient, AC, AC less transient, tolerance (per volt of EMF but the time)"]
    for name, a, b, difference, tolerance in rows:
        lines.append(f"{name:15s} {a:12.6f} {b:12.6f} {difference:+.3e} {tolerance:.1e}"
                     f"{'' if abs(difference) <= tolerance else '  exceeds'}")
    return "\n".join(lines)


def run_both(work, netlist, environment, init, temp, rises, seeds):
    label = str(temp).replace("-", "m")
    header = work / f"header_{label}.spice"
    transient = work / f"transient_{label}"
    cpu_transient = block_runs.run_started(transient, "receiver_channel",
                                           block_runs.receiver_channel_deck(header, netlist, temp, rises),
                                           environment, init)
    ac = work / f"ac_{label}"
    start = block_runs.seeded_start(block_runs.interpolated_nodes(seeds, temp))
    cpu_ac = block_runs.run_started(ac, "receiver_channel",
                                    block_runs.receiver_channel_ac_deck(header, netlist, temp, rises, start),
                                    environment, init)
    return (block_runs.parse_receiver_channel(transient), block_runs.parse_receiver_channel_ac(ac),
            cpu_transient, cpu_ac)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", help="typical, slow or fast")
    parser.add_argument("--out", help="run folder (build/channel_check/CORNER)")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out or ROOT / "build" / "channel_check" / arguments.corner).resolve()
    environment = dict(os.environ)
    header_text, netlist, init = block_runs.hand_setup(arguments.corner, out, environment)
    work = out / "runs"
    work.mkdir(parents=True, exist_ok=True)
    (work / "header.spice").write_text(header_text)
    for temp in TEMPS:
        label = str(temp).replace("-", "m")
        (work / f"header_{label}.spice").write_text(block_runs.with_temperature(header_text, temp))

    rises, _ = block_runs.thermal_rises(work, netlist, environment, init)
    seeds, _ = block_runs.front_end_seeds(work, netlist, environment, init, rises["front_end"], TEMPS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(TEMPS)) as pool:
        done = {temp: pool.submit(run_both, work, netlist, environment, init, temp, rises["front_end"], seeds)
                for temp in TEMPS}
        results = {temp: future.result() for temp, future in done.items()}

    failed = []
    for temp, (transient, ac, cpu_transient, cpu_ac) in results.items():
        rows = compare(transient, ac)
        print(format_rows(temp, rows))
        print(f"# {temp} C: CPU {cpu_transient:.1f} s transient, {cpu_ac:.1f} s AC; largest difference over the "
              f"record {np.max(np.abs(ac - transient)):.3e} per volt of EMF")
        failed += [f"{temp} C {row[0]}" for row in misses(rows)]
    if failed:
        print("channel check failed: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BlockRunError, OSError, KeyError, ValueError) as error:
        print(f"compare_pad_pulse: {error}", file=sys.stderr)
        sys.exit(1)
