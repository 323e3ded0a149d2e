#!/usr/bin/env python3
"""Plot CTLE peaking at 8 GHz against the boost code, one line per corner, from a ctle bench run."""

import argparse
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from peaking import CODES, read_peaking  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
CORNERS = ("fast", "typical", "slow")
LABELS = {"fast": "fast, -25 C", "typical": "typical, 25 C", "slow": "slow, 85 C"}
RUN = pathlib.Path("build/plots/ctle")
TITLE = ("ctle bench: input_termination, two ctle_stage, slicer_bank load\n"
         "schematic front end, slicer bank from its extraction")


def run_bench(folder):
    """Run the ctle bench at the three corners into folder."""
    command = ["signoff", "sim", "signoff/quillane.toml", "ctle", "--corner", ",".join(CORNERS),
               "-j", "2", "--out", str(folder)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = done.stdout.strip().splitlines()

    # Rows are judged at every corner here, so a row that holds at one corner only misses at
    # the others (peaking_top at fast), and signoff sim returns 1 on a sound run.
    for line in lines:
        if line.startswith("row ") and " missed " in line:
            print(line)
    print(lines[-1] if lines else "signoff sim printed nothing")
    return done.returncode


def read_run(folder):
    """Peaking per code for each corner, from the run logs under folder."""
    curves = {}
    for corner in CORNERS:
        log = folder / "spec" / "ctle" / corner / "run.log"
        if not log.is_file():
            raise ValueError(f"no ctle log at {log}")
        curves[corner] = read_peaking(log.read_text(errors="replace"))
    return curves


def draw(curves, out, source):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in CORNERS:
        axes.plot(range(CODES), curves[corner], marker="o", markersize=3, label=LABELS[corner])
    axes.axhline(12, color="grey", linestyle=":", linewidth=1)
    axes.axhline(6, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("boost code")
    axes.set_ylabel("peaking at 8 GHz over DC (dB)")
    axes.set_xticks(range(0, CODES, 3))
    axes.set_title(TITLE, fontsize=9)
    axes.text(1.0, -0.2, source, transform=axes.transAxes, fontsize=6, color="grey", ha="right")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path,
                        help="an existing signoff sim folder of the ctle bench at the three corners; "
                             f"without it the bench runs into {RUN}")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc/plots/ctle_peaking.png")
    options = parser.parse_args(argv)

    folder = options.run
    if folder is None:
        folder = ROOT / RUN
        status = run_bench(folder)
        if status:
            print(f"signoff sim returned {status}; drawing from its logs")

    try:
        curves = read_run(folder)
    except (OSError, ValueError) as error:
        print(f"plot_peaking: {error}", file=sys.stderr)
        return 1
    try:
        source = folder.resolve().relative_to(ROOT)
    except ValueError:
        source = folder
    draw(curves, options.out, f"signoff sim ctle, {source}")
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
