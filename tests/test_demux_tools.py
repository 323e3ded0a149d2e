"""Known-answer tests for the demux testbench's source, bit comparison and timing margins."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "tools" / "demux"))

import demux_check  # noqa: E402
import write_bench  # noqa: E402
from demux_check import CheckError, compare, crossings, delays_to_clock, least_margin  # noqa: E402
from sources import error_sample, prbs7, prbs9, serial_bit, slicer_input, tall  # noqa: E402

STEP = 1e-12
UNIT = 62.5e-12
BIT_ZERO = 0.3e-9
LATENCY = 1.5e-9
CONVERTER_DELAY = 140e-12
CLOCK_PATH = 364e-12
D_LEAD = 400e-12
FIRST_WORD = 2
WORDS = 10
MARGINS = {1: (0.35, 0.4), 2: (0.4, 0.3, 0.45, 0.45), 3: (0.45,) * 8}
BIAS_LINES = {"line_tail": (1.05, 0.3e-9), "line_cmos": (0.55, 0.5e-9)}


def settled_at(constant, start=30e-9, end=40e-9, tolerance=0.01, window=1e-9):
    """When the mean over the last window of 1 - exp(-t / constant) comes within tolerance of
    its mean from start to end."""
    final = 1 - constant / (end - start) * (np.exp(-start / constant) - np.exp(-end / constant))
    spread = constant * (np.exp(window / constant) - 1) / window
    return constant * np.log(spread / (1 - final * (1 - tolerance)))


def stepped(time, edges, levels, ramp=10e-12):
    """Waveform that holds levels[i] after edges[i - 1], with a linear ramp centred on each edge."""
    points_t, points_v = [time[0]], [levels[0]]
    for index, edge in enumerate(edges):
        points_t += [edge - ramp / 2, edge + ramp / 2]
        points_v += [levels[index], levels[index + 1]]
    points_t.append(time[-1])
    points_v.append(levels[-1])
    return np.interp(time, points_t, points_v)


def word_bit(word, stream):
    """Serial bit on a stream in a word; s15 is one word behind."""
    return 16 * (word + FIRST_WORD + demux_check.WORD_SHIFT.get(stream, 0)) + stream


def capture(word):
    """clk1 edge at which the flops take the word: the slicer samples its b(16 n + 14) at the
    centre of that bit, s14 moves one latency later and d14 one converter delay after that."""
    return BIT_ZERO + word_bit(word, 14) * UNIT + LATENCY + CONVERTER_DELAY + D_LEAD


def synthetic_waves():
    """Every vector the checker reads, with a known answer for each figure."""
    time = np.arange(0, capture(WORDS) + 300e-12, STEP)
    waves = {"time": time}

    # 8 GHz clock rising on the centres of the even bits
    rises = BIT_ZERO + UNIT * np.arange(-4, time[-1] / UNIT, 2)
    waves["clock8"] = np.sin(2 * np.pi * (time - rises[0]) / (2 * UNIT))

    # clk1 rising at the captures, c1 one clock path earlier, both with a 50 % duty cycle
    captures = [capture(w) for w in range(-1, WORDS + 1)]
    edges = sorted(captures + [edge + 500e-12 for edge in captures])
    levels = [-0.6, 0.6] * (len(edges) // 2) + [-0.6]
    waves["cmos_clk1"] = stepped(time, edges, levels)
    waves["c1"] = stepped(time, [edge - CLOCK_PATH for edge in edges], [value / 2 for value in levels])

    # streams and converter outputs of each word
    moves = [capture(w) - D_LEAD - CONVERTER_DELAY for w in range(WORDS + 1)]
    for stream, cml, converted in zip(range(17), demux_check.CML_STREAMS, demux_check.CONVERTED):
        if stream < 16:
            bits = [serial_bit(word_bit(w, stream)) for w in range(WORDS + 1)]
        else:
            bits = [error_sample(word_bit(w, 14)) for w in range(WORDS + 1)]
        waves[cml] = stepped(time, moves, [-0.3] + [0.6 * bit - 0.3 for bit in bits])
        waves[converted] = stepped(time, [move + CONVERTER_DELAY for move in moves],
                                   [-0.6] + [1.2 * bit - 0.6 for bit in bits])

    # bias lines settling exponentially from 0 V
    for name, (final, constant) in BIAS_LINES.items():
        waves[name] = final * (1 - np.exp(-time / constant))

    # rank clocks and inputs, data edges a known share of a bit from the clock edges
    for rank, (clock_name, bit, inputs) in demux_check.RANKS.items():
        clock_edges = np.arange(200e-12, time[-1] - bit, bit)
        levels = [0.3 if index % 2 else -0.3 for index in range(len(clock_edges) + 1)]
        waves[clock_name] = stepped(time, clock_edges, levels)
        for index, name in enumerate(inputs):
            share = MARGINS[rank][index]
            # alternate which side of the clock edge the nearer data edge falls on
            shift = -share * bit if index % 2 == 0 else share * bit
            bits = prbs7(len(clock_edges) + 1, seed=1 + index)
            waves[name] = stepped(time, clock_edges + shift, [0.3 if b else -0.3 for b in bits])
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
    code = demux_check.main([str(path), "--bit-zero", str(BIT_ZERO),
                             "--compare-from", str(capture(0) - 100e-12)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, out, {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def waves():
    return synthetic_waves()


# patterns and the slicer-input source

def test_prbs_periods():
    assert sum(prbs7(127)) == 64
    assert prbs7(254)[:127] == prbs7(254)[127:]
    assert sum(prbs9(511)) == 256


def test_patterns_repeat_in_both_directions():
    assert serial_bit(-1) == serial_bit(126)
    assert tall(-1) == tall(510)
    assert error_sample(-3) == error_sample(127 * 511 - 3)


def test_error_sample_is_a_tall_one():
    samples = [error_sample(n) for n in range(127 * 511)]
    assert all(sample == (serial_bit(n) and tall(n)) for n, sample in enumerate(samples))
    assert sum(samples) == 64 * 384


def test_slicer_input_levels():
    centre, edge = 0.5e-9, 15e-12
    points = slicer_input(-3, 60, centre, UNIT, edge, 0.15, 0.3)
    times, values = zip(*points)
    assert times[0] == 0 and all(b > a for a, b in zip(times, times[1:]))
    for n in range(-3, 61):
        size = 0.3 if tall(n) else 0.15
        expected = size if serial_bit(n) else -size
        assert np.interp(centre + n * UNIT, times, values) == pytest.approx(expected)
        if n > -3 and expected != (0.3 if tall(n - 1) else 0.15) * (1 if serial_bit(n - 1) else -1):
            # the ramp is centred on the boundary, halfway between the two levels there
            halfway = np.interp(centre + (n - 0.5) * UNIT, times, values)
            assert halfway == pytest.approx((expected + np.interp(centre + (n - 1) * UNIT, times,
                                                                  values)) / 2)


def test_slicer_input_starts_after_zero():
    with pytest.raises(ValueError):
        slicer_input(-10, 20, 0.3e-9, UNIT, 15e-12, 0.15, 0.3)


def test_bench_deck_is_current():
    assert (ROOT / "benches" / "demux.sp").read_text() == write_bench.deck()


# forward Vbc of the tree's HBTs

import base_collector  # noqa: E402  (on the path through write_bench)


def tree_devices():
    deck = (ROOT / "benches" / "demux.sp").read_text()
    netlists = [(ROOT / "spice" / f"{cell}.spice").read_text() for cell in write_bench.TREE_CELLS]
    return base_collector.bench_hbts(deck, netlists, ["xtree"])


def test_deck_saves_every_tree_vector():
    deck = (ROOT / "benches" / "demux.sp").read_text().lower().replace("\n+", "")
    saved = " ".join(line for line in deck.splitlines() if line.startswith(".save")).split()
    names = base_collector.vectors(tree_devices())
    assert len([name for name in names if name.startswith("@q")]) > 500
    assert not set(names) - set(saved)
    check = next(line for line in deck.splitlines() if "base_collector.py check" in line)
    assert f"--start {write_bench.START:.4e}" in check and "--depth 2" in check
    assert all(f"$root/spice/{cell}.spice" in check for cell in write_bench.TREE_CELLS)


def write_raw(path, time, columns):
    names = ["time"] + list(columns)
    lines = ["Title: demux", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    table = np.column_stack([time] + [columns[name] for name in columns]).astype(np.float64)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())
    return path


def tree_check(path, start=1e-9):
    args = ["check", str(path), "--start", str(start), "--depth", "2", "--deck",
            str(ROOT / "benches" / "demux.sp"), "--instance", "xtree"]
    return base_collector.main(args + [str(ROOT / "spice" / f"{cell}.spice")
                                       for cell in write_bench.TREE_CELLS])


@pytest.mark.parametrize("tall_one", [0, 1])
def test_forward_vbc_per_block_known_answer(tmp_path, capsys, tall_one):
    devices = tree_devices()
    time = np.arange(10) * 0.5e-9
    columns = {name: np.full(10, 2.0) for name in base_collector.vectors(devices) if name.startswith("v(")}
    for device, model, *_ in devices:
        columns[f"i(@q.{device}.q{model}[ic])"] = np.full(10, 0.4e-3)
    # two holding devices forward at unequal levels, each alone on its base, and one that is off
    named = {device[0]: device for device in devices}
    marked = ["xtree.xdecimator.xlatch4_master.xqhold_p", "xtree.xrank1_even.xlatch_a1.xqhold_p"]
    levels = [0.362, 0.355] if tall_one else [0.355, 0.362]
    for device, level in zip(marked, levels):
        base = named[device][3]
        for other in devices:
            if other[3] == base and other[0] != device:
                columns[f"i(@q.{other[0]}.q{other[1]}[ic])"] = np.zeros(10)
        columns[f"v({base})"] = np.full(10, 2.0 + level)
    off = named["xtree.xdivider2.xlatch_q.xhold_n"]
    for other in devices:
        if other[3] == off[3]:
            columns[f"i(@q.{other[0]}.q{other[1]}[ic])"] = np.zeros(10)
    columns[f"v({off[3]})"] = np.full(10, 2.6)
    # a power-up level before the start that must not count
    columns["v(xtree.xdivider1.clock_p)"] = np.array([3.0] + [2.0] * 9)

    assert tree_check(write_raw(tmp_path / "demux_vbc.raw", time, columns)) == 0
    out = capsys.readouterr().out
    assert "vbc_forward_max_v = 0.362\n" in out
    assert f"largest on {marked[levels.index(0.362)]}" in out
    blocks = {line.split()[0]: line.split()[1:3] for line in out.splitlines() if line.startswith("  ")}
    assert sorted(blocks) == sorted(set(write_bench.TREE_CELLS) - {"demux_tree"})
    assert blocks["error_decimator"] == [marked[0], f"{levels[0]:.3f}"]
    assert blocks["demux_rank1"] == [marked[1], f"{levels[1]:.3f}"]
    assert float(blocks["divider_rank2"][1]) == pytest.approx(0.0)


def test_forward_vbc_without_currents_prints_no_figure(tmp_path, capsys):
    time = np.arange(4) * 1e-9
    columns = {name: np.full(4, 2.0) for name in base_collector.vectors(tree_devices())
               if name.startswith("v(")}
    assert tree_check(write_raw(tmp_path / "demux_vbc.raw", time, columns)) == 1
    assert tree_check(tmp_path / "absent.raw") == 1
    assert "vbc_forward_max_v" not in capsys.readouterr().out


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

def aligned_samples(count, first_word):
    shift = demux_check.WORD_SHIFT
    streams = {j: [serial_bit(16 * (w + first_word + shift.get(j, 0)) + j) for w in range(count)]
               for j in range(16)}
    errors = [error_sample(16 * (w + first_word) + 14) for w in range(count)]
    return streams, errors


def test_compare_aligned():
    streams, errors = aligned_samples(9, 3)
    assert compare(streams, serial_bit, errors, error_sample) == (0, 144, 0, 9, 3)


def test_compare_swapped_streams_fail():
    streams, errors = aligned_samples(9, 3)
    streams[3], streams[5] = streams[5], streams[3]
    assert compare(streams, serial_bit, errors, error_sample)[0] >= 4


def test_compare_s15_in_the_same_word_fails():
    streams, errors = aligned_samples(9, 3)
    streams[15] = [serial_bit(16 * (w + 3) + 15) for w in range(9)]
    assert compare(streams, serial_bit, errors, error_sample)[0] >= 2


def test_compare_misnumbered_streams_fail():
    streams, errors = aligned_samples(9, 3)
    # Relabelling by one stream matches the streams again eight words later except across the
    # s15 to s0 wrap, and e then sits at another point of the PRBS9, so only a few bits fail.
    # Any failure is enough.
    shifted = {j: streams[(j + 1) % 16] for j in range(16)}
    found = compare(shifted, serial_bit, errors, error_sample)
    assert found[0] >= 1 and found[0] + found[2] >= 3


def test_error_stream_alignment():
    streams, _ = aligned_samples(9, 3)
    # aligned with s12 instead of s14
    early = [error_sample(16 * (w + 3) + 12) for w in range(9)]
    found = compare(streams, serial_bit, early, error_sample)
    assert found[2] >= 2


# whole checker on a synthetic wrdata file

def test_checker_known_answer(tmp_path, capsys, waves):
    path = tmp_path / "waves.txt"
    write_waves(path, waves)
    code, _, figures = run_main(path, capsys)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["bits_compared"] == 16 * (WORDS + 1)
    assert figures["errors_e"] == 0
    assert figures["bits_compared_e"] == WORDS + 1
    assert figures["margin_rank1"] == pytest.approx(0.35, abs=0.01)
    assert figures["margin_rank2"] == pytest.approx(0.30, abs=0.01)
    assert figures["margin_rank3"] == pytest.approx(0.45, abs=0.01)
    delay = (D_LEAD + CONVERTER_DELAY - CLOCK_PATH) * 1e12
    assert figures["clock_delay_ps"] == pytest.approx(delay, abs=1)
    assert figures["clock_delay_min_ps"] == pytest.approx(delay, abs=1)
    assert figures["clock_delay_max_ps"] == pytest.approx(delay, abs=1)
    assert figures["clock_path_ps"] == pytest.approx(CLOCK_PATH * 1e12, abs=1)
    assert figures["converter_delay_ps"] == pytest.approx(CONVERTER_DELAY * 1e12, abs=1)
    assert figures["capture_margin"] == pytest.approx(0.4, abs=0.002)
    assert figures["latency_ps"] == pytest.approx(LATENCY * 1e12, abs=2)
    assert figures["first_word"] == FIRST_WORD
    assert figures["bias_settle_ns"] == pytest.approx(settled_at(0.5e-9) * 1e9, abs=0.02)


def test_clock_delay_of_inverted_c1(waves):
    inverted = dict(waves, c1=-waves["c1"])
    median, _, _ = demux_check.clock_delay(inverted, capture(0) - 100e-12)
    assert median == pytest.approx(D_LEAD + CONVERTER_DELAY - CLOCK_PATH + 500e-12, abs=1e-12)


def test_capture_margin_takes_rising_clk1(waves):
    # falling clk1 edges taken for rising ones would sit 100 ps before the next data change
    start = capture(0) - 100e-12
    edges = demux_check.capture_edges(waves, start)
    assert demux_check.capture_margin(waves, edges) == pytest.approx(0.4, abs=0.002)
    inverted = dict(waves, cmos_clk1=-waves["cmos_clk1"])
    edges = demux_check.capture_edges(inverted, start)
    assert demux_check.capture_margin(inverted, edges) == pytest.approx(0.1, abs=0.002)
    clock, _ = demux_check.path_delays(inverted, start)
    assert clock == pytest.approx(CLOCK_PATH + 500e-12, abs=1e-12)


@pytest.mark.parametrize("late, early", [("s2", "s9"), ("s9", "s2")])
def test_checker_clock_delay_spread(tmp_path, capsys, waves, late, early):
    time = waves["time"]
    moved = dict(waves)
    moved[late] = np.interp(time - 40e-12, time, waves[late])
    moved[early] = np.interp(time + 30e-12, time, waves[early])
    path = tmp_path / "waves.txt"
    write_waves(path, moved)
    code, _, figures = run_main(path, capsys)
    assert code == 0
    delay = (D_LEAD + CONVERTER_DELAY - CLOCK_PATH) * 1e12
    assert figures["clock_delay_min_ps"] == pytest.approx(delay - 40, abs=1)
    assert figures["clock_delay_max_ps"] == pytest.approx(delay + 30, abs=1)
    assert figures["clock_delay_ps"] == pytest.approx(delay, abs=1)


@pytest.mark.parametrize("vector", ["cmos_clk1", "c1", "clock8", "cmos_d7", "cmos_derr", "s3",
                                    "in2_odd_b", "line_cmos"])
def test_checker_missing_vector(tmp_path, capsys, waves, vector):
    path = tmp_path / "waves.txt"
    write_waves(path, waves, drop=(vector,))
    code, out, figures = run_main(path, capsys)
    assert code != 0 and not figures
    assert out.startswith("Error:")


@pytest.mark.parametrize("constant", [2e-9, 4e-9])
def test_settle_time_known_answer(constant):
    time = np.arange(0, 40e-9, 5e-12)
    line = 0.6 * (1 - np.exp(-time / constant))
    # clock ripple of 0.5 % does not move it
    ripple = 0.003 * np.sign(np.sin(2 * np.pi * 1e9 * time))
    for values in (line, line + ripple):
        found = demux_check.settle_time(time, values, 30e-9)
        assert found == pytest.approx(settled_at(constant), abs=0.03e-9)


def test_settle_time_late_or_never():
    time = np.arange(0, 40e-9, 5e-12)
    late = {"time": time, "line_tail": 1.05 * (1 - np.exp(-time / 6e-9)),
            "line_cmos": 0.55 * (1 - np.exp(-time / 1e-9))}
    assert demux_check.bias_settling(late, 36e-9) == pytest.approx(settled_at(6e-9, 36e-9),
                                                                   abs=0.03e-9)
    with pytest.raises(CheckError):
        demux_check.bias_settling(late, 20e-9)
    with pytest.raises(CheckError):
        demux_check.settle_time(time, time * 1e8, 30e-9)


def test_checker_swapped_stream(tmp_path, capsys, waves):
    path = tmp_path / "waves.txt"
    write_waves(path, waves, swap=("cmos_d2", "cmos_d9"))
    code, _, figures = run_main(path, capsys)
    assert code == 0
    assert figures["errors"] >= 4


def test_checker_error_converter_inverted(tmp_path, capsys, waves):
    path = tmp_path / "waves.txt"
    write_waves(path, dict(waves, cmos_derr=-waves["cmos_derr"]))
    code, _, figures = run_main(path, capsys)
    assert code == 0
    assert figures["errors"] == 0 and figures["errors_e"] >= (WORDS + 1) / 2


def test_checker_missing_file(tmp_path, capsys):
    code, _, figures = run_main(tmp_path / "absent.txt", capsys)
    assert code != 0 and not figures


def test_checker_garbled_file(tmp_path, capsys, waves):
    path = tmp_path / "waves.txt"
    write_waves(path, waves)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    code, _, figures = run_main(path, capsys)
    assert code != 0 and not figures
