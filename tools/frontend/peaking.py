#!/usr/bin/env python3
"""Longest run of boost codes with rising CTLE peaking, from the ctle bench's peaking lines."""

import argparse
import math
import pathlib
import re
import sys

CODES = 16

# A code counts as a rise only when its peaking is at least 0.05 dB above the code before.
# That is half the smallest step a working bit gives here (boost0 from code 0 to 1 at the fast
# corner, about 0.1 dB), so a dead bit (0 dB) or a reversed one never scores.
STEP_DB = 0.05

LINE = re.compile(r"^peaking_code(\d+)\s*=\s*(\S+)\s*$")


def read_peaking(text, strict=False):
    """Peaking in dB for codes 0 to 15. Strict input holds nothing but peaking lines."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        match = LINE.match(line)
        if not match:
            if strict and line:
                raise ValueError(f"unexpected line {line!r}")
            continue
        code = int(match[1])
        if code >= CODES:
            raise ValueError(f"code {code} is out of range")
        if code in found:
            raise ValueError(f"code {code} is printed twice")
        value = float(match[2])
        if not math.isfinite(value):
            raise ValueError(f"code {code} has peaking {match[2]}")
        found[code] = value
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise ValueError(f"no peaking for codes {missing}")
    return [found[code] for code in range(CODES)]


def longest_rise(values, step=STEP_DB):
    """Codes in the longest run where each code's peaking is at least step above the one before."""
    if not values:
        raise ValueError("no peaking values")
    if not step > 0:
        raise ValueError(f"step must be positive, got {step}")
    best = run = 1
    for before, after in zip(values, values[1:]):
        run = run + 1 if after - before >= step else 1
        best = max(best, run)
    return best


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("peaking", type=pathlib.Path, help="file of peaking_codeN = dB lines, one per code")
    options = parser.parse_args(argv)

    try:
        values = read_peaking(options.peaking.read_text(), strict=True)
    except (OSError, ValueError) as error:
        print(f"peaking: {error}")
        return 1
    print(f"monotonic_codes = {longest_rise(values)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
