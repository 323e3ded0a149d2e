"""Icarus unit tests of rx_logic: word assembly, the PRBS7 checker and training on a toy channel."""

import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic"
CASES = ROOT / "tests" / "cases" / "logic"
TIMEOUT_S = 300

LOCKED, FAILED, NO_SIGNAL = 5, 6, 7
CAUSE_CHECK_TRIES, CAUSE_THRESHOLD_END, CAUSE_TRANSITIONS_LOST, CAUSE_NO_SIGNAL = 3, 4, 5, 6


def simulate(top, benches, work, plusargs=(), rtl=RTL):
    """Compile a bench with the RTL and run it; return its printout, which must end in done."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    image = Path(work) / f"{top}.vvp"
    sources = [str(BENCH / name) for name in benches] + sorted(map(str, Path(rtl).glob("*.sv")))
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image), *sources],
                   check=True, timeout=TIMEOUT_S, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], check=True, timeout=TIMEOUT_S,
                            capture_output=True, text=True)
    assert "done" in result.stdout.splitlines(), result.stdout
    return result.stdout


def prbs7(count):
    bits = [1] * 7
    while len(bits) < count:
        bits.append(bits[-7] ^ bits[-6])
    return bits[:count]


def write_bits(path, bits):
    path.write_text("".join(f"{bit}\n" for bit in bits))


def to_hex_word(bits):
    return f"{sum(bit << k for k, bit in enumerate(bits)):032x}"


# Word assembly

def printed_words(log):
    words = [int(match.group(1), 16) for match in re.finditer(r"^word ([0-9a-f]{32})$", log, re.M)]
    assert words, "no words printed"
    return [[(word >> k) & 1 for k in range(128)] for word in words]


def word_offset(words, bits):
    """Serial index of the first printed word; every later word must follow on, bit 0 earliest."""
    period = len(bits)
    matches = [offset for offset in range(0, period, 64)
               if all(words[w] == [bits[(offset + 128 * w + k) % period] for k in range(128)]
                      for w in range(len(words)))]
    assert len(matches) == 1, f"words match the serial bits at offsets {matches}"
    return matches[0]


def test_prbs7_generator_known_start():
    assert "".join(map(str, prbs7(32))) == "11111110000001000001100001010001"


def test_word_follows_serial_bits(tmp_path):
    generator = random.Random(7)
    bits = [generator.getrandbits(1) for _ in range(4096)]
    write_bits(tmp_path / "bits.txt", bits)
    log = simulate("word_test", ["stream_source.sv", "word_test.sv"], tmp_path,
                   [f"+bits={tmp_path / 'bits.txt'}", "+words=24"])
    word_offset(printed_words(log), bits)


def test_stream_15_lands_late_at_bit_15(tmp_path):
    # Only stream 15 carries ones, and a different pattern in every 1 GHz slot, so a stream 15
    # bit taken in its own slot would land one slot early in the word.
    pattern = prbs7(128)
    bits = [pattern[index // 16] if index % 16 == 15 else 0 for index in range(16 * 128)]
    write_bits(tmp_path / "bits.txt", bits)
    log = simulate("word_test", ["stream_source.sv", "word_test.sv"], tmp_path,
                   [f"+bits={tmp_path / 'bits.txt'}", "+words=16"])
    words = printed_words(log)
    offset = word_offset(words, bits)
    assert all(word[k] == 0 for word in words for k in range(128) if k % 16 != 15)
    assert words[0][15] == pattern[offset // 16]
    assert sum(word[15] for word in words) not in (0, len(words))


def test_stream_15_in_its_own_slot_is_caught(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(CASES / "stream15_own_slot.patch")],
                   check=True, timeout=60)
    pattern = prbs7(128)
    bits = [pattern[index // 16] if index % 16 == 15 else 0 for index in range(16 * 128)]
    write_bits(tmp_path / "bits.txt", bits)
    log = simulate("word_test", ["stream_source.sv", "word_test.sv"], tmp_path,
                   [f"+bits={tmp_path / 'bits.txt'}", "+words=16"], rtl=rtl)
    with pytest.raises(AssertionError, match="offsets"):
        word_offset(printed_words(log), bits)


# PRBS7 checker

def run_checker(tmp_path, words):
    path = tmp_path / "words.hex"
    path.write_text("".join(to_hex_word(word) + "\n" for word in words))
    log = simulate("prbs_check_test", ["prbs_check_test.sv"], tmp_path, [f"+words={path}"])
    flags = {int(index): (int(errored), int(transitions))
             for index, errored, transitions in re.findall(r"^flag (\d+) (\d) (\d)$", log, re.M)}
    assert sorted(flags) == list(range(1, len(words)))
    counts = dict(re.findall(r"^(errored_words|checked_words) (\d+)$", log, re.M))
    return flags, int(counts["errored_words"]), int(counts["checked_words"])


def prbs_words(count, start=5):
    bits = prbs7(start + 128 * count)[start:]
    return [bits[128 * w:128 * (w + 1)] for w in range(count)]


def test_checker_clean_prbs7(tmp_path):
    flags, errored, checked = run_checker(tmp_path, prbs_words(20))
    assert (errored, checked) == (0, 19)
    assert all(flag == (0, 1) for flag in flags.values())


def test_checker_one_flipped_bit_one_word(tmp_path):
    words = prbs_words(20)
    words[9][60] ^= 1
    flags, errored, checked = run_checker(tmp_path, words)
    assert (errored, checked) == (1, 19)
    assert [index for index, flag in flags.items() if flag[0]] == [9]


def test_checker_flip_near_the_end_reaches_next_word(tmp_path):
    words = prbs_words(20)
    words[9][124] ^= 1
    flags, errored, _ = run_checker(tmp_path, words)
    assert errored == 2
    assert [index for index, flag in flags.items() if flag[0]] == [9, 10]


def test_checker_counts_all_zero_words(tmp_path):
    flags, errored, checked = run_checker(tmp_path, [[0] * 128 for _ in range(12)])
    assert (errored, checked) == (11, 11)
    assert all(flag == (1, 0) for flag in flags.values())


def test_checker_zero_word_inside_prbs7(tmp_path):
    words = prbs_words(20)
    words[6] = [0] * 128
    flags, _, _ = run_checker(tmp_path, words)
    assert flags[6][0] == 1
    assert flags[5][0] == 0 and flags[8][0] == 0


# Training on the toy channel of training_test.sv (best boost 10.5, so 10 or 11 settles)

@pytest.fixture(scope="module")
def training_image(tmp_path_factory):
    work = tmp_path_factory.mktemp("training")
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    image = work / "training_test.vvp"
    sources = [str(BENCH / "stream_source.sv"), str(BENCH / "training_test.sv")] + sorted(map(str, RTL.glob("*.sv")))
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "training_test", "-o", str(image), *sources],
                   check=True, timeout=TIMEOUT_S, capture_output=True, text=True)
    return image


def train(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], check=True, timeout=TIMEOUT_S,
                            capture_output=True, text=True)
    log = result.stdout
    assert "done" in log.splitlines(), log
    states = [int(state) for state in re.findall(r"^state (\d) word", log, re.M)]
    boosts = [int(boost) for boost in re.findall(r"^boost (\d+) word", log, re.M)]
    status = re.search(r"^status state (\d) cause (\d)$", log, re.M)
    codes = re.search(r"^codes boost (\d+) threshold (\d+)$", log, re.M)
    return {"states": states, "boosts": boosts, "state": int(status.group(1)), "cause": int(status.group(2)),
            "boost": int(codes.group(1)), "threshold": int(codes.group(2)), "log": log}


@pytest.mark.parametrize("start, direction", [(0, 1), (15, -1)])
def test_training_locks_near_best_boost(training_image, start, direction):
    run = train(training_image, f"+start_boost={start}")
    assert run["states"] == [1, 2, 3, 4, 5], run["log"]
    assert (run["state"], run["cause"]) == (LOCKED, 0)
    assert run["boosts"][0] == start
    steps = [code - before for before, code in zip(run["boosts"], run["boosts"][1:])]
    assert steps[:4] == [direction] * 4
    assert run["boost"] in (10, 11)
    assert 34 <= run["threshold"] <= 40


@pytest.mark.parametrize("plusargs, state, cause", [
    (["+still=1"], NO_SIGNAL, CAUSE_NO_SIGNAL),
    (["+amplitude=500"], FAILED, CAUSE_THRESHOLD_END),
    (["+flip_every=1000"], FAILED, CAUSE_CHECK_TRIES),
    (["+kill_after_lock=1"], FAILED, CAUSE_TRANSITIONS_LOST),
])
def test_training_failure_causes(training_image, plusargs, state, cause):
    run = train(training_image, *plusargs)
    assert (run["state"], run["cause"]) == (state, cause), run["log"]
