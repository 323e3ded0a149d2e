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

# Settled boost against the widest eye and the best margin, at both ends of the range and at room
# temperature
CHECK_TEMPS = [-25.0, 25.0, 85.0]
TEMP_NAMES = {-25.0: "cold", 25.0: "room", 85.0: "hot"}
BOOST_CODES = 16
TRAIN_SPAN_WORDS = 65536

# A link that never holds LOCKED has no visited code, so its shortfall is a whole UI
UNLOCKED_SHORTFALL_UI = 1.0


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


def code_margins(figures):
    """The signed 1e-12 margins in UI of the 16 boost codes, train_margin_boost_N_ui."""
    margins = []
    for code in range(BOOST_CODES):
        name = f"train_margin_boost_{code}_ui"
        if name not in figures:
            raise BenchError(f"training printed no {name}")
        margins.append(figures[name])
    return margins


def margin_shortfall(margins, visited):
    """Largest shortfall of a visited boost code's margin from the best of the 16 codes, with
    that code and the best code. On a tie the lower code is named."""
    if len(margins) != BOOST_CODES:
        raise BenchError(f"{len(margins)} margins for {BOOST_CODES} codes")
    if not all(math.isfinite(margin) for margin in margins):
        raise BenchError("a code's margin is not a number")
    codes = sorted(set(visited))
    if not codes:
        raise BenchError("no boost code visited in LOCKED")
    if codes[0] < 0 or codes[-1] >= BOOST_CODES:
        raise BenchError(f"visited boost codes {codes} lie outside 0..{BOOST_CODES - 1}")
    best = max(range(BOOST_CODES), key=lambda code: (margins[code], -code))
    worst = min(codes, key=lambda code: (margins[code], code))
    return margins[best] - margins[worst], worst, best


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

    # Settled boost against the swept best code, and the visited codes' margins against the best
    distances = []
    shortfalls = {}
    for temp in CHECK_TEMPS:
        trained = run([str(MODEL_TOOL), "train", "--params", str(params), "--temp-c", f"{temp:g}",
                       "--phase-s", f"{phase:.6e}", "--span-words", str(TRAIN_SPAN_WORDS)],
                      folder / f"train_{temp:g}.log")
        (folder / f"train_{temp:g}.txt").write_text(trained)
        trained_figures = read_figures(trained, ["train_locked"])
        margins = code_margins(trained_figures)

        # A link that never locks has no settled code, so it counts as the whole code range away
        if trained_figures["train_locked"] != 1:
            print(f"# {temp:g} C: training did not hold LOCKED", file=sys.stderr)
            distances.append(BOOST_CODES)
            shortfalls[temp] = UNLOCKED_SHORTFALL_UI
            continue
        rows = visited_codes(trained)
        shortfall, short_code, best_code = margin_shortfall(margins, [row[0] for row in rows])
        shortfalls[temp] = shortfall
        print(f"# {temp:g} C: visited boost {' '.join(str(code) for code in sorted({row[0] for row in rows}))}; "
              f"shortfall {shortfall:.4f} UI at code {short_code} ({margins[short_code]:.4f} UI) from code "
              f"{best_code} ({margins[best_code]:.4f} UI); margins " + " ".join(f"{margin:.4f}" for margin in margins),
              file=sys.stderr)

        boost, threshold = settled_codes(rows)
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
    for temp in CHECK_TEMPS:
        figures[f"margin_shortfall_{TEMP_NAMES[temp]}_ui"] = shortfalls[temp]
    figures["margin_shortfall_ui"] = max(shortfalls.values())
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
