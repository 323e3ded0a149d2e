#!/usr/bin/env python3
"""Plot the board trace's insertion loss at the ends and middle of the rated range."""

import pathlib

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import pulse  # noqa: E402

TEMPERATURES = (-25, 25, 85)
TOP = 16e9
COUNT = 321


def insertion_loss(temperature, workdir):
    output = pathlib.Path(workdir) / "loss.txt"
    output.unlink(missing_ok=True)
    text = pulse.deck(temperature, "vsource source 0 dc 0 ac 1",
                      f"ac lin {COUNT} 0 {TOP:.6e}", output.name)
    pulse.run_ngspice(text, workdir, "loss")
    data = pulse.read_columns(output, 3, COUNT)
    return data[:, 0], 20 * np.log10(2 * np.hypot(data[:, 1], data[:, 2]))


def main():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for temperature, colour in zip(TEMPERATURES, ("tab:blue", "tab:green", "tab:red")):
        frequency, gain = insertion_loss(temperature, pulse.WORK / f"plot_{temperature}")
        at_8g = np.interp(8e9, frequency, gain)
        axes.plot(frequency / 1e9, gain, color=colour,
                  label=f"{temperature} C, {-at_8g:.1f} dB at 8 GHz")
        axes.plot([8], [at_8g], "o", color=colour, markersize=4)

    axes.axvline(8, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, TOP / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("channel_trace, one side between 50 ohm ports")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()

    output = pulse.ROOT / "doc" / "plots" / "channel_loss.png"
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main()
