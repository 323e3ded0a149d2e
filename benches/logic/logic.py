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
SETS = ROOT / "tests" / "cases" / "logic_bench"
RESET_TEST = ROOT / "benches" / "logic" / "reset_test.py"
TIMEOUT_S = 900

CHECK_LINE = re.compile(r"check (\w+) (\w+) (pass|FAIL): (.*)")
COUNT_LINE = re.compile(r"(failures|cases|compressed_failures|compressed_cases) = (\d+)")
SHORTFALL_LINE = re.compile(r"(compressed_margin_shortfall_ui) = (\d+\.\d+)")
SHORTFALL = re.compile(r"shortfall (\d+\.\d+) UI")
TOTALS = ("failures", "cases", "compressed_failures", "compressed_cases", "compressed_margin_shortfall_ui")

# Cases on the compressed sets are listed misses: their failures count apart from the others
COMPRESSED = "compressed_"


class BenchError(Exception):
    pass


def parse_bench(text):
    """Totals and the failed check lines from the bench's printout.

    Every line must be a comment, a check or one of the totals. The totals must come once each,
    after the last check, and agree with the check lines above them: failures and cases count
    the checks outside the compressed cases, compressed_failures and compressed_cases those
    inside, and compressed_margin_shortfall_ui is the largest shortfall that a compressed check
    line gives. Returns the totals, the failed checks and the failed compressed checks."""
    totals = {}
    failed, failed_compressed = [], []
    cases, compressed_cases = set(), set()
    shortfalls = []
    checks = 0
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if match := CHECK_LINE.fullmatch(line):
            if totals:
                raise BenchError(f"check after the totals: {line!r}")
            checks += 1
            case, name, verdict, detail = match.groups()
            compressed = case.startswith(COMPRESSED)
            (compressed_cases if compressed else cases).add(case)
            if verdict == "FAIL":
                (failed_compressed if compressed else failed).append(line)
            if compressed:
                found = SHORTFALL.findall(detail)
                if name.startswith("settled_margin") and len(found) != 1:
                    raise BenchError(f"a margin check without one shortfall: {line!r}")
                shortfalls += [float(value) for value in found]
        elif match := COUNT_LINE.fullmatch(line) or SHORTFALL_LINE.fullmatch(line):
            key = match.group(1)
            if key in totals:
                raise BenchError(f"repeated total: {line!r}")
            totals[key] = float(match.group(2)) if key == "compressed_margin_shortfall_ui" else int(match.group(2))
        else:
            raise BenchError(f"unreadable line: {line!r}")

    missing = [name for name in TOTALS if name not in totals]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} line")
    if not checks:
        raise BenchError("no check was printed")
    if not compressed_cases or not shortfalls:
        raise BenchError("no compressed case judged a margin")
    agree = [("failures", len(failed), "checks failed"), ("cases", len(cases), "cases are named"),
             ("compressed_failures", len(failed_compressed), "compressed checks failed"),
             ("compressed_cases", len(compressed_cases), "compressed cases are named")]
    for key, counted, what in agree:
        if totals[key] != counted:
            raise BenchError(f"{key} = {totals[key]}, but {counted} {what}")
    if abs(totals["compressed_margin_shortfall_ui"] - max(shortfalls)) > 5e-5:
        raise BenchError(f"compressed_margin_shortfall_ui = {totals['compressed_margin_shortfall_ui']}, "
                         f"but the checks' largest shortfall is {max(shortfalls)}")
    return totals, failed, failed_compressed


def parse_reset(text):
    """reset_unknown_outputs from the reset test's printout, given exactly once."""
    values = re.findall(r"^reset_unknown_outputs = (\d+)$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"the reset test printed reset_unknown_outputs {len(values)} times")
    return int(values[0])


def stale_sources(tool):
    """RTL and model sources newer than the bench's executable, which then tests other logic. The
    bench folder's own unit test is no part of the executable."""
    built = tool.stat().st_mtime
    bench = [path for path in ROOT.glob("model/logic_bench/*") if not path.name.startswith("test_")]
    sources = [*ROOT.glob("rtl/*.sv"), *ROOT.glob("model/src/*"), *bench]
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
    parser.add_argument("--params", default=str(SETS / "typical"), help="model parameter folder")
    parser.add_argument("--beyond-reach", default=str(SETS / "beyond_reach"),
                        help="parameter folder of a trace beyond the CTLE's reach")
    parser.add_argument("--compressed", action="append",
                        help="parameter folder with the ctle stages' compression, repeated for each set "
                             "(default: compressed_typical and compressed_slow)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "runs" / "logic_bench"),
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

    compressed = args.compressed or [str(SETS / "compressed_typical"), str(SETS / "compressed_slow")]
    command = [str(tool), "--params", args.params, "--beyond-reach", args.beyond_reach]
    for name in compressed:
        command += ["--compressed", name]
    printout = run(command, folder / "logic_bench.log")
    totals, failed, failed_compressed = parse_bench(printout)
    for line in failed:
        print(f"# {line}", file=sys.stderr)
    for line in failed_compressed:
        print(f"# listed miss: {line}", file=sys.stderr)

    reset_printout = run([sys.executable, str(RESET_TEST), "--out", str(folder / "reset_test")],
                         folder / "reset_test.log")
    unknown = parse_reset(reset_printout)

    print(f"failures = {totals['failures']}")
    print(f"cases = {totals['cases']}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"compressed_failures = {totals['compressed_failures']}")
    print(f"compressed_cases = {totals['compressed_cases']}")
    print(f"compressed_margin_shortfall_ui = {totals['compressed_margin_shortfall_ui']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
