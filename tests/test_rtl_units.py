"""Icarus unit tests of rx_logic: word assembly, the PRBS7 checker, the sequencer's lock rules, boost's end
flag and training on a toy channel."""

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
CAUSE_CHECK_TRIES, CAUSE_THRESHOLD_END, CAUSE_TRANSITIONS_LOST, CAUSE_NO_SIGNAL, CAUSE_LOCK_ERRORS = 3, 4, 5, 6, 7
LOCK_WINDOW_WORDS, LOCK_ERRORED_WORDS = 64, 32
BOOST_END_PUSHES = 16
FINISH_LINE = re.compile(r".*: \$finish called at \d+ \(\w+\)")


class PrintoutError(Exception):
    pass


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
    status = re.search(r"^status state (\d) cause (\d) boost_at_end ([01])$", log, re.M)
    codes = re.search(r"^codes boost (\d+) threshold (\d+)$", log, re.M)
    assert status and codes, log
    restarted = re.search(r"^restarted state (\d) cause (\d) boost_at_end ([01])$", log, re.M)
    return {"states": states, "boosts": boosts, "state": int(status.group(1)), "cause": int(status.group(2)),
            "at_end": int(status.group(3)), "boost": int(codes.group(1)), "threshold": int(codes.group(2)),
            "restarted": tuple(map(int, restarted.groups())) if restarted else None, "log": log}


@pytest.mark.parametrize("start, direction", [(0, 1), (15, -1)])
def test_training_locks_near_best_boost(training_image, start, direction):
    run = train(training_image, f"+start_boost={start}")
    assert run["states"] == [1, 2, 3, 4, 5], run["log"]
    assert (run["state"], run["cause"], run["at_end"]) == (LOCKED, 0, 0)
    assert run["boosts"][0] == start
    steps = [code - before for before, code in zip(run["boosts"], run["boosts"][1:])]
    assert steps[:4] == [direction] * 4
    assert run["boost"] in (10, 11)
    assert 34 <= run["threshold"] <= 40


@pytest.mark.parametrize("plusargs, state, cause", [
    (["+still=1"], NO_SIGNAL, CAUSE_NO_SIGNAL),
    (["+amplitude=500"], FAILED, CAUSE_THRESHOLD_END),
    (["+flip_every=1000"], FAILED, CAUSE_CHECK_TRIES),
    (["+kill_after_lock=1"], FAILED, CAUSE_LOCK_ERRORS),
])
def test_training_failure_causes(training_image, plusargs, state, cause):
    run = train(training_image, *plusargs)
    assert (run["state"], run["cause"]) == (state, cause), run["log"]


def test_line_lost_in_locked_fails_on_errored_words(training_image):
    # Every word of a dead line is errored, so 32 of them fail LOCKED long before the 64-word
    # run without transitions. Two words of flag pipeline and two of word assembly come on top.
    run = train(training_image, "+kill_after_lock=1")
    locked = re.search(r"^state 5 word (\d+) ", run["log"], re.M)
    failed = re.search(r"^state 6 word (\d+) ", run["log"], re.M)
    assert locked and failed, run["log"]
    assert LOCK_ERRORED_WORDS <= int(failed.group(1)) - int(locked.group(1)) <= LOCK_ERRORED_WORDS + 6


@pytest.mark.parametrize("best, end", [(25.0, 15), (-12.0, 0)])
def test_boost_beyond_reach_locks_with_end_flag(training_image, best, end):
    run = train(training_image, f"+best={best}", "+restart_at_end=1")
    assert run["states"] == [1, 2, 3, 4, 5], run["log"]
    assert (run["state"], run["cause"], run["boost"], run["at_end"]) == (LOCKED, 0, end, 1), run["log"]
    assert run["restarted"] is not None and run["restarted"][1:] == (0, 0), run["log"]


# Lock rules of the sequencer, driven with forced flags (sequencer_test.sv)

@pytest.fixture(scope="module")
def sequencer_image(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("sequencer"), "sequencer_test", ["sequencer_test.sv"])


def compile_bench(work, top, benches):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    image = work / f"{top}.vvp"
    sources = [str(BENCH / name) for name in benches] + sorted(map(str, RTL.glob("*.sv")))
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image), *sources],
                   check=True, timeout=TIMEOUT_S, capture_output=True, text=True)
    return image


