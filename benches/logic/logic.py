#!/usr/bin/env python3
"""Logic bench: rx_logic's self-checking bench on the lane model, and the Icarus reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH_TOOL = ROOT / "build" / "model" / "quillane-logic-bench"
CASES = ROOT / "tests" / "cases" / "logic_bench" / "typical"
RESET_TEST = ROOT / "benches" / "logic" / "reset_test.py"
TIMEOUT_S = 900

CHECK_LINE = re.compile(r"check (\w+) (\w+) (pass|FAIL): (.*)")
TOTAL_LINE = re.compile(r"(failures|cases) = (\d+)")


class BenchError(Exception):
    pass


def parse_bench(text):
    """Failures, cases and the failed check lines from the bench's printout.

    Every line must be a comment, a check or one of the two totals. The totals must come once
    each, after the last check, and agree with the check lines above them."""
    totals = {}
    failed = []
    cases = set()
    checks = 0
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if match := CHECK_LINE.fullmatch(line):
            if totals:
                raise BenchError(f"check after the totals: {line!r}")
            checks += 1
            cases.add(match.group(1))
            if match.group(3) == "FAIL":
                failed.append(line)
        elif match := TOTAL_LINE.fullmatch(line):
            if match.group(1) in totals:
                raise BenchError(f"repeated total: {line!r}")
            totals[match.group(1)] = int(match.group(2))
        else:
            raise BenchError(f"unreadable line: {line!r}")

    missing = [name for name in ("failures", "cases") if name not in totals]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} line")
    if not checks:
        raise BenchError("no check was printed")
    if totals["failures"] != len(failed):
        raise BenchError(f"failures = {totals['failures']}, but {len(failed)} checks failed")
    if totals["cases"] != len(cases):
        raise BenchError(f"cases = {totals['cases']}, but checks name {len(cases)} cases")
    return totals["failures"], totals["cases"], failed


def parse_reset(text):
    """reset_unknown_outputs from the reset test's printout, given exactly once."""
    values = re.findall(r"^reset_unknown_outputs = (\d+)$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"the reset test printed reset_unknown_outputs {len(values)} times")
    return int(values[0])


def stale_sources(tool):
    """RTL and model sources newer than the bench's executable, which then tests other logic."""
    built = tool.stat().st_mtime
    sources = [*ROOT.glob("rtl/*.sv"), *ROOT.glob("model/src/*"), *ROOT.glob("model/logic_bench/*")]
    return sorted(str(path.relative_to(ROOT)) for path in sources if path.stat().st_mtime > built)


def run(command, log):
    name = Path(command[1] if command[0] == sys.executable else command[0]).name
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name} timed out after {TIMEOUT_S} s") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name} failed (exit {done.returncode}); see {log}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tool", default=str(BENCH_TOOL), help="the bench's executable")
    parser.add_argument("--params", default=str(CASES), help="model parameter folder")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic" / "bench")),
                        help="run folder")
    args = parser.parse_args(argv)

    tool = Path(args.tool)
    if not tool.is_file():
        raise BenchError(f"{tool} is missing; build model/ first")
    stale = stale_sources(tool)
    if stale:
        raise BenchError(f"{tool} is older than {', '.join(stale[:3])}; rebuild model/")
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    printout = run([str(tool), "--params", args.params], folder / "logic_bench.log")
    failures, cases, failed = parse_bench(printout)
    for line in failed:
        print(f"# {line}", file=sys.stderr)

    reset_printout = run([sys.executable, str(RESET_TEST), "--out", str(folder / "reset_test")],
                         folder / "reset_test.log")
    unknown = parse_reset(reset_printout)

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
