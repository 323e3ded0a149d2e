"""The logic bench's reading of its tools: a known printout, and garbled or missing ones that must fail."""

import importlib.util
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic" / "logic.py"
KNOWN = (ROOT / "tests" / "cases" / "logic_bench" / "known_printout.txt").read_text()

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def without(text, prefix):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(prefix))


def test_known_printout():
    failures, cases, failed = logic.parse_bench(KNOWN)
    assert (failures, cases) == (1, 2)
    assert failed == [line for line in KNOWN.splitlines() if "settled_boost FAIL" in line]


@pytest.mark.parametrize("text, reason", [
    (without(KNOWN, "failures"), "no failures"),
    (without(KNOWN, "cases ="), "no cases"),
    (without(KNOWN, "check"), "no check"),
    ("", "no failures or cases"),
    (KNOWN + "failures = 1\n", "repeated total"),
    (KNOWN.replace("failures = 1", "failures = 0"), "1 checks failed"),
    (KNOWN.replace("cases = 2", "cases = 3"), "name 2 cases"),
    (KNOWN.replace("failures = 1", "failures = one"), "unreadable"),
    (KNOWN.replace("settled_boost FAIL:", "settled_boost fail:"), "unreadable"),
    (KNOWN + "check quiet_link late pass: after the totals\n", "after the totals"),
    (KNOWN.replace("# cold_start: 2.74 s", "Segmentation fault"), "unreadable"),
])
def test_garbled_or_missing_printout_fails(text, reason):
    with pytest.raises(logic.BenchError, match=reason):
        logic.parse_bench(text)


def test_reset_count():
    assert logic.parse_reset("unknown_samples_word = 0\nreset_unknown_outputs = 2\n") == 2
    with pytest.raises(logic.BenchError):
        logic.parse_reset("unknown_samples_word = 0\n")
    with pytest.raises(logic.BenchError):
        logic.parse_reset("reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n")


def fake_tool(folder, body):
    tool = folder / "fake-logic-bench"
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    return tool


def run_bench(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, timeout=600,
                          env={**os.environ, "SIGNOFF_DIR": ""})


def test_missing_tool_fails(tmp_path):
    result = run_bench("--tool", str(tmp_path / "no_such_tool"), "--out", str(tmp_path / "run"))
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("body", [
    "echo 'check a b pass: fine'\nexit 3\n",
    "echo 'check a b pass: fine'\necho 'failures = 0'\n",
    "kill -SEGV $$\n",
])
def test_crash_or_truncated_printout_fails(tmp_path, body):
    result = run_bench("--tool", str(fake_tool(tmp_path, body)), "--out", str(tmp_path / "run"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_known_printout_through_the_bench(tmp_path):
    tool = fake_tool(tmp_path, f"cat {ROOT / 'tests' / 'cases' / 'logic_bench' / 'known_printout.txt'}\n")
    result = run_bench("--tool", str(tool), "--out", str(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 1", "cases = 2", "reset_unknown_outputs = 0"]
    assert "settled_boost FAIL" in result.stderr
