#!/usr/bin/env python3
"""Model bench: block runs at the corner, then the four temperature ramps on the model."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL_TOOL = ROOT / "build" / "model" / "quillane-model"
BLOCK_RUNS = ROOT / "benches" / "model" / "block_runs.py"
PHASE_FILE = ROOT / "benches" / "clock_phase.txt"

# The ramp figures that the rows and the datasheet read
RAMP_FIGURES = ["ramp_log10_ber", "ramp_margin_ui", "model_offset_mv", "model_noise_mv_rms", "model_jitter_ps_rms"]

# Settled boost against the widest eye, at both ends of the range and at room temperature
CHECK_TEMPS = [-25.0, 25.0, 85.0]
BOOST_CODES = 16
TRAIN_SPAN_WORDS = 65536


class BenchError(Exception):
    pass


def read_phase(path=PHASE_FILE):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            key, _, value = line.partition(" ")
            values[key] = float(value)
    if set(values) != {"clock_phase_s"} or not math.isfinite(values["clock_phase_s"]):
        raise BenchError(f"{path} must hold one clock_phase_s line")
    return values["clock_phase_s"]


def read_figures(text, needed):
    """Every 'name = value' line of a model printout; comment lines pass through. A figure that
    is not a number is dropped with a note, since a ramp that never locks has no dither cost,
    but a needed figure must be a number."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            raise BenchError(f"unreadable line: {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            if match.group(1) in needed:
                raise BenchError(f"{match.group(1)} = {match.group(2)} is not a number")
            print(f"# {match.group(1)} = {match.group(2)}, not printed as a figure", file=sys.stderr)
            continue
        figures[match.group(1)] = value
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError(f"missing figures: {', '.join(missing)}")
    return figures


def visited_codes(text):
    """Rows '# boost threshold words height width' of quillane-model train."""
    rows = []
    for line in text.splitlines():
        fields = line.strip()[1:].split() if line.strip().startswith("#") else []
        if len(fields) == 5 and all(re.fullmatch(r"-?[\d.eE+-]+", field) for field in fields):
            rows.append((int(fields[0]), int(fields[1]), int(fields[2])))
    if not rows:
        raise BenchError("training listed no codes visited in LOCKED")
    return rows


def settled_codes(rows):
    """Boost and threshold held for the most words in LOCKED."""
    words = {}
    for boost, threshold, count in rows:
        words[boost] = words.get(boost, 0) + count
    boost = max(sorted(words), key=lambda code: words[code])
    threshold = max((row for row in rows if row[0] == boost), key=lambda row: row[2])[1]
    return boost, threshold


def widest_code(widths):
    """The boost code of the widest eye; the lower code on a tie."""
    if len(widths) != BOOST_CODES:
        raise BenchError(f"{len(widths)} eye widths for {BOOST_CODES} codes")
    return max(range(BOOST_CODES), key=lambda code: (widths[code], -code))


def run(command, log, environment=None):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=handle, text=True, env=environment)
    if done.returncode != 0:
        raise BenchError(f"{Path(command[1] if command[0] == sys.executable else command[0]).name} failed "
                         f"(exit {done.returncode}); see {log}")
    return done.stdout


def main():
    environment = dict(os.environ)
    if "SIGNOFF_DIR" not in environment:
        raise BenchError("the model bench runs under signoff: signoff sim signoff/quillane.toml model")
    folder = Path(environment["SIGNOFF_DIR"])
    if not MODEL_TOOL.is_file():
        raise BenchError(f"{MODEL_TOOL} is missing; build model/ first")
    phase = read_phase()

    # Block runs in this folder (runs/ and params/); their figures are printed with the model's
    blocks = read_figures(run([sys.executable, str(BLOCK_RUNS)], folder / "block_runs.log", environment), [])
    params = folder / "params"
    if not params.is_dir():
        raise BenchError(f"the block runs wrote no {params}")

    text = run([str(MODEL_TOOL), "ramps", "--params", str(params), "--phase-s", f"{phase:.6e}",
                "--trace", str(folder / "ramp_trace.txt")], folder / "ramps.log")
    (folder / "ramps.txt").write_text(text)
    figures = read_figures(text, RAMP_FIGURES)

    # Settled boost against the swept best code
    distances = []
    for temp in CHECK_TEMPS:
        trained = run([str(MODEL_TOOL), "train", "--params", str(params), "--temp-c", f"{temp:g}",
                       "--phase-s", f"{phase:.6e}", "--span-words", str(TRAIN_SPAN_WORDS)],
                      folder / f"train_{temp:g}.log")
        # A link that never locks has no settled code, so it counts as the whole code range away
        if read_figures(trained, ["train_locked"])["train_locked"] != 1:
            print(f"# {temp:g} C: training did not hold LOCKED", file=sys.stderr)
            distances.append(BOOST_CODES)
            continue
        boost, threshold = settled_codes(visited_codes(trained))
        widths = []
        for code in range(BOOST_CODES):
            eye = run([str(MODEL_TOOL), "eye", "--params", str(params), "--temp-c", f"{temp:g}", "--boost", str(code),
                       "--threshold", str(threshold), "--phase-s", f"{phase:.6e}",
                       "--out", str(folder / f"eye_{temp:g}_{code}.txt")], folder / f"eye_{temp:g}_{code}.log")
            widths.append(read_figures(eye, ["model_eye_width_ui"])["model_eye_width_ui"])
        best = widest_code(widths)
        distances.append(abs(boost - best))
        print(f"# {temp:g} C: boost {boost} held longest in LOCKED (threshold {threshold}), widest eye at code {best}; "
              "widths " + " ".join(f"{width:.3f}" for width in widths), file=sys.stderr)
    figures["boost_from_best_codes"] = max(distances)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    sys.stderr.write(Path(folder / "ramps.log").read_text())
    print(f"# clock phase {phase * 1e12:.2f} ps", file=sys.stderr)
    for name, value in {**blocks, **figures}.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_seconds = {cpu.ru_utime + cpu.ru_stime:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
