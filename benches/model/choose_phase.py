#!/usr/bin/env python3
"""Fixed sampling phase from the model's ramps at all three corners, written to benches/clock_phase.txt."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL_TOOL = ROOT / "build" / "model" / "quillane-model"
BLOCK_RUNS = ROOT / "benches" / "model" / "block_runs.py"
PHASE_FILE = ROOT / "benches" / "clock_phase.txt"
CORNERS = ["typical", "slow", "fast"]
CLOCK_PERIOD = 125e-12


class PhaseError(Exception):
    pass


def block_runs(corner, work):
    folder = work / corner
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "block_runs.log"
    with open(log, "w") as handle:
        done = subprocess.run([sys.executable, str(BLOCK_RUNS), "--corner", corner, "--out", str(folder)],
                              cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise PhaseError(f"block runs failed at {corner}; see {log}")
    return folder / "params"


def read_scan(text, corners):
    """The scan table (phase, least margin over corners, one margin per corner) and the best phase."""
    rows, best = [], {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("#"):
            fields = line[1:].split()
            if fields and re.fullmatch(r"-?\d+(\.\d+)?", fields[0]):
                if len(fields) != 2 + len(corners):
                    raise PhaseError(f"scan row with {len(fields)} fields: {line!r}")
                rows.append([float(field) for field in fields])
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            best[match.group(1)] = float(match.group(2))
        elif line:
            raise PhaseError(f"unreadable line: {line!r}")
    if not rows or "phase_scan_best_phase_ps" not in best or "phase_scan_least_margin_ui" not in best:
        raise PhaseError("the phase scan printed no table or no best phase")
    least = max(rows, key=lambda row: row[1])
    if not math.isclose(least[0], best["phase_scan_best_phase_ps"], abs_tol=1e-6):
        raise PhaseError("the best phase printed is not the row with the largest least margin")
    return rows, best["phase_scan_best_phase_ps"] * 1e-12, best["phase_scan_least_margin_ui"]


def phase_text(phase, margin, rows, corners, work):
    lines = [f"# Fixed sampling phase: rising crossings of the bench clock after the start of a sent bit.",
             f"# Written by benches/model/choose_phase.py (make phase) from the model's cold-start ramps with",
             f"# boost adapting at {', '.join(corners)}, block runs in {work.relative_to(ROOT)} (schematic, slicer bank extracted).",
             f"# Largest least margin over the corners: {margin:.4f} UI.",
             "# phase_ps least_margin_ui " + " ".join(corners)]
    lines += ["# " + " ".join(f"{value:.4f}" for value in row) for row in rows]
    lines.append(f"clock_phase_s {phase:.6e}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "phase"))
    parser.add_argument("--step-ps", type=float, default=2.5)
    parser.add_argument("--reuse", action="store_true",
                        help="take the parameters already in WORK/CORNER/params instead of running the blocks")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work).resolve()
    if not MODEL_TOOL.is_file():
        raise PhaseError(f"{MODEL_TOOL} is missing; build model/ first")

    if arguments.reuse:
        params = [work / corner / "params" for corner in CORNERS]
        missing = [str(folder) for folder in params if not folder.is_dir()]
        if missing:
            raise PhaseError(f"no parameters in {', '.join(missing)}")
    else:
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            params = list(pool.map(lambda corner: block_runs(corner, work), CORNERS))

    count = int(round(CLOCK_PERIOD * 1e12 / arguments.step_ps))
    phases = [index * arguments.step_ps * 1e-12 for index in range(count)]
    command = [str(MODEL_TOOL), "phase-scan", "--phases-s", ",".join(f"{phase:.6e}" for phase in phases)]
    for folder in params:
        command += ["--params", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    (work / "phase_scan.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PhaseError(f"quillane-model phase-scan failed; see {work / 'phase_scan.log'}")
    rows, phase, margin = read_scan(done.stdout, CORNERS)
    PHASE_FILE.write_text(phase_text(phase, margin, rows, CORNERS, work))
    print(f"clock phase {phase * 1e12:.2f} ps, least margin {margin:.4f} UI over {', '.join(CORNERS)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (PhaseError, OSError, ValueError) as error:
        print(f"choose_phase: {error}", file=sys.stderr)
        sys.exit(1)
