"""The logic bench's reading of its tools: a known printout, and garbled or missing ones that must fail."""

import filecmp
import importlib.util
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic" / "logic.py"
SETS = ROOT / "tests" / "cases" / "logic_bench"
KNOWN = (SETS / "known_printout.txt").read_text()


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_bench", SCRIPT)


def without(text, prefix):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(prefix))


def lines_with(text, part):
    return [line for line in text.splitlines() if part in line]


def test_known_printout():
    totals, failed, failed_compressed = logic.parse_bench(KNOWN)
    assert totals == {"failures": 2, "cases": 2, "compressed_failures": 1, "compressed_cases": 2,
                      "compressed_margin_shortfall_ui": 0.0745}
    assert failed == lines_with(KNOWN, "settled_boost FAIL") + lines_with(KNOWN, "boost_end_clear FAIL")
    assert failed_compressed == lines_with(KNOWN, "settled_margin FAIL")


def test_largest_shortfall_in_either_order():
    # The larger shortfall second, and a passing margin check beside a failed one
    first, second = lines_with(KNOWN, "settled_margin ")
    swapped = KNOWN.replace(first, "@").replace(second, first).replace("@", second)
    assert logic.parse_bench(swapped)[0]["compressed_margin_shortfall_ui"] == 0.0745

    larger = KNOWN.replace("shortfall 0.0124 UI", "shortfall 0.0800 UI")
    with pytest.raises(logic.BenchError, match="largest shortfall is 0.08"):
        logic.parse_bench(larger)
    assert logic.parse_bench(larger.replace("_ui = 0.0745", "_ui = 0.0800"))[0]["compressed_margin_shortfall_ui"] == 0.08


@pytest.mark.parametrize("text, reason", [
    (without(KNOWN, "failures"), "no failures"),
    (without(KNOWN, "cases ="), "no cases"),
    (without(KNOWN, "compressed_failures"), "no compressed_failures"),
    (without(KNOWN, "compressed_cases"), "no compressed_cases"),
    (without(KNOWN, "compressed_margin"), "no compressed_margin_shortfall_ui"),
    (without(KNOWN, "check"), "no check"),
    ("", "no failures or cases"),
    (KNOWN + "failures = 2\n", "repeated total"),
    (KNOWN + "compressed_margin_shortfall_ui = 0.0745\n", "repeated total"),
    (KNOWN.replace("failures = 2", "failures = 0"), "2 checks failed"),
    (KNOWN.replace("cases = 2", "cases = 3", 1), "cases = 3, but 2 cases"),
    (KNOWN.replace("compressed_failures = 1", "compressed_failures = 0"), "1 compressed checks failed"),
    (KNOWN.replace("compressed_cases = 2", "compressed_cases = 1"), "2 compressed cases"),
    (KNOWN.replace("_ui = 0.0745", "_ui = 0.0124"), "largest shortfall"),
    (KNOWN.replace("_ui = 0.0745", "_ui = nan"), "unreadable"),
    (KNOWN.replace("shortfall 0.0124 UI, ", ""), "without one shortfall"),
    (KNOWN.replace("failures = 2", "failures = two"), "unreadable"),
    (KNOWN.replace("settled_boost FAIL:", "settled_boost fail:"), "unreadable"),
    (KNOWN + "check quiet_link late pass: after the totals\n", "after the totals"),
    (KNOWN.replace("# cold_start: 2.74 s", "Segmentation fault"), "unreadable"),
])
def test_garbled_or_missing_printout_fails(text, reason):
    with pytest.raises(logic.BenchError, match=reason):
        logic.parse_bench(text)


def test_no_compressed_case_fails():
    # Compressed lines and totals taken out, the other totals still agreeing
    plain = "".join(line for line in KNOWN.splitlines(keepends=True) if "compressed_" not in line or line.startswith("#"))
    plain += "compressed_failures = 0\ncompressed_cases = 0\ncompressed_margin_shortfall_ui = 1.0000\n"
    with pytest.raises(logic.BenchError, match="no compressed case"):
        logic.parse_bench(plain)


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
    # The fake tool records the arguments that the bench gives it
    tool = fake_tool(tmp_path, f'echo "$@" > {tmp_path / "arguments"}\ncat {SETS / "known_printout.txt"}\n')
    result = run_bench("--tool", str(tool), "--out", str(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 2", "cases = 2", "reset_unknown_outputs = 0", "compressed_failures = 1",
                                          "compressed_cases = 2", "compressed_margin_shortfall_ui = 0.0745"]
    assert "settled_boost FAIL" in result.stderr
    assert "listed miss: check compressed_typical_start_25c settled_margin FAIL" in result.stderr
    arguments = (tmp_path / "arguments").read_text().split()
    for name in ("typical", "beyond_reach", "compressed_typical", "compressed_slow"):
        assert str(SETS / name) in arguments


def test_committed_sets_are_the_generators(tmp_path):
    generator = load("make_cases", SETS / "make_cases.py")
    generator.main(["--out", str(tmp_path)])
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == ["beyond_reach", "compressed_slow", "compressed_typical", "typical"]
    for name in written:
        files = sorted(path.name for path in (tmp_path / name).iterdir())
        assert files == sorted(path.name for path in (SETS / name).iterdir()), name
        match, differ, errors = filecmp.cmpfiles(tmp_path / name, SETS / name, files, shallow=False)
        assert not differ and not errors, (name, differ, errors)
        for file in files:
            assert (SETS / name / file).read_text().startswith("# written by tests/cases/logic_bench/make_cases.py\n")
