"""Run an ngspice deck in batch mode and return the figures that it prints as name = number."""

import re
import subprocess

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^(Error|ERROR)\b|\bfailed!|no such vector|out of interval|^Traceback|can't open file",
                     re.MULTILINE)


class DeckFailed(RuntimeError):
    pass


def parse(text):
    """Figures printed by print or let, one per line. A failed measure or any ngspice error
    raises, since ngspice keeps the old value of a failed measure and computes on with it."""
    if problems := [line for line in text.splitlines() if FAILURE.search(line)]:
        raise DeckFailed("; ".join(problems[:3]))
    figures = {}
    for line in text.splitlines():
        if match := FIGURE.match(line.strip()):
            figures[match[1]] = float(match[2])
    return figures


def run(deck, folder, environment=None):
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise DeckFailed(f"ngspice exited with {done.returncode}: {text[-400:]}")
    return parse(text)
