#!/usr/bin/env python3
"""Plot the board trace's insertion loss at the ends and middle of the rated range."""

import argparse
import pathlib

import numpy as np

import pulse

TEMPERATURES = (-25, 25, 85)
COLOURS = ("tab:blue", "tab:green", "tab:red")
TOP = 16e9
COUNT = 321
OUTPUT = pulse.ROOT / "doc" / "plots" / "channel_loss.png"
TITLE = "channel_trace between 50 ohm ports\nschematic RLGC netlist in ngspice, no transistors"


def insertion_loss(temperature, workdir):
    """Frequency and |S21| in dB from an ac run of the trace at one temperature."""
    output = pathlib.Path(workdir) / "loss.txt"
    output.unlink(missing_ok=True)
    text = pulse.deck(temperature, "vsource source 0 dc 0 ac 1",
                      f"ac lin {COUNT} 0 {TOP:.6e}", output.name)
    pulse.run_ngspice(text, workdir, "loss")
    data = pulse.read_columns(output, 3, COUNT)
    return data[:, 0], 20 * np.log10(2 * np.hypot(data[:, 1], data[:, 2]))


def loss_at(frequency, gain, at=8e9):
    """Loss in dB at one frequency, which must lie on the sweep's grid."""
    index = int(np.argmin(np.abs(frequency - at)))
    if not np.isclose(frequency[index], at, rtol=1e-9):
        raise pulse.SimulationError(f"{at:.4g} Hz is not on the sweep's grid")
    return -float(gain[index])


def curves(workdir=pulse.WORK):
    return {temperature: insertion_loss(temperature, pathlib.Path(workdir) / f"plot_{temperature}")
            for temperature in TEMPERATURES}


def draw(loss, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    for (temperature, (frequency, gain)), colour in zip(loss.items(), COLOURS):
        at_8g = loss_at(frequency, gain)
        axes.plot(frequency / 1e9, gain, color=colour, label=f"{temperature} C, {at_8g:.2f} dB at 8 GHz")
        axes.plot([8], [-at_8g], "o", color=colour, markersize=4)

    axes.axvline(8, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, TOP / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title(TITLE, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()

    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=OUTPUT)
    parser.add_argument("--workdir", type=pathlib.Path, default=pulse.WORK)
    arguments = parser.parse_args()

    loss = curves(arguments.workdir)
    for temperature, (frequency, gain) in loss.items():
        print(f"loss_8g_db at {temperature} C = {loss_at(frequency, gain):.3f}")
    draw(loss, arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
