#!/usr/bin/env python3
"""Plot the slicer-input eye from a lane run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="lane run folder holding lane.raw and eye.txt")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Slicer input, typical, schematic")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)

    # The measurement that lane.py ran gives the latency and the window
    eye = lane.run_measure(folder, "eye", (folder / "eye.txt").read_text(), "eye_plot.txt")
    settings = dict(line.split(None, 1) for line in (folder / "eye.txt").read_text().splitlines()[:6])
    window = [float(value) for value in settings["window"].split()]
    bits = settings["bits"].strip()

    waves = lane.resample(lane.read_raw(folder / "lane.raw"), lane.STOP_TIME)
    time = waves["time"]
    slicer = waves["v(xdut.slin_p)"] - waves["v(xdut.slin_n)"]

    # Two UI around each sampling instant
    offsets = np.arange(-lane.UI, lane.UI + 0.5e-12, 1e-12)
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    for k in range(len(bits)):
        centre = lane.PRE_ROLL + k * lane.UI + eye["best_delay"]
        if centre - lane.UI < window[0] or centre + lane.UI > window[1]:
            continue
        axes.plot(offsets / lane.UI, 1e3 * np.interp(centre + offsets, time, slicer),
                  color="tab:blue", linewidth=0.4, alpha=0.35)

    left = (eye["left_edge"] - eye["best_delay"]) / lane.UI
    right = (eye["right_edge"] - eye["best_delay"]) / lane.UI
    axes.axvline(0.0, color="black", linewidth=0.6, linestyle=":")
    axes.axvspan(left, right, color="tab:green", alpha=0.08)
    axes.set_xlabel("time from best sampling phase (UI)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(f"{arguments.title}\nheight {eye['eye_height'] * 1e3:.0f} mV, width {eye['eye_width_ui']:.2f} UI",
                   fontsize=8)
    axes.tick_params(labelsize=7)
    axes.xaxis.label.set_size(8)
    axes.yaxis.label.set_size(8)
    axes.set_xlim(-1, 1)
    figure.tight_layout()

    # A 64-colour palette keeps the file small
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())[:, :, :3])
    image.quantize(colors=64).save(arguments.output, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
