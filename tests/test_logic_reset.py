"""The Icarus reset test of rx_logic: clean RTL, an unreset register, and printouts it must refuse."""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic" / "reset_test.py"
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("reset_test", SCRIPT)
reset_test = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset_test)


def run_script(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, timeout=600)
    match = re.search(r"^reset_unknown_outputs = (\d+)$", result.stdout, re.M)
    return result.returncode, int(match.group(1)) if match else None, result


def test_clean_design_has_no_unknown_output(tmp_path):
    code, count, result = run_script("--out", str(tmp_path))
    assert code == 0, result.stderr
    assert count == 0, result.stdout


def test_unreset_threshold_is_counted(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(CASES / "unreset_threshold.patch")],
                   check=True, timeout=60)
    code, count, result = run_script("--rtl", str(tmp_path / "rtl"), "--out", str(tmp_path / "run"))
    assert code == 0, result.stderr
    assert count == 1, result.stdout
    assert re.search(r"^unknown_samples_threshold = [1-9]\d*$", result.stdout, re.M)


def test_garbled_printout_fails():
    code, count, _ = run_script("--log", str(CASES / "garbled_reset.log"))
    assert code != 0 and count is None
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse((CASES / "garbled_reset.log").read_text())


def test_missing_printout_fails(tmp_path):
    code, count, _ = run_script("--log", str(tmp_path / "absent.log"))
    assert code != 0 and count is None
    with pytest.raises(reset_test.ResetTestError, match="did not finish"):
        reset_test.parse("samples 10\n" + "".join(f"unknown {name} 0\n" for name in reset_test.OUTPUTS))


def test_broken_rtl_fails(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    source = tmp_path / "rtl" / "rx_word.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    code, count, result = run_script("--rtl", str(tmp_path / "rtl"), "--out", str(tmp_path / "run"))
    assert code != 0 and count is None
    assert "iverilog failed" in result.stderr


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(reset_test.shutil, "which", lambda tool: None)
    assert reset_test.main(["--out", str(tmp_path)]) != 0