def parse_sequencer(log, flags):
    """(state, cause) after each word in LOCKED, one list per locking; every line must be known."""
    passes = []
    count = None
    done = False
    for line in log.splitlines():
        if FINISH_LINE.fullmatch(line):
            continue
        if done:
            raise PrintoutError(f"line after done: {line!r}")
        if match := re.fullmatch(r"flags (\d+)", line):
            count = int(match.group(1))
        elif match := re.fullmatch(r"locked pass (\d+)", line):
            if int(match.group(1)) != len(passes):
                raise PrintoutError(f"pass out of order: {line!r}")
            passes.append([])
        elif match := re.fullmatch(r"word (\d+) state (\d) cause (\d)", line):
            if not passes or int(match.group(1)) != len(passes[-1]):
                raise PrintoutError(f"word out of order: {line!r}")
            passes[-1].append((int(match.group(2)), int(match.group(3))))
        elif line == "done":
            done = True
        else:
            raise PrintoutError(f"unreadable line: {line!r}")
    if not done:
        raise PrintoutError("the bench did not finish")
    if count != len(flags):
        raise PrintoutError(f"the bench read {count} flags of {len(flags)}")
    if not passes:
        raise PrintoutError("LOCKED was never reported")
    for words in passes:
        ended = any(state != LOCKED for state, _ in words)
        if not ended and len(words) != len(flags):
            raise PrintoutError(f"{len(words)} words printed of {len(flags)}")
        if ended and words[-1][0] == LOCKED:
            raise PrintoutError("words printed after LOCKED was left")
    return passes


def play_locked(image, work, flags, lockings=1):
    """Play (errored, transitions) flags word by word in LOCKED; return the parsed printout."""
    path = Path(work) / "flags.txt"
    path.write_text("".join(f"{errored}{transitions}\n" for errored, transitions in flags))
    result = subprocess.run(["vvp", "-n", str(image), f"+flags={path}", f"+lockings={lockings}"],
                            check=True, timeout=TIMEOUT_S, capture_output=True, text=True)
    return parse_sequencer(result.stdout, flags)


def first_window_failure(errored):
    """Word at which errored words first reach 32 in a sliding 64-word window, or None."""
    for k in range(len(errored)):
        if sum(errored[max(0, k - LOCK_WINDOW_WORDS + 1):k + 1]) >= LOCK_ERRORED_WORDS:
            return k
    return None


def ending(words):
    """Word at which LOCKED was left and the state and cause it left for, or None."""
    for k, (state, cause) in enumerate(words):
        if state != LOCKED:
            return k, state, cause
    return None


def test_window_reference_known_answers():
    assert first_window_failure([1] * 31 + [0] * 100) is None
    assert first_window_failure([1] * 32) == 31
    assert first_window_failure([0] * 48 + [1] * 32) == 79
    assert first_window_failure(([1] * 31 + [0] * 33) * 4) is None
    assert first_window_failure([1, 0] * 40) == 62


def test_31_errored_words_in_64_hold_locked(sequencer_image, tmp_path):
    [words] = play_locked(sequencer_image, tmp_path, [(1, 1)] * 31 + [(0, 1)] * 200)
    assert ending(words) is None


def test_32_errored_words_in_64_fail_locked(sequencer_image, tmp_path):
    [words] = play_locked(sequencer_image, tmp_path, [(1, 1)] * 32 + [(0, 1)] * 200)
    assert ending(words) == (31, FAILED, CAUSE_LOCK_ERRORS)


def test_window_slides_across_64_word_blocks(sequencer_image, tmp_path):
    # 16 errored words at the end of the first 64 and 16 at the start of the next: a count
    # cleared every 64 words would see 16 twice.
    [words] = play_locked(sequencer_image, tmp_path, [(0, 1)] * 48 + [(1, 1)] * 32 + [(0, 1)] * 100)
    assert ending(words) == (79, FAILED, CAUSE_LOCK_ERRORS)


def test_spread_errored_words_hold_locked(sequencer_image, tmp_path):
    # 124 errored words in 256, but no 64 consecutive words hold more than 31 of them
    flags = ([(1, 1)] * 31 + [(0, 1)] * 33) * 4
    [words] = play_locked(sequencer_image, tmp_path, flags)
    assert ending(words) is None


