#!/usr/bin/env python3
"""Plot the slicer-input eye of a lane run from its lane.raw and eye.txt."""

import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402

RAW = "lane.raw"
EYE = "eye.txt"
CELLS = "cells.spice"
TITLE = "Slicer input at typical, schematic with the slicer bank extracted"
SETTINGS = ("ui", "first_bit_time", "window", "bits")

# The eye measured again from lane.raw must match the lane's own figures
HEIGHT_AGREEMENT = 1e-4
DELAY_AGREEMENT = 1.5e-12


class PlotError(Exception):
    pass


def run_folder(folder):
    """The folder that holds the run's lane.raw: the one given, or the one that signoff placed
    below it (OUT/spec/lane/CORNER)."""
    folder = Path(folder)
    found = sorted(path.parent for path in folder.rglob(RAW)) if folder.is_dir() else []
    if len(found) != 1:
        listed = ", ".join(str(path) for path in found) or "none"
        raise PlotError(f"expected one {RAW} in or below {folder}, found {listed}")
    return found[0]


def read_settings(path):
    """The header of an eye file up to its values line, as its lines and the parsed settings."""
    header = []
    for line in Path(path).read_text().splitlines():
        if line.strip() == "values":
            break
        header.append(line)
    else:
        raise PlotError(f"{path} has no values line")

    fields = {}
    for line in header:
        if line.strip() and not line.startswith("#"):
            key, _, rest = line.strip().partition(" ")
            fields[key] = rest.strip()
    missing = [key for key in SETTINGS if key not in fields]
    if missing:
        raise PlotError(f"{path} lacks {', '.join(missing)}")
    try:
        window = [float(value) for value in fields["window"].split()]
        settings = {"ui": float(fields["ui"]), "first_bit_time": float(fields["first_bit_time"]), "window": window}
    except ValueError as error:
        raise PlotError(f"{path}: unreadable setting ({error})") from None
    bits = fields["bits"]
    if len(window) != 2 or not window[0] < window[1] or not settings["ui"] > 0:
        raise PlotError(f"{path}: window or ui out of order")
    if not bits or set(bits) - {"0", "1"}:
        raise PlotError(f"{path}: bits must be 0 and 1")
    settings["bits"] = [int(bit) for bit in bits]
    return header, settings


def transistor_claim(folder):
    """Refuse a run whose netlist holds any stand-in, since the title claims transistors."""
    cells = folder / CELLS
    if not cells.is_file():
        raise PlotError(f"no {cells}, so the plot can't say what was on transistors; give --title")
    standins = sorted(set(re.findall(r"^\*\s*(\w+) stand-in", cells.read_text(), re.M)))
    if standins:
        raise PlotError(f"{cells} holds stand-ins for {', '.join(standins)}; give a --title that says so")


def slicer_input(folder):
    """Time, counted as eye.txt counts it, and the differential slicer input from lane.raw."""
    waves = lane.read_raw(folder / RAW)

    # The lane counts eye.txt's times from its START, once the deck begins with a power-up
    time = lane.vector(waves, "time") - getattr(lane, "START", 0.0)
    slicer = lane.vector(waves, "v(xdut.slin_p)") - lane.vector(waves, "v(xdut.slin_n)")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise PlotError(f"{folder / RAW}: time runs backwards or holds one point")
    return time, slicer


def eye_traces(folder):
    """Every compared UI of the slicer input, two UI wide around the lane's best sampling phase,
    with the lane's eye figures."""
    folder = run_folder(folder)
    header, settings = read_settings(folder / EYE)
    time, slicer = slicer_input(folder)
    ui, window = settings["ui"], settings["window"]
    if time[0] > window[0] or time[-1] < window[1]:
        raise PlotError(f"{folder / RAW} covers {time[0]:.4g} to {time[-1]:.4g} s, not the eye window")

    # Measure the lane's file and one rebuilt from the raw file with the same header. A wrong
    # time origin or a raw file from another run moves the second.
    grid = np.arange(max(time[0], 0.0), time[-1], lane.OUTPUT_STEP)
    rebuilt = [line for line in header if not line.startswith(("start ", "step "))]
    rebuilt += [f"start {grid[0]:.9e}", f"step {lane.OUTPUT_STEP:.9e}", "values"]
    rebuilt += [f"{value:.6e}" for value in np.interp(grid, time, slicer)]
    with tempfile.TemporaryDirectory() as scratch:
        eye = lane.run_measure(Path(scratch), "eye", (folder / EYE).read_text(), EYE)
        again = lane.run_measure(Path(scratch), "eye", "\n".join(rebuilt) + "\n", "eye_from_raw.txt")
    if abs(again["eye_height"] - eye["eye_height"]) > HEIGHT_AGREEMENT or \
            abs(again["best_delay"] - eye["best_delay"]) > DELAY_AGREEMENT:
        raise PlotError(f"{folder / RAW} gives an eye of {again['eye_height'] * 1e3:.1f} mV at "
                        f"{again['best_delay'] * 1e12:.1f} ps, {folder / EYE} {eye['eye_height'] * 1e3:.1f} mV "
                        f"at {eye['best_delay'] * 1e12:.1f} ps")

    offsets = np.arange(-ui, ui + 0.5e-12, 1e-12)
    traces = []
    for k in range(len(settings["bits"])):
        centre = settings["first_bit_time"] + k * ui + eye["best_delay"]
        if window[0] <= centre - ui and centre + ui <= window[1]:
            traces.append(np.interp(centre + offsets, time, slicer))
    if not traces:
        raise PlotError(f"no whole UI of {folder / EYE} lies inside its window")
    return {
        "folder": folder, "offsets_ui": offsets / ui, "traces": np.array(traces), "height": eye["eye_height"],
        "width_ui": eye["eye_width_ui"], "left_ui": (eye["left_edge"] - eye["best_delay"]) / ui,
        "right_ui": (eye["right_edge"] - eye["best_delay"]) / ui,
    }


def draw(eye, title, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    for trace in eye["traces"]:
        axes.plot(eye["offsets_ui"], 1e3 * trace, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.axvline(0.0, color="black", linewidth=0.6, linestyle=":")
    axes.axvspan(eye["left_ui"], eye["right_ui"], color="tab:green", alpha=0.08)
    axes.set_xlabel("time from best sampling phase (UI)", fontsize=8)
    axes.set_ylabel("differential (mV)", fontsize=8)
    axes.set_title(f"{title}\nheight {eye['height'] * 1e3:.0f} mV, width {eye['width_ui']:.2f} UI, "
                   f"{len(eye['traces'])} UI", fontsize=7)
    axes.tick_params(labelsize=7)
    axes.set_xlim(-1, 1)
    figure.tight_layout()

    # A 64-colour palette keeps the file small
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())[:, :, :3])
    plt.close(figure)
    image.quantize(colors=64).save(output, optimize=True)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="lane run folder, or the --out folder of `signoff sim ... lane`")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default=None,
                        help=f"first title line (default: '{TITLE}', only for a run with no stand-in)")
    arguments = parser.parse_args(argv)

    eye = eye_traces(arguments.folder)
    if arguments.title is None:
        transistor_claim(eye["folder"])
    draw(eye, arguments.title or TITLE, arguments.output)
    print(f"{eye['folder']}: eye_height_mv = {eye['height'] * 1e3:.1f}, eye_width_ui = {eye['width_ui']:.3f}, "
          f"{len(eye['traces'])} UI drawn to {arguments.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (PlotError, lane.BenchError, OSError, KeyError, ValueError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        sys.exit(1)
