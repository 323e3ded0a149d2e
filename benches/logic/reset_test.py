#!/usr/bin/env python3
"""Icarus reset test of rx_logic: counts the outputs that are ever unknown after reset."""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = pathlib.Path(__file__).resolve().parent
OUTPUTS = ("word", "boost", "threshold", "state", "prdata", "pready", "pslverr", "word_clk")
TIMEOUT_S = 600


class ResetTestError(RuntimeError):
    pass


def parse(log):
    """Unknown-sample counts per output from the bench's printout."""
    counts = {}
    samples = None
    done = False
    for line in log.splitlines():
        if match := re.fullmatch(r"unknown (\w+) (\d+)", line.strip()):
            name, count = match.group(1), int(match.group(2))
            if name not in OUTPUTS or name in counts:
                raise ResetTestError(f"unexpected line: {line!r}")
            counts[name] = count
        elif match := re.fullmatch(r"samples (\d+)", line.strip()):
            samples = int(match.group(1))
        elif line.strip() == "done":
            done = True
    missing = [name for name in OUTPUTS if name not in counts]
    if missing:
        raise ResetTestError(f"no count for {', '.join(missing)}")
    if not samples:
        raise ResetTestError("no samples taken")
    if not done:
        raise ResetTestError("the bench did not finish")
    return counts


def run(rtl_dir, work_dir):
    """Compile and run the bench on the RTL in rtl_dir; return the simulator's printout."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} not found")
    sources = sorted(pathlib.Path(rtl_dir).glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no SystemVerilog in {rtl_dir}")
    work_dir = pathlib.Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    image = work_dir / "reset_test.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "reset_test", "-o", str(image),
                       str(BENCH / "stream_source.sv"), str(BENCH / "reset_test.sv"), *map(str, sources)]
    steps = (("iverilog", compile_command), ("vvp", ["vvp", "-n", str(image)]))
    log = ""
    for name, command in steps:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise ResetTestError(f"{name} timed out") from error
        (work_dir / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ResetTestError(f"{name} failed:\n{result.stdout}{result.stderr}")
        log = result.stdout
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL under test")
    parser.add_argument("--out", default=str(ROOT / "build" / "logic" / "reset_test"), help="run folder")
    parser.add_argument("--log", help="parse this printout instead of running the bench")
    args = parser.parse_args(argv)

    try:
        log = pathlib.Path(args.log).read_text() if args.log else run(args.rtl, args.out)
        counts = parse(log)
    except (ResetTestError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1

    for name in OUTPUTS:
        print(f"unknown_samples_{name} = {counts[name]}")
    print(f"reset_unknown_outputs = {sum(1 for count in counts.values() if count)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