def test_every_other_word_errored_fails_at_the_32nd(sequencer_image, tmp_path):
    [words] = play_locked(sequencer_image, tmp_path, [(1, 1), (0, 1)] * 60)
    assert ending(words) == (62, FAILED, CAUSE_LOCK_ERRORS)


# Seed 7 at 0.32 gives 522 errored words with 31 in the fullest window and no failure, the others
# fail at words 178, 74 and 55.
@pytest.mark.parametrize("seed, share, fails", [(7, 0.32, False), (3, 0.40, True), (5, 0.46, True), (8, 0.52, True)])
def test_random_errored_words_against_reference(sequencer_image, tmp_path, seed, share, fails):
    generator = random.Random(seed)
    errored = [int(generator.random() < share) for _ in range(1500)]
    expected = first_window_failure(errored)
    assert (expected is not None) == fails
    [words] = play_locked(sequencer_image, tmp_path, [(flag, 1) for flag in errored])
    assert ending(words) == (None if expected is None else (expected, FAILED, CAUSE_LOCK_ERRORS))


def test_window_starts_empty_in_each_locked(sequencer_image, tmp_path):
    # 20 errored words, then a restart and 20 more: a window kept over the restart would hold 40.
    # The bench also flags every word of THRESHOLD and BOOST as errored.
    passes = play_locked(sequencer_image, tmp_path, [(1, 1)] * 20 + [(0, 1)] * 10, lockings=2)
    assert len(passes) == 2
    assert all(ending(words) is None for words in passes)


def test_transitions_lost_still_fails_locked(sequencer_image, tmp_path):
    [words] = play_locked(sequencer_image, tmp_path, [(0, 0)] * 100)
    assert ending(words) == (63, FAILED, CAUSE_TRANSITIONS_LOST)


def test_words_without_transitions_fail_on_errors_first(sequencer_image, tmp_path):
    # A word without a transition is always errored, so a dead line gives cause 7.
    [words] = play_locked(sequencer_image, tmp_path, [(1, 0)] * 100)
    assert ending(words) == (31, FAILED, CAUSE_LOCK_ERRORS)


SEQUENCER_LOG = "flags 3\nlocked pass 0\nword 0 state 5 cause 0\nword 1 state 5 cause 0\nword 2 state 5 cause 0\ndone\n"


def test_sequencer_printout_known_answer():
    assert parse_sequencer(SEQUENCER_LOG, [(0, 1)] * 3) == [[(LOCKED, 0)] * 3]


@pytest.mark.parametrize("log, match", [
    (SEQUENCER_LOG.replace("word 1 state 5", "word 1 state x"), "unreadable"),
    (SEQUENCER_LOG.replace("word 2 state 5 cause 0\n", ""), "printed"),
    (SEQUENCER_LOG.replace("word 1 ", "word 2 "), "out of order"),
    (SEQUENCER_LOG.replace("done\n", ""), "did not finish"),
    (SEQUENCER_LOG.replace("flags 3", "flags 2"), "flags"),
    ("", "did not finish"),
])
def test_garbled_sequencer_printout_fails(log, match):
    with pytest.raises(PrintoutError, match=match):
        parse_sequencer(log, [(0, 1)] * 3)


def test_sequencer_bench_without_flags_fails(sequencer_image, tmp_path):
    result = subprocess.run(["vvp", "-n", str(sequencer_image), f"+flags={tmp_path / 'absent.txt'}"],
                            timeout=TIMEOUT_S, capture_output=True, text=True)
    with pytest.raises(PrintoutError):
        parse_sequencer(result.stdout, [(0, 1)] * 3)


# Boost against its ends (adapt_test.sv, one step asked for per event)

@pytest.fixture(scope="module")
def adapt_image(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("adapt"), "adapt_test", ["adapt_test.sv"])


