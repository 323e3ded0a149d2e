#!/usr/bin/env python3
"""First-stage compression files of the synthetic parameter set: y = x over +-1 V at every code,
so the synthetic front end compresses only after its linear response. Run from the repository
root: build/venv/bin/python3 tests/cases/model/make_stage1.py
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
BLOCK_TEMPS = {"m25": -25.0, "25": 25.0, "85": 85.0}
BOOST_CODES = 16


def stage1_text(temp):
    lines = ["# synthetic first stage: no compression ahead of the front end's response, written by make_stage1.py", f"temp_c {temp:g}"]
    for code in range(BOOST_CODES):
        lines += [f"code {code} gain 1", f"code {code} x -1 1", f"code {code} y -1 1"]
    return "\n".join(lines) + "\n"


def main():
    for label, temp in BLOCK_TEMPS.items():
        (HERE / "synthetic" / f"stage1_compression_{label}.txt").write_text(stage1_text(temp))


if __name__ == "__main__":
    main()
