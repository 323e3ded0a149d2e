#!/usr/bin/env python3
"""Plot CTLE peaking at 8 GHz against the boost code from ctle bench logs, one line per corner."""

import argparse
import pathlib
import re
import sys

CODES = 16
CORNERS = ("fast", "typical", "slow")
LABELS = {"fast": "fast, -25 C", "typical": "typical, 25 C", "slow": "slow, 85 C"}
LINE = re.compile(r"^peaking_code(\d+)\s*=\s*(\S+)\s*$")


def read_peaking(text):
    """Peaking in dB for codes 0 to 15, from the lines that the ctle bench prints."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        code = int(match[1])
        if code >= CODES:
            raise ValueError(f"code {code} is out of range")
        if code in found:
            raise ValueError(f"code {code} is printed twice")
        found[code] = float(match[2])
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise ValueError(f"no peaking for codes {missing}")
    return [found[code] for code in range(CODES)]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("logs", nargs=3, metavar="CORNER=LOG", help="a ctle bench log for each corner")
    parser.add_argument("--out", default="doc/plots/ctle_peaking.png")
    options = parser.parse_args(argv)

    curves = {}
    for item in options.logs:
        corner, _, path = item.partition("=")
        if corner not in CORNERS or not path:
            raise SystemExit(f"expected CORNER=LOG with CORNER one of {CORNERS}, got {item!r}")
        curves[corner] = read_peaking(pathlib.Path(path).read_text(errors="replace"))
    if set(curves) != set(CORNERS):
        raise SystemExit(f"need one log for each of {CORNERS}")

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
    axes.set_title("Two-stage CTLE loaded by the slicer bank, schematic")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