def parse_adapt(log, events):
    """Start boost, then (boost, flag) after each event; every line must be known."""
    start = None
    after = []
    done = False
    for line in log.splitlines():
        if FINISH_LINE.fullmatch(line):
            continue
        if done:
            raise PrintoutError(f"line after done: {line!r}")
        if match := re.fullmatch(r"start boost (\d+) at_end ([01])", line):
            start = int(match.group(1)), int(match.group(2))
        elif match := re.fullmatch(r"event (\d+) (\w+) boost (\d+) at_end ([01])", line):
            index = int(match.group(1))
            if index != len(after) or index >= len(events) or match.group(2) != events[index]:
                raise PrintoutError(f"event out of order: {line!r}")
            after.append((int(match.group(3)), int(match.group(4))))
        elif line == "done":
            done = True
        else:
            raise PrintoutError(f"unreadable line: {line!r}")
    if not done:
        raise PrintoutError("the bench did not finish")
    if start is None:
        raise PrintoutError("no start line")
    if len(after) != len(events):
        raise PrintoutError(f"{len(after)} events printed of {len(events)}")
    return start, after


def play_events(image, work, start, events):
    path = Path(work) / "events.txt"
    path.write_text("".join(f"{name}\n" for name in events))
    result = subprocess.run(["vvp", "-n", str(image), f"+events={path}", f"+start={start}"],
                            check=True, timeout=TIMEOUT_S, capture_output=True, text=True)
    return parse_adapt(result.stdout, events)


@pytest.mark.parametrize("start, push, back, end", [(13, "up", "down", 15), (2, "down", "up", 0)])
def test_end_flag_after_stated_pushes(adapt_image, tmp_path, start, push, back, end):
    events = [push] * 2 + [push] * (BOOST_END_PUSHES + 3) + [back]
    first, after = play_events(adapt_image, tmp_path, start, events)
    assert first == (start, 0)
    assert [code for code, _ in after[:2]] == [start + (1 if push == "up" else -1), end]
    pushes = after[2:2 + BOOST_END_PUSHES + 3]
    assert all(code == end for code, _ in pushes)
    assert [flag for _, flag in pushes] == [0] * (BOOST_END_PUSHES - 1) + [1] * 4
    assert after[-1] == (end + (-1 if end else 1), 0)


def test_step_back_restarts_the_push_count(adapt_image, tmp_path):
    events = ["up", *["up"] * (BOOST_END_PUSHES - 1), "down", "up", *["up"] * (BOOST_END_PUSHES - 1), "up"]
    _, after = play_events(adapt_image, tmp_path, 14, events)
    assert after[BOOST_END_PUSHES] == (14, 0)
    assert [flag for _, flag in after[:-1]] == [0] * (len(events) - 1)
    assert after[-1] == (15, 1)


@pytest.mark.parametrize("clearing", ["clear", "load"])
def test_end_flag_clears_on_restart_and_start_load(adapt_image, tmp_path, clearing):
    events = ["up"] * (BOOST_END_PUSHES + 3) + [clearing]
    _, after = play_events(adapt_image, tmp_path, 12, events)
    assert after[-2] == (15, 1)
    assert after[-1] == (15 if clearing == "clear" else 12, 0)


ADAPT_LOG = "start boost 13 at_end 0\nevent 0 up boost 14 at_end 0\nevent 1 up boost 15 at_end 0\ndone\n"


def test_adapt_printout_known_answer():
    assert parse_adapt(ADAPT_LOG, ["up", "up"]) == ((13, 0), [(14, 0), (15, 0)])


@pytest.mark.parametrize("log, match", [
    (ADAPT_LOG.replace("boost 14 at_end 0", "boost 14 at_end x"), "unreadable"),
    (ADAPT_LOG.replace("event 1 up boost 15 at_end 0\n", ""), "printed"),
    (ADAPT_LOG.replace("event 1 up", "event 1 down"), "out of order"),
    (ADAPT_LOG.replace("done\n", ""), "did not finish"),
    (ADAPT_LOG.replace("start boost 13 at_end 0\n", ""), "no start"),
    ("", "did not finish"),
])
def test_garbled_adapt_printout_fails(log, match):
    with pytest.raises(PrintoutError, match=match):
        parse_adapt(log, ["up", "up"])


def test_adapt_bench_with_unknown_event_fails(adapt_image, tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("up\nsideways\n")
    result = subprocess.run(["vvp", "-n", str(adapt_image), f"+events={path}", "+start=8"],
                            timeout=TIMEOUT_S, capture_output=True, text=True)
    with pytest.raises(PrintoutError):
        parse_adapt(result.stdout, ["up", "sideways"])
