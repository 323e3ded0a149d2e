#!/usr/bin/env python3
"""Training trace and margin scan of the model's ramps at one corner, from a model bench run."""

import argparse
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUN = pathlib.Path("build/plots/model")
COLUMNS = ["bits", "words", "temp_c", "state", "boost", "threshold", "log10_estimate", "margin_ui"]
LOCKED = 5


class TraceError(Exception):
    pass


def read_trace(text):
    """Rows of each ramp in a ramp trace, as {ramp: {column: list}}."""
    ramps, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("# ramp "):
            name, _, columns = line[len("# ramp "):].partition(":")
            if columns.split() != COLUMNS:
                raise TraceError(f"line {number}: unexpected columns {columns.strip()!r}")
            current = ramps.setdefault(name.strip(), {column: [] for column in COLUMNS})
            continue
        if line.startswith("#"):
            continue
        fields = line.split()
        if current is None or len(fields) != len(COLUMNS):
            raise TraceError(f"line {number}: {line!r} is not a trace row")
        for column, field in zip(COLUMNS, fields):
            current[column].append(float(field))
    if not ramps or any(not rows["words"] for rows in ramps.values()):
        raise TraceError("the trace holds no ramp rows")
    return ramps


def run_bench(folder, corner):
    command = ["signoff", "sim", "signoff/quillane.toml", "model", "--corner", corner, "--out", str(folder)]
    print(" ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT).returncode


def draw(ramps, corner, source, out_training, out_margin):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # training trace of the cold start, boost adapting
    cold = ramps["cold_adapting"]
    figure, codes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    codes.step(cold["words"], cold["boost"], where="post", label="boost")
    codes.step(cold["words"], [value / 4 for value in cold["threshold"]], where="post",
               label="threshold / 4")
    codes.set_xlabel("words")
    codes.set_ylabel("code")
    temperature = codes.twinx()
    temperature.plot(cold["words"], cold["temp_c"], color="grey", linewidth=0.8, label="temperature")
    temperature.set_ylabel("°C")
    locked = next((words for words, state in zip(cold["words"], cold["state"]) if state == LOCKED), None)
    if locked is not None:
        codes.axvline(locked, color="green", linestyle=":", linewidth=1)
    codes.legend(loc="upper left", fontsize=8)
    codes.set_title(f"model, {corner}: cold start, boost adapting\n{source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out_training)

    # margin along the ramps
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for name, rows in ramps.items():
        points = [(temp, margin) for temp, margin, state in zip(rows["temp_c"], rows["margin_ui"], rows["state"])
                  if state == LOCKED]
        if points:
            axes.plot(*zip(*points), linewidth=1, label=name.replace("_", ", "))
    axes.axhline(0.15, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("temperature, °C")
    axes.set_ylabel("margin at 1e-12, UI")
    axes.legend(fontsize=8)
    axes.set_title(f"model, {corner}: least timing margin along the ramps\n{source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out_margin)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--training", default="doc/plots/training_slow.png")
    parser.add_argument("--margin", default="doc/plots/margin_slow.png")
    arguments = parser.parse_args(argv)

    folder = ROOT / arguments.run
    trace = folder / "spec" / "model" / arguments.corner / "ramp_trace.txt"
    if not trace.is_file():
        run_bench(folder, arguments.corner)
    if not trace.is_file():
        raise TraceError(f"no ramp trace at {trace}")
    ramps = read_trace(trace.read_text())
    source = f"block runs, slicer bank extracted, {arguments.run}"
    draw(ramps, arguments.corner, source, ROOT / arguments.training, ROOT / arguments.margin)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (TraceError, OSError, ValueError, KeyError) as error:
        print(f"plot_ramps: {error}", file=sys.stderr)
        sys.exit(1)
