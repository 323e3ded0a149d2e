"""Known-answer tests for the demux testbench's bit comparison and timing margins."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "tools" / "demux"))

import demux_check  # noqa: E402
from demux_check import CheckError, compare, crossings, delays_to_clock, least_margin  # noqa: E402
from sources import error_bits, error_sample, interval_of, prbs7, prbs9, serial_bit  # noqa: E402

STEP = 1e-12
DATA_START = 0.1e-9
SLICER_DELAY = 20e-12
LATENCY = 1.5e-9
FIRST_WORD = 2
WORDS = 10
MARGINS = {1: (0.35, 0.4), 2: (0.4, 0.3, 0.45, 0.45), 3: (0.45,) * 8}
STREAM_LEAD = 300e-12


def stepped(time, edges, levels, ramp=10e-12):
    """Waveform that holds levels[i] after edges[i - 1], with a linear ramp centred on each edge."""
    points_t, points_v = [time[0]], [levels[0]]
    for index, edge in enumerate(edges):
        points_t += [edge - ramp / 2, edge + ramp / 2]
        points_v += [levels[index], levels[index + 1]]
    points_t.append(time[-1])
    points_v.append(levels[-1])
    return np.interp(time, points_t, points_v)


def sampled_time(bit):
    return DATA_START + interval_of(bit) * 125e-12 - SLICER_DELAY


def word_bit(word, stream):
    """Serial bit on a stream at a word sample; s15 is one word behind."""
    return 16 * (word + FIRST_WORD + demux_check.WORD_SHIFT.get(stream, 0)) + stream


def word_edge(word):
    return sampled_time(16 * (word + FIRST_WORD) + 14) + LATENCY + 300e-12


def synthetic_waves():
    """Every vector the checker reads, with a known answer for each figure."""
    time = np.arange(0, word_edge(WORDS - 1) + 400e-12, STEP)
    waves = {"time": time}

    # c1 rising so that the flops take word w at word_edge(w)
    rises = [word_edge(w) - demux_check.READ_DELAY for w in range(-1, WORDS)]
    clock_edges = sorted(rises + [edge + 500e-12 for edge in rises])
    waves["c1"] = stepped(time, clock_edges, [-0.3, 0.3] * (len(clock_edges) // 2) + [-0.3])

    # streams change 300 ps before the flops take them, one latency after the slicer
    changes = [word_edge(w) - STREAM_LEAD for w in range(WORDS)]
    pattern = error_bits(8 * (WORDS + FIRST_WORD + 4))
    for j in range(16):
        levels = [-0.3] + [0.6 * serial_bit(word_bit(w, j)) - 0.3 for w in range(WORDS)]
        waves[f"s{j}"] = stepped(time, changes, levels)
    levels = [-0.3] + [0.6 * pattern[interval_of(word_bit(w, 14))] - 0.3 for w in range(WORDS)]
    waves["e_stream"] = stepped(time, changes, levels)

    # rank clocks and inputs, data edges a known share of a bit from the clock edges
    for rank, (clock_name, bit, inputs) in demux_check.RANKS.items():
        edges = np.arange(200e-12, time[-1] - bit, bit)
        levels = [0.3 if index % 2 else -0.3 for index in range(len(edges) + 1)]
        waves[clock_name] = stepped(time, edges, levels)
        for index, name in enumerate(inputs):
            share = MARGINS[rank][index]
            # alternate which side of the clock edge the nearer data edge falls on
            shift = -share * bit if index % 2 == 0 else share * bit
            bits = prbs7(len(edges) + 1, seed=1 + index)
            data_levels = [0.3 if b else -0.3 for b in bits]
            waves[name] = stepped(time, edges + shift, data_levels)
    return waves


def write_waves(path, waves, drop=(), swap=None):
    names = [name for name in waves if name not in drop]
    columns = [waves[name] for name in names]
    if swap:
        first, second = names.index(swap[0]), names.index(swap[1])
        columns[first], columns[second] = columns[second], columns[first]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.6e")


def run_main(path, capsys):
    code = demux_check.main([str(path), "--data-start", str(DATA_START),
                             "--slicer-delay", str(SLICER_DELAY),
                             "--compare-from", str(word_edge(0) - 100e-12)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def waves():
    return synthetic_waves()


# patterns

def test_prbs_periods():
    assert sum(prbs7(127)) == 64
    assert prbs7(254)[:127] == prbs7(254)[127:]
    assert sum(prbs9(511)) == 256


def test_patterns_repeat_in_both_directions():
    assert serial_bit(-1) == serial_bit(126)
    assert error_sample(-1) == error_sample(510)
    assert error_bits(600)[511:] == error_bits(89)


# crossings and margins

def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 10001)
    values = np.sin(2 * np.pi * 2e9 * time + 0.1)
    rising = crossings(time, values, direction=1)
    falling = crossings(time, values, direction=-1)
    assert rising[0] == pytest.approx((2 * np.pi - 0.1) / (2 * np.pi * 2e9), abs=1e-14)
    assert falling[0] == pytest.approx((np.pi - 0.1) / (2 * np.pi * 2e9), abs=1e-14)
    assert len(crossings(time, values)) == len(rising) + len(falling)


def test_margin_known_answer():
    bit = 125e-12
    data = np.arange(10) * bit
    assert least_margin(data + 0.3 * bit, [data], bit) == pytest.approx(0.3)
    assert least_margin(data + 0.7 * bit, [data], bit) == pytest.approx(0.3)
    assert least_margin(data + 0.5 * bit, [data], bit) == pytest.approx(0.5)


def test_margin_takes_the_worst_in_either_order():
    bit = 250e-12
    data = np.arange(10) * bit
    clock = data + 0.5 * bit
    first = least_margin(clock, [data + 0.1 * bit, data], bit)
    second = least_margin(clock, [data, data + 0.1 * bit], bit)
    assert first == pytest.approx(0.4)
    assert second == pytest.approx(0.4)


def test_margin_ignores_edges_beyond_one_bit():
    bit = 500e-12
    # a run of equal bits: the edge five bits later does not count
    data = np.array([0.0, 5 * bit])
    assert least_margin(np.array([0.6 * bit]), [data], bit) == pytest.approx(0.6)


def test_delay_to_clock_known_answer():
    clock = np.arange(5) * 1e-9 + 0.25e-9
    data = np.array([0.0, 1.1e-9, 2.2e-9])
    assert delays_to_clock(data, clock, 1e-9) == pytest.approx([250e-12, 150e-12, 50e-12])
    # the last data edge has no clock edge after it and is left out
    assert delays_to_clock(np.array([4.3e-9]), clock, 1e-9) == []


def test_delay_to_clock_needs_a_clock_within_a_period():
    with pytest.raises(CheckError):
        delays_to_clock(np.array([0.0]), np.array([1.5e-9]), 1e-9)


def test_margin_without_data_edges_fails():
    with pytest.raises(CheckError):
        least_margin(np.array([1e-9]), [np.array([])], 125e-12)


# stream comparison

def error_of(bit):
    return error_sample(interval_of(bit))


def aligned_samples(count, first_word):
    shift = demux_check.WORD_SHIFT
    streams = {j: [serial_bit(16 * (w + first_word + shift.get(j, 0)) + j) for w in range(count)]
               for j in range(16)}
    errors = [error_of(16 * (w + first_word) + 14) for w in range(count)]
    return streams, errors


def test_compare_aligned():
    streams, errors = aligned_samples(9, 3)
    assert compare(streams, serial_bit, errors, error_of) == (0, 144, 0, 9, 3)


def test_compare_swapped_streams_fail():
    streams, errors = aligned_samples(9, 3)
    streams[3], streams[5] = streams[5], streams[3]
    assert compare(streams, serial_bit, errors, error_of)[0] >= 4


def test_compare_s15_in_the_same_word_fails():
    streams, errors = aligned_samples(9, 3)
    streams[15] = [serial_bit(16 * (w + 3) + 15) for w in range(9)]
    assert compare(streams, serial_bit, errors, error_of)[0] >= 2


def test_compare_misnumbered_streams_fail():
    streams, errors = aligned_samples(9, 3)
    # Relabelling by one stream matches the streams again eight words later except across the
    # s15 to s0 wrap, and e then sits at a random point of its own pattern, so only a few bits
    # fail. Any failure is enough.
    shifted = {j: streams[(j + 1) % 16] for j in range(16)}
    found = compare(shifted, serial_bit, errors, error_of)
    assert found[0] >= 1 and found[0] + found[2] >= 3


def test_error_stream_alignment():
    streams, _ = aligned_samples(9, 3)
    # aligned with s12 instead of s14
    early = [error_of(16 * (w + 3) + 12) for w in range(9)]
    found = compare(streams, serial_bit, early, error_of)
    assert found[2] >= 2


def test_interval_of_rejects_odd_bits():
    with pytest.raises(ValueError):
        interval_of(15)


# whole checker on a synthetic wrdata file

def test_checker_known_answer(tmp_path, capsys, waves):
    path = tmp_path / "waves.txt"
    write_waves(path, waves)
    code, figures = run_main(path, capsys)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["bits_compared"] == 16 * WORDS
    assert figures["errors_e"] == 0
    assert figures["margin_rank1"] == pytest.approx(0.35, abs=0.01)
    assert figures["margin_rank2"] == pytest.approx(0.30, abs=0.01)
    assert figures["margin_rank3"] == pytest.approx(0.45, abs=0.01)
    delay = (STREAM_LEAD - demux_check.READ_DELAY) * 1e12
    assert figures["clock_delay_ps"] == pytest.approx(delay, abs=1)
    assert figures["clock_delay_min_ps"] == pytest.approx(delay, abs=1)
    assert figures["clock_delay_max_ps"] == pytest.approx(delay, abs=1)
    assert figures["latency_ps"] == pytest.approx(LATENCY * 1e12, abs=2)
    assert figures["first_word"] == FIRST_WORD


def test_checker_clock_delay_of_inverted_c1(tmp_path, capsys, waves):
    path = tmp_path / "waves.txt"
    write_waves(path, dict(waves, c1=-waves["c1"]))
    code, figures = run_main(path, capsys)
    assert code == 0
    delay = (STREAM_LEAD - demux_check.READ_DELAY + 500e-12) * 1e12
    assert figures["clock_delay_ps"] == pytest.approx(delay, abs=1)


@pytest.mark.parametrize("late, early", [("s2", "s9"), ("s9", "s2")])
def test_checker_clock_delay_spread(tmp_path, capsys, waves, late, early):
    time = waves["time"]
    moved = dict(waves)
    moved[late] = np.interp(time - 40e-12, time, waves[late])
    moved[early] = np.interp(time + 30e-12, time, waves[early])
    path = tmp_path / "waves.txt"
    write_waves(path, moved)
    code, figures = run_main(path, capsys)
    assert code == 0
    delay = (STREAM_LEAD - demux_check.READ_DELAY) * 1e12
    assert figures["clock_delay_min_ps"] == pytest.approx(delay - 40, abs=1)
    assert figures["clock_delay_max_ps"] == pytest.approx(delay + 30, abs=1)
    assert figures["clock_delay_ps"] == pytest.approx(delay, abs=1)


def test_checker_missing_clock(tmp_path, capsys, waves):
    path = tmp_path / "waves.txt"
    write_waves(path, waves, drop=("c1",))
    code, figures = run_main(path, capsys)
    assert code != 0 and not figures


def test_checker_swapped_stream(tmp_path, capsys, waves):
    path = tmp_path / "waves.txt"
    write_waves(path, waves, swap=("s2", "s9"))
    code, figures = run_main(path, capsys)
    assert code == 0
    assert figures["errors"] >= 4


def test_checker_missing_input(tmp_path, capsys, waves):
    path = tmp_path / "waves.txt"
    write_waves(path, waves, drop=("in2_odd_b",))
    code, figures = run_main(path, capsys)
    assert code != 0
    assert "errors" not in figures and "margin_rank2" not in figures


def test_checker_missing_file(tmp_path, capsys):
    code, figures = run_main(tmp_path / "absent.txt", capsys)
    assert code != 0 and not figures


def test_checker_garbled_file(tmp_path, capsys, waves):
    path = tmp_path / "waves.txt"
    write_waves(path, waves)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_main(path, capsys)
    assert code != 0 and not figures
